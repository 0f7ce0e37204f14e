from pathlib import Path

from . import dropin, inject
from .inject import seconds
from ..extract.netlist import net_name, parse_subckt
from ..spice import render
from ..spice.runner import SpiceError, values

FC = 1e-15
# the corner of the kit's models in every deck and device table
CORNER = "tt"


def model_name(short, node, kind="proposed"):
    base = f"efset_{short}_{node.key}"
    return base if kind == "proposed" else f"{base}_{kind}"


def proposed_text(config, short, node, qsat, shape):
    lines = inject.proposed("m", "piece", "body", node.diffusion, "isense", "{qcoll*1e-15}",
                            None if qsat is None else inject.literal(qsat), "tstrike", shape)
    return lines


def junction_text(nodes, node):
    """The devices of the collecting junction of a node-state, as the model files name them."""
    site = nodes.strike_site(node.net, node.diffusion, node.off)
    named = ", ".join(nodes.junction(node.net, node.diffusion, node.off, site.device))
    held_off = net_name(nodes.device(site.device)["gate"]) in node.off
    return f"{named}, off" if held_off else f"{named}, the struck device, as none is off"


def models_file(kit):
    """The kit's combined models file, under $PDK_ROOT as the user's own set-up finds it."""
    return f"$PDK_ROOT/{Path(kit.models).relative_to(Path(kit.root).parent)}"


def model_text(config, short, node, qsat, shape, netlist, black=None, bisected=None, fanout=4, writer="efset models"):
    """The pulse models of one node-state and a drop-in cell for each; bisected is the ngspice bisection's Q_sat,
    named beside the solver's, and fanout the load that qsat was found with."""
    cell = config.cell(short)
    subckt = parse_subckt(netlist[0], cell.name)

    def part(name, **fields):
        return render.block("pulse_model", name, **fields)

    def charge(value):
        return part("unreached") if value is None else part("reached", charge=f"{value / FC:.4f}")

    kinds = ["proposed", "messenger"]
    blacks = []
    if black is not None:
        hold_charge, hold_end = black
        lines = inject.black("m", "piece", "body", node.diffusion, "{qcoll*1e-15}",
                             None if qsat is None else inject.literal(qsat), "tstrike", shape, f"{hold_charge:.6g}", hold_end)
        blacks.append(dict(charge=f"{hold_charge / FC:.4f}", end=f"{hold_end / 1e-12:.2f}", model=model_name(short, node, "black"),
                           lines="\n".join(lines)))
        kinds.append("black")
    cells = [dropin.text(config, cell, subckt, netlist[1], node, model_name(short, node, kind)) for kind in kinds]
    return render.render(
        "pulse_model", cell=cell.name, net=node.net, state=node.state, diffusion=node.diffusion, vdd=f"{config.vdd:g}",
        temp=f"{config.temp:g}", corner=CORNER, models=models_file(config.kit), writer=writer, qsat=charge(qsat),
        load=part("fo4") if fanout == 4 else part("loads", fanout=fanout),
        bisected="" if bisected is None else part("bisected", qsat=charge(bisected)), width=f"{shape.width / 1e-12:g}",
        rise=f"{shape.rise / 1e-12:g}", fall=f"{shape.hold_fall / 1e-12:g}", reverse=f"{shape.reverse_limit / 1e-12:g}",
        floor=f"{shape.floor / 1e-6:g}", junction=junction_text(netlist[1], node),
        dropin=dropin.cell_name(model_name(short, node)), proposed=model_name(short, node),
        proposed_lines="\n".join(proposed_text(config, short, node, qsat, shape)),
        messenger=model_name(short, node, "messenger"),
        messenger_lines="\n".join(inject.messenger("m", "piece", "body", node.diffusion, "{qcoll*1e-15}", "tstrike", shape)),
        black=blacks, cells="\n".join(cells))


def playback_deck(config, short, subckt_text, nodes, node_states, model_folder, charges, kinds, header, observe, save=None,
                  fanout=4):
    """One drop-in cell per node-state and model kind, each struck by its written model at charges (fC, one for all or
    {node key: charge}); save(copies) may name vectors to write to playback.raw in the run folder."""
    cell = config.cell(short)
    subckt = parse_subckt(subckt_text, cell.name)
    copies = []
    for kind in kinds:
        for node in node_states:
            charge = charges[node.key] if isinstance(charges, dict) else charges
            copies.append((kind, dropin.place(config, cell, subckt, nodes, node, len(copies), kind, model_name(short, node, kind),
                                              charge, fanout)))
    measures = []
    for kind, copy in copies:
        p, start, end = copy.prefix, seconds(copy.t0), seconds(copy.t0 + observe)
        measures.append(dict(prefix=p, counter=copy.counter, output=copy.output, end=end,
                             pieces=[dict(prefix=p, number=number, piece=piece, start=start, end=end)
                                     for number, piece in enumerate(copy.pieces)],
                             reverse=[dict(prefix=p, vector=copy.reverse, end=end)] if kind == "proposed" else []))
    deck = render.render("playback", header="\n".join(header),
                         includes=[dict(path=(Path(model_folder) / f"{node.key}.spice").resolve()) for node in node_states],
                         copies="\n".join(line for _, copy in copies for line in copy.lines),
                         stop=seconds(max(copy.t0 for _, copy in copies) + observe + inject.TAIL),
                         write=[dict(vectors=" ".join(save(copies)))] if save else [], measures=measures)
    return deck, copies


def read_playback(text, copies, name, reverse_limit=None):
    found = values(text)
    rows = []
    for kind, copy in copies:
        p = copy.prefix
        keys = [f"lo_{p}_{n}" for n in range(len(copy.pieces))] + [f"hi_{p}_{n}" for n in range(len(copy.pieces))]
        keys += [f"dq_{p}", f"qe_{p}"] + ([f"rv_{p}"] if kind == "proposed" else [])
        missing = [key for key in keys if key not in found]
        if missing:
            raise SpiceError(f"deck {name}: no value printed for {', '.join(missing[:4])}")
        row = dict(kind=kind, node=copy.node, low=min(found[f"lo_{p}_{n}"] for n in range(len(copy.pieces))),
                   high=max(found[f"hi_{p}_{n}"] for n in range(len(copy.pieces))), delivered=found[f"dq_{p}"],
                   output_end=found[f"qe_{p}"], copy=copy)
        if kind == "proposed" and reverse_limit is not None:
            row["shut"] = found[f"rv_{p}"] >= round(reverse_limit / inject.REVERSE_UNIT, 9)
        rows.append(row)
    return rows
