import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import capacitance
from .netlist import SUPPLIES, net_name, parse_subckt, pieces, subckt_text
from .. import stop
from ..errors import EfsetError
from ..progress import say

TIMEOUT = 300
MATCH = "Circuits match uniquely."
TERMINALS = ("drain", "gate", "source", "body")
AREAS = ("ad", "as", "pd", "ps")
# diffusion contacts of the tech file's extract section, milliohms each
DIFFUSION_CONTACT = re.compile(r"^(\s*contact\s+(?:mv)?[np]d\w*c\b[\w,]*\s+)\d+", re.M)
NEAR_ZERO_MILLIOHMS = 1

# ext2spice lvs turns every parasitic off, so the later passes turn them back on
MAGIC_SCRIPT = """\
load {cell}
select top cell
extract path ext
extract do resistance
extract all
ext2spice lvs
ext2spice -p ext -o {cell}.lvs.spice
ext2spice cthresh 0
ext2spice -p ext -o {cell}.c.spice
ext2sim labels on
ext2sim -p ext
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p ext -o {cell}.spice
quit -noprompt
"""


class ExtractError(EfsetError, RuntimeError):
    def __init__(self, message, report=""):
        super().__init__(message)
        self.report = report


def extract_cell(kit, short_name, out_dir=Path("build/extracted"), contacts=True):
    """Extract one kit cell into out_dir and return its node map's path; contacts=False sets every diffusion
    contact near zero ohms."""
    cell = kit.cell(short_name)
    mag = kit.mag(short_name)
    kit_ports = parse_subckt(kit.spice.read_text(), cell).ports

    out_dir = Path(out_dir).resolve()
    work = out_dir / "work" / cell
    if work.exists():
        shutil.rmtree(work)
    (work / "ext").mkdir(parents=True)
    shutil.copy(mag, work / mag.name)
    (work / "script.tcl").write_text(MAGIC_SCRIPT.format(cell=cell))
    magicrc = kit.magicrc if contacts else _without_contacts(kit, work)

    # setarch -R: Magic orders its hash tables by address, so only without address randomisation do two runs
    # write the same bytes
    if shutil.which("magic") is None:
        raise ExtractError(f"{cell}: magic not found on PATH")
    command = ["setarch", os.uname().machine, "-R", "magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "script.tcl"]
    _run(command, work, cell, work / "magic.out")

    lvs_text = in_port_order(_output(work / f"{cell}.lvs.spice", cell), cell, kit_ports)
    c_text = capacitance.in_order(in_port_order(_output(work / f"{cell}.c.spice", cell), cell, kit_ports), cell)
    raw = in_port_order(_output(work / f"{cell}.spice", cell), cell, kit_ports)
    res_ext = _output(work / "ext" / f"{cell}.res.ext", cell)
    ext = _output(work / "ext" / f"{cell}.ext", cell)
    rc_text = join_rails(capacitance.repair(raw, c_text, res_ext, ext, cell), cell)
    capacitance.check(rc_text, c_text, cell)

    lvs = parse_subckt(lvs_text, cell)
    if lvs.resistors or lvs.capacitors:
        raise ExtractError(f"{cell}: the devices-only netlist carries resistors or capacitors")
    rc = parse_subckt(rc_text, cell)

    # staged until extraction and LVS pass
    staged = work / "out"
    staged.mkdir()
    (staged / f"{cell}.lvs.spice").write_text(lvs_text)
    (staged / f"{cell}.c.spice").write_text(c_text)
    (staged / f"{cell}.spice").write_text(rc_text)
    run_lvs(cell, staged / f"{cell}.lvs.spice", kit.spice, kit.netgen_setup, staged / f"{cell}.lvs.log", work)
    (staged / f"{cell}.nodes.json").write_text(json.dumps(node_map(cell, kit_ports, rc, lvs), indent=1) + "\n")
    # an interrupt must not leave a cell with some new files and some old
    with stop.together():
        for suffix in (".lvs.spice", ".c.spice", ".spice", ".lvs.log", ".nodes.json"):
            os.replace(staged / f"{cell}{suffix}", out_dir / f"{cell}{suffix}")
    return out_dir / f"{cell}.nodes.json"


def _without_contacts(kit, work):
    """A magicrc that loads a copy of the kit's tech file with every diffusion contact near zero ohms."""
    rc_text = kit.magicrc.read_text()
    tech = kit.magicrc.with_name(f"{kit.pdk}.tech")
    load = re.compile(r"^tech load .*$", re.M)
    if len(load.findall(rc_text)) != 1:
        raise ExtractError(f"{kit.magicrc}: one 'tech load' line expected")
    text, count = DIFFUSION_CONTACT.subn(lambda match: f"{match[1]}{NEAR_ZERO_MILLIOHMS}", tech.read_text())
    if count == 0:
        raise ExtractError(f"{tech}: no diffusion contact lines in its extract section")
    (work / tech.name).write_text(text)
    (work / kit.magicrc.name).write_text(load.sub(lambda _: f"tech load {work / tech.name}", rc_text))
    return work / kit.magicrc.name


def extract_all(kit, short_names, out_dir=Path("build/extracted"), contacts=True):
    """Extract several cells side by side; returns their node maps in the order given."""
    with ThreadPoolExecutor() as pool:
        futures = [pool.submit(extract_cell, kit, short, out_dir, contacts) for short in short_names]
        for future, short in zip(futures, short_names):
            future.result()
            say(f"{short} extracted and matched")
        return [future.result() for future in futures]


def run_lvs(cell, layout, reference, setup, log, work):
    """Compare two netlists of cell with netgen; returns the report, raises unless they match uniquely."""
    log = Path(log).resolve()
    log.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {cell}",
               f"{Path(reference).resolve()} {cell}", str(Path(setup).resolve()), str(log)]
    _run(command, work, cell, Path(work) / "netgen.out")

    report = _output(log, cell)
    verdict = lvs_verdict(report)
    if verdict != MATCH:
        raise ExtractError(f"{cell}: netgen found no unique match ({verdict or 'no final result'}); see {log}", report)
    return report


