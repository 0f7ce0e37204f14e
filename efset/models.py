import csv
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, cells, dropin, inject, reference, strike
from .inject import seconds
from .netlist import parse_subckt
from .spice.runner import Runner, SpiceError, values

FC = 1e-15
# copies per bisection deck: the copies of a deck share its time steps, and a sequential cell's run time grows
# much faster than their number
CHUNK = {False: 4, True: 1}


def model_name(short, node, kind="proposed"):
    base = f"efset_{short}_{node.key}"
    return base if kind == "proposed" else f"{base}_{kind}"


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def in_chunks(search, copies, size):
    """Run search(part, number) on the copies, size to a deck, with the decks in parallel; merge the results."""
    parts = chunks(copies, size)
    merged = {}
    with ThreadPoolExecutor(len(parts)) as pool:
        for part in pool.map(lambda pair: search(pair[1], pair[0]), enumerate(parts)):
            merged |= part
    return merged


def search_qsat(config, short, copies, runner):
    cell, shape = config.cell(short), inject.Shape.from_config(config.pulse)
    return in_chunks(lambda part, number: reference.qsat(config, cell, part, shape, runner, f"qsat_{short}_{number}"), copies,
                     CHUNK[cell.sequential])


def search_qcrit(config, short, copies, qsats, runner):
    cell, shape = config.cell(short), inject.Shape.from_config(config.pulse)
    return in_chunks(lambda part, number: reference.qcrit(config, cell, part, shape, qsats, runner, f"qcrit_{short}_{number}"),
                     copies, CHUNK[cell.sequential])


COLUMNS = ["cell", "net", "kind", "stack", "state", "diffusion", "volts", "qsat_fc", "qcrit_fc", "qcrit_low_fc", "flips",
           "second_fc", "collected_fc", "crossing_ps", "delivered_fc"]


