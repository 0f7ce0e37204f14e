from pathlib import Path

from .extract import nodemap
from .errors import UnknownName

EXTRACTED = Path("build/extracted")
HEADER = ("cell", "node-state", "net", "state", "class", "stack", "diffusion", "struck device", "left out of the sensed sum")


def struck(nodes, node):
    """The device terminal whose diffusion a strike on the node-state hits, as the strike and drop-in decks take it."""
    site = nodes.strike_site(node.net, node.diffusion, node.off)
    return f"{site.device} {site.terminal}"


def junction(nodes, node):
    """The devices of the collecting junction, whose terminals the hold's sensed sum leaves out."""
    site = nodes.strike_site(node.net, node.diffusion, node.off)
    return " ".join(nodes.junction(node.net, node.diffusion, node.off, site.device))


def lines(config, shorts=(), folder=EXTRACTED):
    """Aligned rows of the node-states of the named cells (or the default cells) under one header line; the struck
    device and the devices left out of the sensed sum are '-' for a cell without a node map."""
    shorts = list(shorts) or list(config.default)
    for short in shorts:
        if short not in config.cells:
            raise UnknownName(f"{config.path} has no cell {short}")
    folder = Path(folder)
    rows, unmapped = [], []
    for short in shorts:
        path = folder / f"{config.cell(short).name}.nodes.json"
        nodes = nodemap.load(path) if path.is_file() else None
        if nodes is None:
            unmapped.append(short)
        for node in config.node_states(short):
            rows.append((short, node.key, node.net, node.state, node.kind, "yes" if node.stack else "no", node.diffusion,
                         struck(nodes, node) if nodes else "-", junction(nodes, node) if nodes else "-"))
    widths = [max(len(row[column]) for row in [HEADER, *rows]) for column in range(len(HEADER))]
    found = []
    if unmapped:
        found.append(f"# struck device '-': no node map in {folder} for {', '.join(unmapped)}; efset extract writes it")
    found += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in [HEADER, *rows]]
    return found


def main(config, shorts=(), folder=EXTRACTED):
    for line in lines(config, shorts, folder):
        print(line)
    return 0