def lvs_verdict(report):
    """The last final result of a netgen report with any notes after it, or None."""
    sections = report.split("Final result:")
    if len(sections) < 2:
        return None
    lines = [line.strip() for line in sections[-1].strip().splitlines()]
    if not lines:
        return None
    trailing = [line for line in lines[1:] if line and line != "."]
    if trailing:
        return " ".join([lines[0]] + trailing)
    return lines[0]


def join_rails(text, cell):
    """Fold every piece of a supply or body net into the net itself, dropping the resistors between them."""
    # reject a garbled netlist before rewriting it
    parse_subckt(text, cell)
    body = subckt_text(text, cell)
    kept = []
    for statement in _statements(body):
        words = statement.split()
        kind = words[0][0].upper()
        if kind not in "XRC":
            kept.append(statement)
            continue
        renamed, nodes = _renamed(words)
        if kind == "R" and nodes[0] == nodes[1] and nodes[0] in SUPPLIES:
            continue
        # a capacitor within one rail stores no charge
        if kind == "C" and nodes[0] == nodes[1]:
            continue
        kept.append(" ".join(renamed))
    # Magic's capacitor order varies from run to run; sorted and renumbered, one layout always gives one netlist
    capacitors = sorted((statement for statement in kept if statement[0].upper() == "C"), key=lambda s: s.split()[1:])
    if capacitors:
        first = next(index for index, statement in enumerate(kept) if statement[0].upper() == "C")
        others = [statement for statement in kept if statement[0].upper() != "C"]
        numbered = [" ".join([f"C{number}", *statement.split()[1:]]) for number, statement in enumerate(capacitors)]
        kept = others[:first] + numbered + others[first:]
    return text.replace(body, "\n".join(kept))


def node_map(cell, ports, rc, lvs):
    """The node map of an RC netlist, checked device by device against the LVS netlist."""
    nets = pieces(rc)

    reference = {device.name: device for device in lvs.devices}
    if len(reference) != len(rc.devices):
        raise ExtractError(f"{cell}: {len(rc.devices)} devices in the RC netlist, {len(reference)} in the LVS netlist")
    devices = {}
    for device in rc.devices:
        devices[device.name] = _device_entry(cell, device, reference.get(device.name))

    return {
        "cell": cell,
        "ports": list(ports),
        "nets": nets,
        "devices": devices,
        "device_order": [device.name for device in rc.devices],
    }


def _device_entry(cell, device, match):
    if match is None:
        raise ExtractError(f"{cell}: device {device.name} of the RC netlist is not in the LVS netlist")
    if match.model != device.model:
        raise ExtractError(f"{cell}: {device.name} is {device.model} in the RC netlist, {match.model} in the LVS netlist")
    for key in ("w", "l"):
        if not math.isclose(device.params[key], match.params[key], rel_tol=1e-9):
            raise ExtractError(f"{cell}: {device.name} has {key}={device.params[key]} in the RC netlist, "
                               f"{match.params[key]} in the LVS netlist")
    for terminal in TERMINALS:
        piece = getattr(device, terminal)
        expected = net_name(getattr(match, terminal))
        if net_name(piece) != expected:
            raise ExtractError(f"{cell}: {device.name} {terminal} is on {piece} in the RC netlist, "
                               f"on {expected} in the LVS netlist")
    missing = [key for key in AREAS if key not in device.params]
    if missing:
        raise ExtractError(f"{cell}: {device.name} has no {', '.join(missing)} in the RC netlist")

    entry = {"model": device.model, "w": device.width, "l": device.length}
    entry.update({key: device.params[key] for key in AREAS})
    entry.update({terminal: getattr(device, terminal) for terminal in TERMINALS})
    entry["polarity"] = device.polarity
    return entry


def _renamed(words):
    """A statement with its rail pieces renamed, and its renamed nodes."""
    count = 4 if words[0][0].upper() == "X" else 2
    renamed, nodes = [words[0]], []
    for word in words[1:]:
        if len(nodes) < count and "=" not in word:
            net = net_name(word)
            word = net if net in SUPPLIES else word
            nodes.append(word)
        renamed.append(word)
    return renamed, nodes


def _statements(text):
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        elif line.strip():
            statements.append(line.strip())
    return statements


def in_port_order(text, cell, ports):
    found = parse_subckt(text, cell).ports
    if sorted(found) != sorted(ports):
        raise ExtractError(f"{cell}: Magic's ports {' '.join(found)} differ from the kit's {' '.join(ports)}")
    if found == list(ports):
        return text
    header = re.compile(rf"(?im)^\.subckt\s+{re.escape(cell)}\s[^\n]*(\n\+[^\n]*)*")
    return header.sub(lambda match: f".subckt {cell} {' '.join(ports)}", text, count=1)


def _output(path, cell):
    if not path.is_file():
        raise ExtractError(f"{cell}: {path.name} was not written")
    return path.read_text()


def _run(command, cwd, cell, transcript):
    tool = command[0]
    if shutil.which(tool) is None:
        raise ExtractError(f"{cell}: {tool} not found on PATH")
    try:
        done = stop.run(command, cwd=cwd, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{cell}: {tool} did not finish within {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    Path(transcript).write_text(output)
    if done.returncode != 0:
        last = next((line.strip() for line in reversed(output.splitlines()) if line.strip()), "no output")
        raise ExtractError(f"{cell}: {tool} exited with status {done.returncode} ({last}); see {transcript}")
    return output