def write_qcrit(path, config, short, copies, qsats, results, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    pulse = config.pulse
    with path.open("w", newline="") as handle:
        handle.write(f"# critical charge of {config.cell(short).name}, extracted netlist, tt {config.vdd:g} V {config.temp:g} C,"
                     f" FO4 load, proposed model with a {pulse['prompt_width_ps']:g} ps prompt of {pulse['prompt_rise_ps']:g} ps rise\n")
        handle.write(f"# written by `{command}` at commit {commit()} from ngspice bisection to {pulse['qcrit_resolution_fc']:g} fC;"
                     f" qcrit_fc is the upper end, empty where no flip up to {pulse['qmax_fc']:g} fC\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for copy in copies:
            node, found, qsat = copy.node, results[copy.prefix], qsats[copy.prefix]

            def fc(value):
                return "" if value is None or math.isnan(value) else f"{value / FC:.4f}"

            writer.writerow([short, node.net, node.kind, "yes" if node.stack else "no", node.state, node.diffusion, f"{node.volts:g}",
                             fc(qsat), fc(found.qcrit) if found.flips else "", fc(found.lo), "yes" if found.flips else "no",
                             fc(found.second), fc(found.collected),
                             "" if math.isnan(found.crossing) else f"{found.crossing / 1e-12:.2f}", fc(found.delivered)])


def read_results(path):
    """The committed critical-charge table of a cell: {node-state key: row}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found; make run writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise ValueError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
    rows = {}
    for row in reader:
        rows[f"{row['net']}_{cells.state_tag(row['state'])}"] = row
    return rows


def stored_qsat(row):
    """Q_sat of a results row in coulombs, or None where the rail was not reached."""
    return float(row["qsat_fc"]) * FC if row["qsat_fc"] else None


def proposed_text(config, short, node, qsat, shape):
    lines = inject.proposed("m", "piece", "body", node.diffusion, "isense", "{qcoll*1e-15}",
                            None if qsat is None else reference.literal(qsat), "tstrike", shape)
    return lines


def model_text(config, short, node, qsat, shape, netlist, black=None):
    """The pulse models of one node-state and a drop-in cell for each, built on the extracted netlist text."""
    cell = config.cell(short)
    subckt = parse_subckt(netlist[0], cell.name)
    qsat_text = "not reached up to the largest charge" if qsat is None else f"{qsat / FC:.4f} fC"
    head = [f"* pulse models of {cell.name} {node.net}, state {node.state}, {node.diffusion} diffusion, tt {config.vdd:g} V {config.temp:g} C",
            f"* written by efset models; Q_sat {qsat_text} from ngspice bisection on the extracted netlist with FO4 load",
            f"* prompt {shape.width / 1e-12:g} ps wide, {shape.rise / 1e-12:g} ps rise (the project's choice); hold closes over"
            f" {shape.hold_fall / 1e-12:g} ps, and for good once the sensed sum has pointed away for {shape.reverse_limit / 1e-12:g} ps",
            "* model ports: struck piece, body rail, sensed restoring current (1 V per mA); qcoll in fC, tstrike in s",
            f"* {dropin.cell_name(model_name(short, node))} and its kin replace one {cell.name} (same ports, same order)"]
    text = head + [f".subckt {model_name(short, node)} piece body isense qcoll=25 tstrike=1e-10"]
    text += proposed_text(config, short, node, qsat, shape) + [".ends", ""]
    text += [f".subckt {model_name(short, node, 'messenger')} piece body isense qcoll=25 tstrike=1e-10"]
    text += inject.messenger("m", "piece", "body", node.diffusion, "{qcoll*1e-15}", "tstrike", shape) + [".ends", ""]
    kinds = ["proposed", "messenger"]
    if black is not None:
        hold_charge, hold_end = black
        text += [f"* Black: the same prompt and a constant hold carrying {hold_charge / FC:.4f} fC until"
                 f" {hold_end / 1e-12:.2f} ps after the strike, as the proposed hold did at the fit charge"]
        text += [f".subckt {model_name(short, node, 'black')} piece body isense qcoll=25 tstrike=1e-10"]
        text += inject.black("m", "piece", "body", node.diffusion, "{qcoll*1e-15}",
                             None if qsat is None else reference.literal(qsat), "tstrike", shape,
                             f"{hold_charge:.6g}", hold_end) + [".ends", ""]
        kinds.append("black")
    for kind in kinds:
        text.append(dropin.text(config, cell, subckt, netlist[1], node, model_name(short, node, kind)))
    return "\n".join(text) + "\n"


def playback_deck(config, short, subckt_text, nodes, node_states, model_folder, charges, kinds, header, observe, save=None,
                  fanout=4, fit=False):
    """One drop-in cell per node-state and model kind, each struck by its written model. charges is one charge in
    fC for all, or {node key: charge}. save(copies) may name vectors that are written to playback.raw in the run
    folder."""
    cell = config.cell(short)
    subckt = parse_subckt(subckt_text, cell.name)
    lines = list(header)
    copies = []
    index = 0
    for node in node_states:
        lines.append(f".include {(Path(model_folder) / f'{node.key}.spice').resolve()}")
    for kind in kinds:
        for node in node_states:
            charge = charges[node.key] if isinstance(charges, dict) else charges
            copy = dropin.place(config, cell, subckt, nodes, node, index, kind, model_name(short, node, kind), charge, fanout)
            index += 1
            copies.append((kind, copy))
            lines += copy.lines
    stop = max(copy.t0 for _, copy in copies) + observe + reference.TAIL
    control = [".control", f"tran 1p {seconds(stop)} 0 1p"]
    if save:
        control.append(f"write playback.raw {' '.join(save(copies))}")
    for kind, copy in copies:
        p, end = copy.prefix, seconds(copy.t0 + observe)
        window = f"from={seconds(copy.t0)} to={end}"
        for number, piece in enumerate(copy.pieces):
            control += [f"meas tran lo_{p}_{number} min v({piece}) {window}", f"meas tran hi_{p}_{number} max v({piece}) {window}"]
        control += [f"meas tran dq_{p} find {copy.counter} at={end}", f"meas tran qe_{p} find v({copy.output}) at={end}"]
        if kind == "proposed":
            control.append(f"meas tran rv_{p} find {copy.reverse} at={end}")
        if fit and kind == "proposed":
            # the window just after it opens: under 1 where the prompt carried nearly all of Qcoll
            opened = seconds(copy.t0 + inject.Shape.from_config(config.pulse).width + 0.02e-12)
            control += [f"meas tran qp_{p} find {copy.counter} at={opened}",
                        f"meas tran wopen_{p} find {copy.window} at={opened}",
                        f"meas tran wmin_{p} min {copy.window} from={opened} to={end}",
                        f"if wmin_{p} lt 0.999",
                        f"if wopen_{p} ge 0.999",
                        f"meas tran wc_{p} when {copy.window}=0.999 fall=1 td={opened}",
                        "end", "end"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", copies


def read_playback(text, copies, name, fit=False, reverse_limit=None):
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
        if fit and kind == "proposed":
            if any(f"{key}_{p}" not in found for key in ("qp", "wmin", "wopen")):
                raise SpiceError(f"deck {name}: no window measured for {copy.node.key}")
            row["prompt"] = found[f"qp_{p}"]
            opened = found[f"wopen_{p}"] >= 0.999
            closes = found[f"wmin_{p}"] < 0.999
            # a hold that never opened (Qcoll within Q_sat) closes where it starts; one that never closed runs to the end
            row["closed"] = found.get(f"wc_{p}") if opened and closes else None
            row["opened"] = opened
            if opened and closes and row["closed"] is None:
                raise SpiceError(f"deck {name}: window closing time of {copy.node.key} not printed")
        rows.append(row)
    return rows


def build(config, short, runner=None, folder=Path("build"), results=Path("results"), command="efset qcrit"):
    runner = runner or Runner()
    node_states = config.node_states(short)
    if not node_states:
        raise ValueError(f"cells.toml lists no struck node of {short}; run efset nodes")
    copies = strike.copies(config, short, node_states, folder / "extracted")
    qsats = search_qsat(config, short, copies, runner)
    found = search_qcrit(config, short, copies, qsats, runner)
    write_qcrit(results / f"{short}.qcrit.csv", config, short, copies, qsats, found, command)
    return qsats, found


def write_models(config, short, runner=None, folder=Path("build"), results=Path("results")):
    """Pulse models and drop-in cells from the Q_sat of the committed results; Black's constant hold is taken from
    a playback of the proposed model."""
    runner = runner or Runner()
    cell = config.cell(short)
    shape = inject.Shape.from_config(config.pulse)
    node_states = config.node_states(short)
    table = read_results(Path(results) / f"{short}.qcrit.csv")
    stored = {key: stored_qsat(row) for key, row in table.items()}
    for node in node_states:
        if node.key not in stored:
            raise KeyError(f"{results}/{short}.qcrit.csv has no row for {node.key}; rerun make run")
    netlist = strike.extracted(cell, folder / "extracted")
    out = folder / "models" / short
    # the first pass goes to a folder of its own, so that a failed fit leaves the earlier models in place
    first = folder / "models" / f".{short}.fit"
    first.mkdir(parents=True, exist_ok=True)
    for node in node_states:
        (first / f"{node.key}.spice").write_text(model_text(config, short, node, stored[node.key], shape, netlist))

    charge = config.pulse["playback_fc"]
    observe = config.pulse["observe_ns"] * 1e-9
    decks = []
    for number, part in enumerate(chunks(node_states, 2 if cell.sequential else 6)):
        deck, copies = playback_deck(config, short, netlist[0], netlist[1], part, first, charge, ["proposed"],
                                     bench.header(config, f"fit playback of {cell.name}"), observe, fit=True)
        decks.append((f"fit_{short}_{number}", deck, copies))
    outputs = runner.run_all([(name, deck) for name, deck, _ in decks])
    written = {}
    for (name, _, copies), output in zip(decks, outputs):
        for row in read_playback(output.text, copies, name, fit=True):
            node, copy = row["node"], row["copy"]
            hold_charge = (row["delivered"] - row["prompt"]) * FC
            if not row["opened"]:
                closed = copy.t0 + shape.width
            else:
                closed = row["closed"] if row["closed"] is not None else copy.t0 + observe
            black = (max(hold_charge, 0.0), closed - copy.t0)
            written[node.key] = model_text(config, short, node, stored[node.key], shape, netlist, black)
    out.mkdir(parents=True, exist_ok=True)
    for key, text in written.items():
        temporary = out / f".{key}.spice.tmp"
        temporary.write_text(text)
        temporary.replace(out / f"{key}.spice")
    return out
