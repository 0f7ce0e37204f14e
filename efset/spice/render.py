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
    """The body of a deck template and its blocks, each a Deck; a block is the text between '*@block NAME' and
    '*@end' at the end of the file."""
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise BadInput(f"deck template {path} not found")
    text = path.read_text()
    blocks = {match[1]: Deck(match[2]) for match in BLOCK.finditer(text)}
    body = BLOCK.sub("", text)
    if "*@block" in body or "*@end" in body:
        raise BadInput(f"deck template {path}: a block is not closed by '*@end' or does not start a line")
    return Deck(body), blocks


def render(name, folder=DECKS, **fields):
    """The deck of a template with its fields filled. A field given as a list of dicts is the block of the same
    name once per dict; on a line of its own it takes that line, and an empty list removes the line."""
    body, blocks = template(name, folder)
    return _fill(body, blocks, fields, f"{name}.sp")


def block(name, part, folder=DECKS, **fields):
    """One block of a template filled, without its last newline: a part of a deck that several decks share."""
    _, blocks = template(name, folder)
    return _repeat(blocks, part, [fields], f"{name}.sp")[0]


def _fill(deck, blocks, fields, where):
    lines = []
    for line in deck.template.splitlines(keepends=True):
        lone = LONE.match(line.rstrip("\n"))
        if lone and isinstance(fields.get(lone[1]), list):
            parts = _repeat(blocks, lone[1], fields[lone[1]], where)
            lines += [part if part.endswith("\n") else part + "\n" for part in parts]
        else:
            lines.append(_substitute(Deck(line), blocks, fields, where))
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


def _substitute(deck, blocks, fields, where):
    values = {}
    for match in deck.pattern.finditer(deck.template):
        name = match["named"] or match["braced"]
        if name is None:
            continue
        if name not in fields:
            raise BadInput(f"deck template {where}: field {name} has no value")
        value = fields[name]
        values[name] = "\n".join(_repeat(blocks, name, value, where)) if isinstance(value, list) else str(value)
    try:
        return deck.substitute(values)
    except ValueError as error:
        raise BadInput(f"deck template {where}: {error}") from None
