import math
import re
from collections import defaultdict
from dataclasses import dataclass

from ..errors import EfsetError
from .netlist import SUPPLIES, NetlistError, net_name, parse_subckt, pieces as net_pieces, subckt_text

# allowed gap to the C-only extraction, in farads
TOLERANCE = 0.1e-18


class CapacitanceError(EfsetError, ValueError):
    pass


@dataclass
class Totals:
    """Capacitance of a netlist summed by LVS net: per unordered pair of nets, and per net over every
    capacitor that touches one of its pieces."""
    pairs: dict
    nets: dict
    negative: list


def totals(text, cell):
    """The capacitance totals of one subcircuit, its pieces folded into their nets."""
    subckt = parse_subckt(text, cell)
    pairs, nets, negative = defaultdict(float), defaultdict(float), []
    for capacitor in subckt.capacitors:
        first, second = (net_name(node) for node in capacitor.nodes)
        if capacitor.value < 0:
            negative.append(capacitor.name)
        pairs[tuple(sorted((first, second)))] += capacitor.value
        nets[first] += capacitor.value
        if second != first:
            nets[second] += capacitor.value
    return Totals(dict(pairs), dict(nets), negative)


def differences(found, reference, tolerance=TOLERANCE):
    """Lines naming every net and pair whose total differs from the reference by more than tolerance, and every
    negative capacitor."""
    lines = [f"capacitor {name} is negative" for name in found.negative]
    for kind, mine, theirs in (("net", found.nets, reference.nets), ("pair", found.pairs, reference.pairs)):
        for key in sorted(set(mine) | set(theirs)):
            gap = mine.get(key, 0.0) - theirs.get(key, 0.0)
            if not abs(gap) <= tolerance:
                name = key if kind == "net" else " ".join(key)
                lines.append(f"{kind} {name}: {mine.get(key, 0.0) * 1e18:.3f} aF against {theirs.get(key, 0.0) * 1e18:.3f} aF "
                             f"in the C-only extraction")
    return lines


# extresist's piece capacitance
RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+(\S+)', re.M)
SUBSTRATE = re.compile(r'^substrate\s+"([^"]+)"', re.M)


def piece_weights(res_ext):
    """Grounded capacitance in aF that extresist gave each piece, by piece name; a name listed twice is summed."""
    weights = defaultdict(float)
    for name, value in RNODE.findall(res_ext):
        try:
            weights[name] += float(value)
        except ValueError:
            raise CapacitanceError(f"rnode {name}: capacitance {value!r} is not a number") from None
    return dict(weights)


def substrate(ext, cell):
    found = SUBSTRATE.findall(ext)
    if len(found) != 1:
        raise CapacitanceError(f"{cell}: {len(found)} substrate lines in the .ext file, where one is needed")
    return found[0].rstrip("#")


def _shares(net, pieces, weights):
    """How a capacitance of the net is split over its pieces, as (piece, fraction) pairs."""
    if net in SUPPLIES:
        return [(net, 1.0)]
    # extresist can write a negative piece capacitance, which would make a share negative
    weighted = [(piece, max(weights.get(piece, 0.0), 0.0)) for piece in pieces]
    whole = math.fsum(weight for _, weight in weighted)
    if whole > 0:
        return [(piece, weight / whole) for piece, weight in weighted if weight > 0]
    if net in pieces:
        return [(net, 1.0)]
    return [(piece, 1.0 / len(pieces)) for piece in pieces]


def _ends(net, pieces, weights):
    """Where a coupling capacitor of the net lands: on the piece that keeps the net's name, as ext2spice places it,
    or spread like the substrate capacitance over the pieces of a net that has no such piece."""
    if net in SUPPLIES or net in pieces:
        return [(net, 1.0)]
    return _shares(net, pieces, weights)


def farads(value):
    text = f"{value * 1e15:.8f}".rstrip("0").rstrip(".")
    return f"{text}f"


def repair(rc_text, c_text, res_ext, ext, cell):
    """The RC netlist with its capacitors replaced by those of the C-only extraction: each net's capacitance to the
    substrate spread over its pieces in proportion to extresist's piece capacitance, each coupling capacitor once."""
    try:
        rc = parse_subckt(rc_text, cell)
        reference = parse_subckt(c_text, cell)
    except NetlistError as error:
        raise CapacitanceError(str(error)) from None
    ground = substrate(ext, cell)
    weights = piece_weights(res_ext)
    pieces = net_pieces(rc)

    pairs = defaultdict(float)
    for capacitor in reference.capacitors:
        first, second = sorted(net_name(node) for node in capacitor.nodes)
        if capacitor.value < 0:
            raise CapacitanceError(f"{cell}: capacitor {capacitor.name} of the C-only extraction is negative")
        if first == second:
            raise CapacitanceError(f"{cell}: capacitor {capacitor.name} of the C-only extraction has both ends on {first}")
        pairs[(first, second)] += capacitor.value

    placed = []
    for (first, second), value in sorted(pairs.items()):
        if value == 0:
            continue
        for net in (first, second):
            if net not in pieces:
                raise CapacitanceError(f"{cell}: net {net} of the C-only extraction is not in the RC netlist")
        if ground in (first, second):
            net = second if first == ground else first
            placed += [(piece, ground, value * share) for piece, share in _shares(net, pieces[net], weights)]
            continue
        for piece_a, share_a in _ends(first, pieces[first], weights):
            for piece_b, share_b in _ends(second, pieces[second], weights):
                placed.append((piece_a, piece_b, value * share_a * share_b))

    lines = [f"C{number} {a} {b} {farads(value)}" for number, (a, b, value) in enumerate(placed)]
    body = subckt_text(rc_text, cell)
    kept = [line for line in body.splitlines() if not line.strip().upper().startswith("C")]
    ends = next(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    return rc_text.replace(body, "\n".join(kept[:ends] + lines + kept[ends:]))


def in_order(c_text, cell):
    """The C-only netlist with each capacitor's ends in name order, its capacitors sorted and numbered from C0."""
    # Magic lists the coupling capacitors in the order of a hash table keyed by address, and the addresses move
    # with the length of the run folder's path and with the environment, so the netlist is put in order here
    try:
        parse_subckt(c_text, cell)
    except NetlistError as error:
        raise CapacitanceError(str(error)) from None
    body = subckt_text(c_text, cell)
    statements = []
    for line in body.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    capacitors, kept, first = [], [], None
    for lines in statements:
        if lines[0].strip()[:1].upper() != "C":
            kept += lines
            continue
        words = " ".join([lines[0]] + [line[1:] for line in lines[1:]]).split("$")[0].split()
        capacitors.append([*sorted(words[1:3]), *words[3:]])
        first = len(kept) if first is None else first
    if first is None:
        return c_text
    numbered = [" ".join([f"C{number}", *words]) for number, words in enumerate(sorted(capacitors))]
    return c_text.replace(body, "\n".join(kept[:first] + numbered + kept[first:]))


def check(repaired_text, c_text, cell, tolerance=TOLERANCE):
    """Raises unless every net and pair of the repaired netlist carries the C-only extraction's capacitance."""
    try:
        found, reference = totals(repaired_text, cell), totals(c_text, cell)
    except NetlistError as error:
        raise CapacitanceError(str(error)) from None
    lines = differences(found, reference, tolerance)
    if lines:
        more = f" (and {len(lines) - 1} more)" if len(lines) > 1 else ""
        raise CapacitanceError(f"{cell}: {lines[0]}{more}")
