import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from . import cells, inputs, stop
from .errors import BadInput, EfsetError, MissingInput, UnknownName
from .extract import layout
from .files import commit
from .progress import Count, say
from .qcrit import critical, rail
from .spice import operating
from .spice.runner import COUNTS as runner_counts_total, Runner

def _cells(config, names, default):
    """The named cells, or the default ones, each checked against cells.toml before any work starts."""
    chosen = list(names or default)
    for short in chosen:
        config.cell(short)
    return chosen


def _node(config, short, key):
    """A node-state key of a cell, checked against cells.toml."""
    if key not in {node.key for node in config.node_states(short)}:
        raise UnknownName(f"{config.path} has no node-state {key} of {short}")
    return key


def sample_summary(checked):
    """The last line of efset sample and its exit status; checked holds the rows of sample.check of each cell."""
    rows = [row for found in checked for row in found]
    if not rows:
        return "sample failed: no figure was compared with results/", 1
    states = len({(number, row[0]) for number, found in enumerate(checked) for row in found})
    failed = sum(not row[-1] for row in rows)
    agreed = len(rows) - failed
    # the sample of cells.toml is run whole, so no figure is left out
    if failed:
        return (f"sample failed: {failed} of {len(rows)} figures of {states} node-states differ from results/ by more than"
                f" allowed, {agreed} agree, none left out; rerun make run"), 1
    return (f"sample passed: {agreed} figures of {states} node-states agree with results/, none differ by more than allowed,"
            f" none left out"), 0


def run_sample(config, shorts, runner):
    from .qcrit import sample
    # the cells share the runner's workers
    with ThreadPoolExecutor(len(shorts)) as pool:
        checked = list(pool.map(lambda short: sample.check(config, short, config.sample.get(short, []), runner), shorts))
    print(f"{'cell':10} {'node-state':24} {'figure':12} {'committed':>10} {'fresh':>10} {'allowed':>8}")
    for short, rows in zip(shorts, checked):
        for key, figure, committed, fresh, allowed, ok in rows:
            show = lambda value: f"{value:10.4f}" if isinstance(value, float) else f"{str(value):>10}"
            print(f"{short:10} {key:24} {figure:12} {show(committed)} {show(fresh)} {allowed:8.2f}{'' if ok else '  MISS'}")
    line, status = sample_summary(checked)
    print(line)
    return status


def proof_summary(lines, path):
    """The last line of efset prove and its exit status: a miss among the written figures fails, one among the
    left-out figures is counted and does not."""
    if not lines:
        return "proof failed: no node-state was proved", 1
    written = [line for line in lines if line.written]
    misses = [line for line in written if not line.ok]
    left = [line for line in lines if not line.written]
    left_misses = sum(not line.ok for line in left)
    within = len(written) - len(misses)
    apart = f"{len(left)} left out ({left_misses} of them past their bounds)" if left else "none left out"
    if misses:
        first = misses[0]
        return (f"proof failed: {len(misses)} figures past their bounds, {within} within them, {apart}; the first {first.cell}"
                f" {first.key} with {first.fanout} loads, {first.figure} solver {first.solver} against ngspice {first.ngspice}"), 1
    return f"proof passed: {within} figures within their bounds, none past them, {apart} ({path})", 0


def run_prove(config, shorts, runner, command, sample=False, node=None):
    from pathlib import Path

    from .qcrit import proof
    lines = []
    whole = not sample and node is None
    chosen_of = {}
    for short in shorts:
        chosen = config.node_states(short)
        if sample:
            chosen = [state for state in chosen if state.key in config.sample.get(short, [])]
        if node is not None:
            chosen = [state for state in chosen if state.key == node]
        if chosen:
            chosen_of[short] = chosen
    count = Count("proof", len(chosen_of), "cells")
    for short, chosen in chosen_of.items():
        found, widths = proof.prove(config, short, chosen, runner, left_out=set(config.proof_left_out), replay=sample)
        count.add(note=f"{short}, {len(found)} figures measured")
        lines += found
        if whole:
            proof.write_widths(Path("results") / f"{short}.pw.csv", config, short, chosen, widths, command)
    path = Path("results/proof.csv") if whole else Path("build/proof/proof.csv")
    proof.write(path, lines, command)
    print(f"{'cell':9} {'node-state@fanout':28} {'figure':9} {'charge fC':>9} {'solver':>9} {'ngspice':>9} {'allowed':>8}")
    for line in lines:
        show = lambda value: f"{value:9.3f}" if value is not None else f"{'none':>9}"
        charge = "" if line.charge_fc != line.charge_fc else f"{line.charge_fc:9.3f}"
        print(f"{line.cell:9} {line.key + '@' + str(line.fanout):28} {line.figure:9} {charge:>9} {show(line.solver)} {show(line.ngspice)}"
              f" {(line.limit or 0):8.3f}{'' if line.ok else '  MISS'}{'' if line.written else '  (left out)'}"
              f"{'  ' + line.note if line.note else ''}")
    text, status = proof_summary(lines, path)
    print(text)
    return status


