import functools
import re
from pathlib import Path
from string import Template

from ..errors import BadInput

DECKS = Path(__file__).resolve().parent / "decks"
BLOCK = re.compile(r"^\*@block (\w+)\n(.*?)^\*@end\n", re.M | re.S)
LONE = re.compile(r"^[ \t]*\$\{?(\w+)\}?[ \t]*$")


class Deck(Template):
    # a field is ${name}; $$ is a literal dollar
    braceidpattern = r"[A-Za-z_][A-Za-z0-9_]*"


@functools.lru_cache(maxsize=None)
def template(name, folder=DECKS):
    """The body of a deck template and its blocks, each as its parsed lines; a block is the text between
    '*@block NAME' and '*@end' at the end of the file."""
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise BadInput(f"deck template {path} not found")
    text = path.read_text()
    blocks = {match[1]: _parsed(match[2]) for match in BLOCK.finditer(text)}
    body = BLOCK.sub("", text)
    if "*@block" in body or "*@end" in body:
        raise BadInput(f"deck template {path}: a block is not closed by '*@end' or does not start a line")
    return _parsed(body), blocks


def _parsed(text):
    # each line once: the name of a lone field, the names of its fields, and the line as a format string
    lines = []
    for line in text.splitlines(keepends=True):
        lone = LONE.match(line.rstrip("\n"))
        pieces, names, start, invalid = [], [], 0, False
        for match in Deck.pattern.finditer(line):
            pieces.append(line[start:match.start()].replace("{", "{{").replace("}", "}}"))
            if match["escaped"] is not None:
                pieces.append("$")
            elif match["invalid"] is not None:
                invalid = True
            else:
                names.append(match["named"] or match["braced"])
                pieces.append("{" + names[-1] + "}")
            start = match.end()
        pieces.append(line[start:].replace("{", "{{").replace("}", "}}"))
        form = None if invalid else "".join(pieces)
        if form is not None and not names:
            form = form.format()
        lines.append((lone[1] if lone else None, tuple(names), form, line))
    return tuple(lines)


def render(name, folder=DECKS, /, **fields):
    """The deck of a template with its fields filled. A field given as a list of dicts is the block of the same
    name once per dict; on a line of its own it takes that line, and an empty list removes the line."""
    body, blocks = template(name, folder)
    return _fill(body, blocks, fields, f"{name}.sp")


def block(name, part, folder=DECKS, /, **fields):
    """One block of a template filled, without its last newline: a part of a deck that several decks share."""
    _, blocks = template(name, folder)
    return _repeat(blocks, part, [fields], f"{name}.sp")[0]


@functools.lru_cache(maxsize=None)
def filler(name, part, folder=DECKS, /):
    """A quick fill of a block of one line with plain fields, for lines made by the thousand: a function of the
    fields that gives the line without its newline."""
    _, blocks = template(name, folder)
    if part not in blocks:
        raise BadInput(f"deck template {name}.sp: no block {part}")
    parsed = blocks[part]
    if len(parsed) != 1 or parsed[0][2] is None:
        raise BadInput(f"deck template {name}.sp: block {part} is not one line of plain fields")
    _, names, form, _ = parsed[0]
    form = form.removesuffix("\n")

    def fill(**fields):
        missing = [field for field in names if field not in fields]
        if missing:
            raise BadInput(f"deck template {name}.sp block {part}: field {missing[0]} has no value")
        return form.format_map(fields) if names else form

    return fill


def _fill(parsed, blocks, fields, where):
    lines = []
    for lone, names, form, line in parsed:
        if lone and isinstance(fields.get(lone), list):
            parts = _repeat(blocks, lone, fields[lone], where)
            lines += [part if part.endswith("\n") else part + "\n" for part in parts]
        else:
            lines.append(_substitute(names, form, line, blocks, fields, where))
    return "".join(lines)


def _repeat(blocks, name, rows, where):
    if name not in blocks:
        raise BadInput(f"deck template {where}: no block {name}")
    parts = []
    for row in rows:
        if not isinstance(row, dict):
            raise BadInput(f"deck template {where}: block {name} wants a dict per copy, not {type(row).__name__}")
        text = _fill(blocks[name], blocks, row, f"{where} block {name}")
        parts.append(text[:-1] if text.endswith("\n") else text)
    return parts


def _substitute(names, form, line, blocks, fields, where):
    if form is None:
        raise BadInput(f"deck template {where}: a '$' that starts no field in {line.strip()!r}")
    if not names:
        return form
    values = fields
    for name in names:
        if name not in fields:
            raise BadInput(f"deck template {where}: field {name} has no value")
        if isinstance(fields[name], list):
            values = dict(values)
            values[name] = "\n".join(_repeat(blocks, name, fields[name], where))
    return form.format_map(values)