def run_tables(config, shorts, runner, started):
    import resource

    from .solver import circuit
    from .tables import tables
    channels, junctions = circuit.geometries(config, shorts)
    channel_report, junction_report, overlap_report = tables.build(config, channels, junctions, runner)
    print(f"{'table':44} {'quantity':8} {'worst %':>8}  where (s, g, d in V toward the body)")
    for name, result in channel_report.items():
        for quantity, (error, where) in result.items():
            print(f"{name:44} {quantity:8} {error:8.4f}  {where}")
    for name, (drain, source) in overlap_report.items():
        print(f"{name:44} overlap  gate-drain {drain / 1e-15:.4f} fF, gate-source {source / 1e-15:.4f} fF")
    if junction_report:
        worst_current = max(pair[0] for pair in junction_report.values())
        worst_charge = max(pair[1] for pair in junction_report.values())
        print(f"{len(junction_report)} junction tables: worst current {worst_current:.4f}%, worst charge {worst_charge:.4f}%"
              f" (source side against the drain-side tables)")
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    # no children's peak: a forked child counts its parent's pages until exec
    print(f"table step: {time.time() - started:.0f} s on {runner.workers} ngspice workers, peak memory of the Python process {own:.0f} MB")
    failed = tables.failures(channel_report, junction_report)
    if failed:
        print(f"at or over {tables.LIMIT}% of the on-current or on-state charge:")
        for line in failed:
            print(f"  {line}")
    line, status = tables.summary(channel_report, junction_report)
    print(line)
    return status


def run_node(config, names, key, runner, command, started):
    """efset qcrit CELL --node KEY: the rows of one node-state, as efset qcrit finds them, into build/qcrit."""
    if len(names) != 1:
        raise BadInput(f"efset qcrit --node {key} takes one cell, not {len(names)} ({' '.join(names) or 'none given'})")
    short = _cells(config, names, [])[0]
    _node(config, short, key)
    inputs.check("qcrit", config, [short], node=key)
    entries = critical.build(config, short, runner, command=command, key=key)
    path = critical.node_table("build", short, key)
    say(f"{short} {key}: qcrit done after {time.time() - started:.0f} s")
    print(f"{'engine':8} {'fanout':>6} {'Q_sat fC':>9} {'qcrit fC':>9}")
    for node, engine, fanout, qsat, found in entries:
        qsat_text = "none" if qsat is None else f"{qsat / critical.FC:.4f}"
        qcrit_text = f"{found.qcrit / critical.FC:.4f}" if found.flips else "no flip"
        print(f"{engine:8} {fanout:6} {qsat_text:>9} {qcrit_text:>9}")
    print(f"{len(entries)} rows of {short} {key} written to {path}; results/{short}.qcrit.csv is left as it is")
    return 0


def runner_counts():
    return {"made": runner_counts_total["made"], "cached": runner_counts_total["cached"]}


def main(argv=None):
    stop.install()
    try:
        status = _main(argv)
        counts = runner_counts()
        if sum(counts.values()):
            say(f"ngspice runs: {counts['made']} made, {counts['cached']} taken from the cache")
        return status
    except EfsetError as error:
        print(f"efset: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except BrokenPipeError:
        # the reader of stdout has gone (efset list | head)
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 141


def config_default(argv):
    """The default cells of the configuration that argv names, for the help texts; none where it cannot be read."""
    words = list(argv if argv is not None else sys.argv[1:])
    path = words[words.index("--config") + 1] if "--config" in words[:-1] else "cells.toml"
    try:
        return cells.load(path).default
    except EfsetError:
        return ["the default list of cells.toml"]


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="efset", description="SET thresholds and pulse models of sky130_fd_sc_hd cells")
    parser.add_argument("--config", default="cells.toml", help="cells, settings and node tables (default cells.toml)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: cores, at most 8)")
    commands = parser.add_subparsers(dest="command", required=True)
    default_cells = ", ".join(config_default(argv))
    # the cells each subcommand takes when none is named
    defaults = dict.fromkeys(("extract", "nodes", "list", "tables", "moves"), f"the default cells of cells.toml, {default_cells}")
    defaults.update(dict.fromkeys(("qcrit", "models", "sample"), "the cells of the [sample] table of cells.toml"))
    defaults.update(dict.fromkeys(("prove", "benchmark", "report"), "the cells of [proof] cells"))
    defaults.update(fo4="the four combinational cells", kitmedian="the six cells")

    def command(name, text, cells="*"):
        """A subcommand whose --help opens with its description; cells is the nargs of its list of cells."""
        sub = commands.add_parser(name, help=text, description=text[0].upper() + text[1:] + ".")
        if cells:
            sub.add_argument("cells", nargs=cells, metavar="CELL",
                             help=f"short cell names (default: {defaults[name]})" if cells == "*" else "short cell names")
        return sub

    for name, text in (("extract", "Magic extraction, netgen LVS and the node map"),
                       ("nodes", "struck nodes and states from the kit netlist, written into cells.toml"),
                       ("qcrit", "Q_sat and critical charge by ngspice bisection and, for the cells of [proof] cells, the"
                                 " own solver at each load of [proof] loads"),
                       ("models", "pulse-model subcircuits and drop-in cells with the own solver's Q_sat at four loads, into build/models")):
        sub = command(name, text)
        if name == "qcrit":
            sub.add_argument("--node", default=None, help="one node-state key of one cell only, into build/qcrit/CELL.KEY.qcrit.csv")
    sub = command("list", "node-states of the cells: key, net, state spelled out, class, stack, diffusion, struck device and the "
                                 "devices left out of the sensed sum")
    sub = command("sample", "fresh ngspice bisection of the named sample against results/")
    sub = command("delivered", "charge delivered just below the critical charge of each storage node", cells="+")
    sub = command("tables", "device tables of the six cells with the ngspice playback check")
    sub = command("plot", "waveforms of the three models on one node-state", cells=None)
    sub.add_argument("cell", help="short cell name")
    sub.add_argument("node", help="node-state key, such as a_109_47_A1B1C0")
    sub.add_argument("--out", required=True, help="the figure written (.png, .pdf or .svg)")
    sub.add_argument("--charge", type=float, default=None, help="fC (default: the playback charge)")
    sub = command("prove", "the solver's critical charge and the fit of its pulse widths against ngspice at one, two and four loads")
    sub.add_argument("--sample", action="store_true", help="the sample of cells.toml only, into build/proof")
    sub.add_argument("--node", default=None, help="one node-state key only, into build/proof")
    sub = command("benchmark", "wall time of the map's Q_sat, critical charge and widths in the own solver and in"
                              " ngspice, one core each, and the solve crossover")
    sub.add_argument("--out", default="results/benchmark.csv", help="the table written (default results/benchmark.csv)")
    sub.add_argument("--jobs", type=int, default=1, help="cells measured at once, each process on a core of its own (default 1)")
    sub = command("report", "plots of pulse width against Qcoll and of critical charge against load")
    sub.add_argument("--out", default="build/report", help="folder of the figures (default build/report)")
    sub = command("rail", "signoff bench: rail playback of the written models at 25 fC", cells=None)
    sub.add_argument("cell", help="short cell name")
    sub.add_argument("--header", default=None, help="the sign-off's SPICE header (default: $SIGNOFF_HEADER, which signoff sets)")
    sub.add_argument("--netlist", default=None, help="the netlist signoff judges (default: $SIGNOFF_NETLIST, which signoff sets)")
    sub.add_argument("--fanout", type=int, default=4, help="kit copies on the output (default 4, the load the models are fitted at)")
    sub.add_argument("--proposed-only", action="store_true", help="leave out Messenger and Black")
    sub = command("fo4", "FO4 delay and slew of the solver against ngspice and the tt Liberty")
    sub.add_argument("--reread", action="store_true", help="table and gates of results/fo4.csv, no simulation")
    sub = command("kitmedian", "ngspice delay and transition at the 3x3 grid points of the kit's tt tables, "
                                                "with and without the diffusion contact resistance")
    sub.add_argument("--nocontacts", default=None, metavar="DIR", help="folder of the netlists extracted with the contact resistance near "
                                                         "zero (default build/extracted_nocontacts, extracted afresh)")
    sub = command("moves", "critical charges and Q_sat of results/ that moved against an earlier commit")
    sub.add_argument("--base", required=True, help="the commit whose results/CELL.qcrit.csv are compared")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        raise BadInput(f"--workers {args.workers}: the number of ngspice processes must be at least 1")

    config = cells.load(args.config)
    runner = Runner(workers=args.workers)
    command = "efset " + " ".join(argv if argv is not None else sys.argv[1:])
    started = time.time()
    if args.command == "extract":
        shorts = _cells(config, args.cells, config.default)
        inputs.check("extract", config, shorts)
        layout.extract_all(config.kit, shorts)
    elif args.command == "nodes":
        shorts = _cells(config, args.cells, config.default)
        inputs.check("nodes", config, shorts)
        operating.run(config, shorts, runner)
    elif args.command == "qcrit" and args.node is not None:
        return run_node(config, args.cells, args.node, runner, command, started)
    elif args.command in ("qcrit", "models"):
        shorts = _cells(config, args.cells, config.sample)
        inputs.check(args.command, config, shorts)
        if args.command == "qcrit":
            # the cells share the runner's workers
            pool, work, extra = ThreadPoolExecutor(len(shorts)), critical.build, {"runner": runner, "command": command}
        else:
            # one process a cell: the solver's step loop is Python between its compiled kernels
            pool = stop.process_pool(min(len(shorts), runner.workers))
            work, extra = critical.write_models, {}
        with pool:
            futures = {pool.submit(work, config, short, **extra): short for short in shorts}
            for future in as_completed(futures):
                future.result()
                say(f"{futures[future]}: {args.command} done after {time.time() - started:.0f} s")
    elif args.command == "list":
        from . import listing
        shorts = _cells(config, args.cells, config.default)
        inputs.check("list", config, shorts)
        return listing.main(config, shorts)
    elif args.command == "sample":
        shorts = _cells(config, args.cells, config.sample)
        inputs.check("sample", config, shorts)
        return run_sample(config, shorts, runner)
    elif args.command == "delivered":
        shorts = _cells(config, args.cells, [])
        inputs.check("delivered", config, shorts)
        print(f"{'cell':8} {'node-state':22} {'qcoll fC':>9} {'delivered fC':>12} {'error %':>8}")
        for short in shorts:
            for key, charge, delivered in critical.delivered_below(config, short):
                print(f"{short:8} {key:22} {charge:9.4f} {delivered:12.4f} {abs(delivered - charge) / charge * 100:8.3f}")
    elif args.command == "tables":
        shorts = _cells(config, args.cells, config.default)
        inputs.check("tables", config, shorts)
        return run_tables(config, shorts, runner, started)
    elif args.command == "plot":
        from .report import plot
        short = _cells(config, [args.cell], [])[0]
        key = _node(config, short, args.node)
        inputs.check("plot", config, [short], key=key, out=args.out, charge=args.charge)
        plot.strike_figure(config, short, key, args.out, args.charge,
                           stamp=f"{command} at commit {commit()}")
    elif args.command == "fo4":
        from .timing import fo4
        shorts = _cells(config, args.cells, fo4.CELLS)
        inputs.check("fo4", config, shorts, reread=args.reread)
        return fo4.main(config, shorts, command, reread=args.reread, left_out=config.fo4_left_out,
                        workers=runner.workers)
    elif args.command == "moves":
        from .qcrit import moves
        shorts = _cells(config, args.cells, config.default)
        inputs.check("moves", config, shorts, base=args.base)
        return moves.main(shorts, args.base)
    elif args.command == "kitmedian":
        from .timing import kitmedian
        shorts = _cells(config, args.cells, kitmedian.CELLS)
        inputs.check("kitmedian", config, shorts, nocontacts=args.nocontacts)
        return kitmedian.main(config, shorts, command, runner.workers, args.nocontacts)
    elif args.command == "prove":
        shorts = _cells(config, args.cells, config.solved)
        if args.node is not None and not any(args.node in {node.key for node in config.node_states(short)} for short in shorts):
            raise UnknownName(f"{config.path} has no node-state {args.node} of {', '.join(shorts)}")
        inputs.check("prove", config, shorts, sample=args.sample, node=args.node)
        return run_prove(config, shorts, runner, command, args.sample, args.node)
    elif args.command == "benchmark":
        from pathlib import Path

        from .report import benchmark
        shorts = _cells(config, args.cells, config.solved)
        inputs.check("benchmark", config, shorts)
        return benchmark.main(config, shorts, command, Path(args.out), jobs=args.jobs)
    elif args.command == "report":
        from pathlib import Path

        from .report import plot
        shorts = _cells(config, args.cells, config.solved)
        inputs.check("report", config, shorts, out=args.out)
        plot.report(config, shorts, Path(args.out), stamp=f"{command} at commit {commit()}")
    elif args.command == "rail":
        header = args.header or os.environ.get("SIGNOFF_HEADER")
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise MissingInput("efset rail needs --header and --netlist, or SIGNOFF_HEADER and SIGNOFF_NETLIST")
        kinds = ("proposed",) if args.proposed_only else rail.KINDS
        _cells(config, [args.cell], [])
        inputs.check("rail", config, [args.cell], header=header, netlist=netlist, kinds=kinds)
        for name, value in sorted(rail.run(args.cell, header, netlist, args.config, fanout=args.fanout, kinds=kinds).items()):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
