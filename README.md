# EFSET

EFSET finds the single-event transient (SET) thresholds of sky130_fd_sc_hd standard cells and writes
pulse models that reproduce them in SPICE. Each cell is extracted from the kit layout with Magic and
checked against the kit netlist with netgen. Particle strikes are injected on every struck node of the
extracted netlist with the prompt-and-hold current model of "Modelling the impact of radiation-induced
transient effects on CMOS logic gates" (sections 2 and 3), and the critical charge of each node and state
is found by bisection, in ngspice and in the project's own transient solver, which is proved against
ngspice. The models are judged by the sign-off command `signoff`; only a run that ends in SIGNOFF PASS
is signed off.

## Commands

Both commands set up everything they need (a virtual environment in `.venv` with the packages of
`pyproject.toml`) on a machine that has the tools and the environment listed below.

| command | does |
|---|---|
| `make run` | the main job on the six default cells: extraction, device tables with their ngspice playback check, Q_sat and critical charge of every struck node and state by ngspice bisection (FO4 load) and, for the four combinational cells, by the solver at the loads of `[proof] loads` (`results/CELL.qcrit.csv`), the pulse models, the proof of the solver's critical charge and of the fit of its pulse widths against ngspice on every node-state (`results/proof.csv`) with the solver's pulse widths (`results/CELL.pw.csv`), the plots of `build/report/`, the FO4 proof (`results/fo4.csv`), the kit median (`results/kit_median.csv`) and the speed of the solver against ngspice over the map of the four combinational cells (`results/benchmark.csv`; step times below) |
| `make test` | what the tests and the sign-off read (extraction, device tables, the pulse models, a fresh ngspice bisection of the sample of `cells.toml` against `results/`, the FO4 proof, and the proof on that sample at one, two and four loads), then the unit tests (`pytest -q`) and the whole sign-off, `signoff run signoff/efset_hd.toml` |

`make .venv/bin/efset` sets up the virtual environment alone, `make unit` runs the unit tests alone on a
tree that `make test` has built, and `make clean` removes `build/`. `.ci/run` installs the Debian packages it uses (make, patch, git, util-linux for setarch), sets `PDK_ROOT` to
`/opt/pdk` where it is not set, prints `signoff/pending`, fails when that list holds an accuracy gate, and
calls `make test`.

`make run` has not been timed in one piece on the repaired netlists. Its steps were last run one by one, at
commits 83bbd88 to d9824de, and took these times (the proof and its note column were written again later,
see `results/proof.csv`):

| step | time | how it was run |
|---|---|---|
| `efset extract` | 5 s | six cores |
| `efset tables` | 142 s | six cores |
| `efset qcrit` | 78 min | six cores, every ngspice run afresh, while two more cores ran the kit median |
| `efset models` | 4.4 min | eight cores |
| `efset prove` | 26 min | eight cores, every ngspice run from the cache of an earlier run of 50 min |
| `efset report` | 8 s | |
| `efset --workers 1 fo4` | 3.5 min | |
| `efset --workers 2 kitmedian` | 21 min | two workers |

The times in the table add up to 136 min (2 h 16 min). With the proof's ngspice runs made afresh, as in its first run of 50 min on eight cores while four more cores ran a trial of CI, they add up to 160 min.

## Thresholds

`results/` already holds the critical charge of every struck node and state of the six cells, so a user who
wants thresholds needs no run. `efset list CELL` prints each node-state key with its net and its state
spelled out (`Y_A0B1C1` is net Y with A=0 B=1 C=1; the last figure of a latch or flip-flop key, as in
`a_560_47_D0GATE0S1`, is the stored value). Each row of `results/CELL.qcrit.csv` is one node-state, one
engine and one load: the reference figure is the row with `engine` ngspice and `fanout` 4, and the solver's
rows give it with one, two and four loads for nand3_1, a211oi_2, mux2_1 and inv_8. Read `qcrit_fc` where
`flips` is yes; a node-state that does not flip up to 100 fC has `flips` no and no `qcrit_fc`.
`efset qcrit CELL --node KEY` bisects one node-state afresh (ngspice with four loads and the solver at the
loads of `[proof] loads`) into `build/qcrit/CELL.KEY.qcrit.csv` and leaves `results/` as it is; on inv_8 Y_A0
it took 70 s on this machine with other runs beside it.

| column of `results/CELL.qcrit.csv` | meaning |
|---|---|
| `cell`, `key` | short cell name and node-state key, as `efset list` prints them |
| `net`, `kind`, `stack`, `state`, `diffusion`, `volts` | struck net, node class (output, internal, storage), stack node or not, input state (and stored value), struck diffusion, net voltage at the strike in V |
| `engine`, `fanout` | ngspice or solver, and the number of kit copies on the output |
| `qsat_fc` | Q_sat, the prompt charge at which the struck piece just reaches its rail; empty where it is not reached up to 100 fC |
| `qcrit_fc`, `qcrit_low_fc` | upper end of the final bisection bracket (the critical charge) and its lower end; `qcrit_low_fc` is 100 where nothing flips |
| `flips` | yes where the output passes VDD/2 (or the stored state stays flipped) up to 100 fC |
| `second_fc`, `collected_fc` | at the critical charge, the restoring charge of the struck net and the injected charge up to the output's VDD/2 crossing |
| `crossing_ps` | time from the strike to that crossing |
| `delivered_fc` | charge injected by the end of the 2 ns window at the critical charge |

| column of `results/CELL.pw.csv` | meaning |
|---|---|
| `cell`, `key`, `fanout` | cell, node-state key and load |
| `set` | `training` (the 12 charges the fit takes) or `test` (the 6 charges midway, which the fit does not take) |
| `charge_fc`, `width_ps` | Qcoll and the solver's pulse width between the output's two VDD/2 crossings; 0 where the output did not pass VDD/2, empty where it passed and did not return. The proof bounds the fit, not these widths: at a test charge just above the critical charge the solver's own width can miss ngspice by more than the bound (a211oi_2 a_485_47_A11A20B10C10 with four loads) |

| column of `results/proof.csv` | meaning |
|---|---|
| `cell`, `key`, `fanout` | cell, node-state key and load |
| `figure`, `charge_fc` | `qcrit_fc`, or `width_ps` at the test charge `charge_fc` |
| `solver` | the solver's critical charge, or for `width_ps` the fit of its training widths at the test charge |
| `ngspice`, `allowed` | the ngspice figure and the bound (5% or 0.3 fC for critical charge, 5% or 2 ps for width) |
| `ok`, `written` | whether the figures agree within the bound, and whether the node-state and load is written (not in `[proof] left_out`) |
| `note` | the error of an engine that failed, where one did |

Each results file names in its header the command and the commit that wrote it. The critical charges, the
proof and the pulse widths were written at commit 047f290, on the collecting-junction rule (the ngspice runs
of the critical charges made afresh at 315a7df and read from its cache, *Strike method*, Results); the FO4
table, the kit median and the benchmark at the commits their headers give. Those commits are not HEAD, and
that is enough because no later commit changed the code that these figures come from, and CI checks it:
`efset sample` bisects the sample afresh in ngspice and `efset prove --sample` proves the solver on it at
every load, both against the committed files, and they fail where a figure moved past its bound.

## Needs

| need | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's combined models (`libs.tech/combined`): the section of the corner's FET, resistor and capacitor parameters and the FET models are loaded, which serve every device of these cells |
| Magic 8.3 | extraction of the cells from the kit `.mag` |
| netgen | LVS of the devices-only extraction against the kit SPICE |
| `signoff` | the project's sign-off, installed on the machine. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on `signoff/pending` |
| Python 3.11 with venv | numpy, numba, scipy, spicelib and matplotlib, and pytest for the tests, from the package registry: numba compiles the solver's kernels, scipy gives the PCHIP fit of the pulse widths, spicelib reads ngspice's raw files, matplotlib draws the figures |
| make, git, setarch | the two commands; the commit that every results file names; Magic without address randomisation |
| `PDK_ROOT` | the folder that holds `sky130A`. It is required and has no default, because Magic's set-up reads it too; efset stops with one line when it is unset or holds no sky130A |

The flow's `make lvs` is not used, because it fails on this kit's cell netlists; Magic and netgen are run
directly.

## Extraction

Magic extracts each cell once into a `.ext` file and writes three netlists from it: a devices-only netlist
for netgen, a C-only netlist (`ext2spice` with `cthresh 0`, no resistance) and the RC netlist (`extresist`
on). `extresist` moves each coupling capacitor to the substrate on both of its nets, and `ext2spice` then
keeps the coupling capacitor as well where a piece keeps the net's name (Magic issue "extresist converts
coupling capacitance to substrate capacitance and can double-count preserved coupling caps"), so a port
net carried its coupling twice (Y of nand3_1 1.76 fF against 0.93 fF) and an internal net lost its
substrate part. The RC netlist therefore takes every capacitor from the C-only netlist. A net's
capacitance to the substrate (VNB) is spread over its pieces in proportion to the grounded capacitance
that `extresist` gave them (a negative one counts as zero), and each coupling capacitor is placed once,
on the piece that keeps the net's name or, for a net with no such piece, spread over its pieces in the
same proportion. `efset extract` fails on a cell where any net's total, or the coupling of any pair of
nets, differs from the C-only netlist by more than 0.1 aF, or where a capacitor is negative.

Magic runs with address randomisation off (`setarch -R`), because its hash tables follow addresses, and
the order of the `.ext` file and `extresist`'s sums changed from run to run otherwise. The C-only
netlist's capacitors are sorted and renumbered, because Magic wrote them in an order that followed the run
folder's path and the environment. Two extractions in the same folder give byte-identical netlists. Between
folders of different path length (a clean clone beside a working copy), the devices-only and C-only
netlists and the node maps are byte-identical, and the RC netlists of dlxtp_1 and dfxtp_1 can differ in the
last printed digit of some spread capacitors (at most 2e-8 fF, from `extresist`'s sums in `.res.ext`, whose
order follows memory addresses). That is far below the 0.1 aF check, but the runner's cache misses on those
decks in the other folder.

`extract_all(..., contacts=False)` extracts with a copy of the kit's tech file in which the resistance of
each diffusion contact (185 ohm n, 585 ohm p) is set to 1 milliohm. It serves only the kit median
comparison; every other step uses the kit's tech file as it is.

## Subcommands

Every subcommand reads `cells.toml` (or `--config FILE`). `--workers N` sets the number of ngspice
processes at once (default: the cores this process may use, at most 8; each ngspice run has one thread).
Both options belong to `efset` itself and come before the subcommand (`efset --workers 2 qcrit nand3_1`);
a worker count below 1 is refused before any work.
Cell names are short kit names (`nand3_1`); every name given is checked against `cells.toml` before any
work starts. An error that the project raises on purpose prints one line, `efset: ...`, naming the file,
cell, node or setting at fault, and exits with status 1. `efset CMD --help` gives each subcommand's
description and defaults. The long steps print progress lines on stderr as parts finish, with the seconds
since the step or part began; those of `tables`, `qcrit`, `sample`, `prove` and `fo4` also give the parts
done over the total (`extract`, `models`, `kitmedian` and `benchmark` name each part as it finishes). Every
subcommand that ran ngspice through its runner ends with a line giving the runs made and taken from the
cache; `list`, `report` and `moves` run no ngspice and print neither.
The last line of `tables`, `sample`, `fo4` and `prove` counts what passed, what missed and what was left out.

| subcommand | does |
|---|---|
| `efset list [CELL...]` | every node-state key of the cells with its net, its state spelled out, its node class, whether it is a stack node, the struck diffusion, the struck device of the node map and the devices of the collecting junction, which the hold's sensed sum leaves out (default: the six cells) |
| `efset extract [CELL...]` | Magic extraction, netgen LVS and the node map of each cell (default: the six cells) |
| `efset nodes [CELL...]` | the struck nodes and states from the kit netlist and ngspice operating points, written into `cells.toml` |
| `efset tables [CELL...]` | channel, junction and overlap tables of every device size of the cells, with the ngspice playback check; fails when a table reaches 0.2% |
| `efset qcrit [CELL...] [--node KEY]` | Q_sat and critical charge by ngspice bisection with four loads, and by the solver with one, two and four loads for the cells it serves; writes `results/CELL.qcrit.csv` (default: the six cells); `--node KEY` with one cell bisects that node-state alone into `build/qcrit/CELL.KEY.qcrit.csv` |
| `efset models [CELL...]` | the pulse models and drop-in cells with the solver's Q_sat |
| `efset sample [CELL...]` | a fresh ngspice bisection of the sample of `cells.toml` against `results/`; fails on a difference over its bound |
| `efset prove [CELL...] [--sample] [--node KEY]` | the solver's critical charge and the fit of its pulse widths against ngspice at one, two and four loads; the whole run writes `results/proof.csv` and `results/CELL.pw.csv`, `--sample` and `--node` write `build/proof/proof.csv` |
| `efset report [CELL...] [--out DIR]` | plots of pulse width against Qcoll and of critical charge against load (default `build/report/`) |
| `efset fo4 [CELL...] [--reread]` | FO4 delay and slew of every arc from the solver, from ngspice and from the kit's tt Liberty, and from ngspice with a lumped load of four kit pin capacitances; writes `results/fo4.csv` |
| `efset kitmedian [CELL...] [--nocontacts DIR]` | delay and output transition of every delay arc of the kit's tt Liberty in ngspice at the 3x3 points of its tables, on the extracted netlists and on netlists extracted with the diffusion contacts near zero ohms; writes `results/kit_median.csv` (default: the six cells) |
| `efset moves --base REV [CELL...]` | the Q_sat and critical charges of `results/CELL.qcrit.csv` that moved by more than 5% or 0.3 fC against commit REV, as a reStructuredText table, and the count of those that moved less |
| `efset benchmark [CELL...] [--out FILE] [--jobs N]` | wall time of the map's own work on each cell (Q_sat, the critical charge of every node-state by bisection to 0.05 fC, and the pulse widths at the proof's 12 training and 6 test charges of each node-state that flips, all with four loads) in the solver and in ngspice, one core each, with netlist, model and table loads and no ngspice cache; writes `results/benchmark.csv` with the ratio per cell and over the map (default: the cells the solver serves); `--jobs N` deals the cells to N processes, each held to a core of its own; also prints the dense against the pattern solve |
| `efset plot CELL KEY --out FILE [--charge FC]` | waveforms of the three models on one node-state at a charge in (0, qmax_fc] (default: the playback charge) |
| `efset delivered CELL...` | charge delivered just below the critical charge of each storage node |
| `efset rail CELL [--fanout N] [--proposed-only]` | the sign-off's rail bench: playback of the written models at 25 fC (reads `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` or `--header` and `--netlist`); `--fanout N` puts N kit copies on the output instead of four, and `--proposed-only` plays the proposed model alone, without Messenger and Black |

### Bad input

Before its first run, each subcommand reads every file it needs (the kit's model and cell files under
`PDK_ROOT`, the extracted netlists and node maps, the device tables, the results files through their
readers, the pulse models and the files its options name) and stops with one line that names the file and
the subcommand that writes it, such as `run efset tables`. No ngspice, Magic or netgen run starts before that.

| input | what efset does |
|---|---|
| `cells.toml` missing, not UTF-8, not TOML, a key missing or a value of the wrong type | one line naming the file and key; nothing runs |
| a cell or node-state not in `cells.toml` | one line naming it |
| `--workers` below 1 | refused before `cells.toml` is read |
| `[proof] loads` empty, with a count under 1, a count twice, or without 4 | one line naming the file |
| a row of `results/CELL.qcrit.csv` with a garbled number, a wrong field count, a flip without a critical charge (or the reverse), or a node-state repeated for one engine and load | one line naming the file, line, row and column; every row is checked, not only those the step uses |
| `plot --charge` outside (0, qmax_fc], nan or inf | one line naming the option and the range |
| `report --out` or `plot --out` under a file or in a folder that cannot be written | one line naming the option and path, before any figure is drawn |
| `efset nodes CELL` whose new tables would leave `[sample]`, `[proof] left_out` or `[models] left_out` naming a lost node-state | one line naming the entry; `cells.toml` is left as it was |

`efset nodes CELL...` rewrites only the node tables of the cells named and keeps every other byte of
`cells.toml`. `efset report` draws all its figures before it writes any. Ctrl-C (SIGINT) or SIGTERM ends a
step within a few seconds: its ngspice, Magic and netgen runs and its worker processes are ended, no
temporary or half-written output is left, one line is printed, and the exit status is 130 (143 for SIGTERM).
ngspice runs in a hidden folder of its own inside its worker folder (`build/runs/workerN/.NAME.XXXX.tmp`), and
its `.out` and raw files join the worker folder only once the run has ended by itself, so a stopped run leaves
nothing there and the earlier outputs of the same names stay.

## Package

The package is split by step, and each step imports only the steps before it.

| folder | holds |
|---|---|
| `efset/` | the command line (`cli`), the input checks run before a step (`inputs`), `efset list` (`listing`), `cells.toml` (`cells`), the PDK (`kit`), whole-or-nothing writes and the commit stamp (`files`), interrupts and process pools (`stop`), progress lines, errors |
| `efset/extract/` | Magic extraction and netgen LVS (`layout`), the capacitance repair, the netlist reader, the node map, the node rule and the rewrite of the node tables |
| `efset/spice/` | the ngspice runner and its cache, the deck renderer with `decks/*.sp`, the testbench lines, the operating points of `efset nodes` |
| `efset/tables/` | device table sweeps with the playback check, table interpolation |
| `efset/solver/` | the solver's netlist reader and the transient solver |
| `efset/strike/` | injection models, strike copies, drop-in cells, pulse-model text and playback decks, played-back waveforms, waveform measures |
| `efset/qcrit/` | ngspice and solver bisection, the critical-charge tables and written models, the proof, the sample, the rail bench, the moves |
| `efset/timing/` | delay testbench, FO4 proof, Liberty reader, kit median |
| `efset/report/` | the plots and the benchmark |

Every ngspice deck is a template in `efset/spice/decks/` that opens with its title line and the kit's models.
A field is written `${name}`, and a part that repeats (a testbench copy, the lines of one copy in a bisection)
is a block between `*@block NAME` and `*@end` at the end of the file, filled once per copy. Python computes
the values and picks the blocks, and the renderer (`efset/spice/render.py`) fills them. Every command
prints on stderr how many ngspice runs it made and how many it took from the cache.

## Cells

| cell | kit name | struck nodes |
|---|---|---|
| NAND3 | sky130_fd_sc_hd__nand3_1 | Y, a_109_47, a_193_47 |
| AOI211 | sky130_fd_sc_hd__a211oi_2 | Y and its internal nets |
| MUX2 | sky130_fd_sc_hd__mux2_1 | X and its internal nets |
| INV | sky130_fd_sc_hd__inv_8 | Y |
| latch | sky130_fd_sc_hd__dlxtp_1 | Q, internal nets, storage nets a_560_47 and a_713_21 |
| flip-flop | sky130_fd_sc_hd__dfxtp_1 | Q, internal nets, master and slave storage nets |

The kit has no cell named aoi211_2. Its AND-OR-INVERT 2-1-1 cell of drive 2 is a211oi_2, which is used.

A node-state key names the struck net and the state of the cell at the strike, as `NET_TAG`. NET is the
net's name in the kit netlist (`Y`, or an internal net such as `a_560_47`). TAG gives each input pin, in the
order of the cell's `inputs` in `cells.toml`, followed at once by its value 0 or 1. For a latch or flip-flop
it ends with `S` and the stored value. So `Y_A10A20B10C10` of a211oi_2 is net Y with A1=0 A2=0 B1=0 C1=0,
and `a_560_47_D0GATE0S1` of dlxtp_1 is net a_560_47 with D=0 GATE=0 and a stored 1 (dlxtp_1 has no pin S).
In mux2_1's `X_A00A10S0` the `S0` is the select pin S=0, and mux2_1 stores nothing. Pin names that end in a
digit run into their values, so a key is read against the cell's inputs (`a_76_199_A01A10S1` is A0=1 A1=0
S=1). `efset list CELL...` prints every key spelled out.

A struck node is every net that has a source or drain on it and is neither a supply nor an input port.
It is struck in each state where a diffusion on it is reverse-biased by more than VDD/2. The node
tables at the end of `cells.toml` are written by `efset nodes` from the kit netlist and ngspice
operating points, so a change of the rule shows as a diff there.

## Outputs

Every output is written under a temporary name in its folder and takes the place of the earlier one only
when it is complete, so a failed step leaves the earlier outputs as they were. Files under `results/` and
`doc/` name the command and commit that wrote them.

| path | holds |
|---|---|
| `build/extracted/sky130_fd_sc_hd__CELL.spice`, `.c.spice`, `.lvs.spice`, `.lvs.log`, `.nodes.json` | RC netlist with joined rails and repaired capacitance, C-only netlist, devices-only netlist, netgen report, node map |
| `build/tables/DEVICE.npz`, `DEVICE.overlap.json`, `DEVICE_aAREA_pPERIMETER.npz` | channel tables (drain and source current, gate, drain, source and body charge) per model, W and L; gate-drain and gate-source overlap capacitance; junction tables (current and charge) per terminal geometry |
| `build/models/CELL/NODE_STATE.spice` | pulse models `efset_CELL_NODE_STATE` with Messenger and Black beside them, and a drop-in cell for each (`efset_CELL_NODE_STATE_cell`, `..._messenger_cell`, `..._black_cell`) |
| `build/models/CELL/qsat.csv` | Q_sat per node and state from the solver, which the pulse models use, beside the ngspice bisection's |
| `build/report/width_CELL.png`, `load_CELL.png` | pulse width against Qcoll and critical charge against load |
| `build/proof/proof.csv` | the proof of `efset prove --sample` or `--node` |
| `build/runs/`, `build/cache/ngspice/` | ngspice run folders, one per worker, and the output of every deck by the hash of its text, the model files and the ngspice version |
| `build/signoff/efset_hd/` | the sign-off report |
| `results/CELL.qcrit.csv` | Q_sat, critical charge and its bracket, the second definition (restoring charge of the struck net up to the flip), the collected charge up to the flip, the crossing time and the delivered charge per node and state, by engine (ngspice with four loads, the solver with one, two and four) |
| `results/CELL.pw.csv` | the solver's pulse widths at the 12 training and 6 test charges of each node-state and load (set `training` or `test`). The fit does not take the test charges, but its form was chosen after the ngspice widths of the sample at those charges had been seen (*Own transient solver*, Pulse width) |
| `results/proof.csv` | the solver's critical charge, and the fit of its pulse widths at the test charges, against ngspice at each load of `[proof] loads`, with the bound of each and a note carrying the error of an engine that failed |
| `results/fo4.csv` | FO4 delay and output slew of every arc of nand3_1, a211oi_2, mux2_1 and inv_8 from the solver, from ngspice and from the kit's tt Liberty, with the errors; beside them the ngspice delay and slew with a lumped load of four times the kit pin capacitance in place of the four copies (`lumped_delay_ps`, `lumped_slew_ps`) and their errors against the kit, and, as its last two comment lines, the median error against the kit over all arcs, written or left out, for the copies in the solver and in ngspice and for the lumped load |
| `results/benchmark.csv` | wall time of the map's own work per cell in the solver and in ngspice, one core each, with the ratio and a last row `map` for the sums |
| `results/kit_median.csv` | delay and output transition of every arc of the six cells at the 3x3 points of the kit's tt tables (ideal ramp, lumped load), on the extracted netlists with and without the diffusion contact resistance, with the errors against the kit and their medians |

Charges are in fC in every file.

The device tables cover -1.2 V to VDD + 1.2 V on the gate, drain and source axes, taken from the body for
an nfet and toward the body for a pfet. Knots are 50 mV apart, and 20 mV apart on the source and drain
axes below -0.5 V, where a forward-biased junction makes the current too steep for 50 mV. `efset
tables` compares each table at fixed points midway between knots, the last interval of every axis
included, with fresh ngspice operating points, prints the worst error per table and quantity, and fails
when one reaches 0.2% of the device's on-current (currents) or on-state gate charge (charges). The
junction tables are built on the drain side and checked against the source side.

A drop-in cell has the ports of the kit cell in the kit's order and the parameters `qcoll` (fC) and
`tstrike` (s). It holds the extracted netlist with the sense sources of the struck net, the pulse model,
and a sense source on the output port, so one instance line of a kit cell is changed and nothing is added:

    x1 a b c 0 0 vdd vdd y sky130_fd_sc_hd__nand3_1
    x1 a b c 0 0 vdd vdd y efset_nand3_1_Y_A0B1C1_cell qcoll=25 tstrike=100p

A drop-in cell carries the Q_sat of the FO4 load, so with another load its critical charge and pulse widths
are not those of that load's rows in `results/`, which search Q_sat again at the load.

In an own deck the drop-in cell needs the kit's models of the corner it was made for, which the second
line of its file names (tt, 1.8 V, 25 C), the kit's cell netlist for the loads, and the model file itself:

    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    .include build/models/nand3_1/Y_A0B1C1.spice
    .temp 25

with `PDK_ROOT` in place of `/opt/pdk` where the kit lies elsewhere. Nothing else is added: the sense sources
and the model sit inside the drop-in cell.

Run the deck with a largest time step of 1 ps, as the project's strike decks do (the fourth field of
`.tran`, as in `.tran 1p 3n 0 1p`). With a coarser step the delivered charge departs from qcoll, and a
strike well above the critical charge can fail to flip.

The hold senses every device terminal on the struck net but those of the collecting junction (every device
of the struck diffusion type on the net that is off in the state, or the struck device where none is off),
and the load pins on an output net. The junction's terminals carry `Vmeter_` sources that only the second
definition reads, so that its junction and overlap capacitance anchor the node. The hold also shuts for good
once the sensed sum has pointed away from collection, or stayed below `hold_floor_ua` (1 uA) while charge is
owed, for `hold_reverse_ps` (50 ps) in all. `efset list` and each model file name the junction's devices.

A node-state named in the `[models]` table of `cells.toml` (as `CELL/KEY`) gets no pulse model or drop-in
cell and is left out of the rail benches. Each one stands in `signoff/pending` with its reason; its critical
charges in `results/` stand.

## Solver

The own transient solver (`efset/solver/transient.py`) reads the same testbench lines that ngspice runs
(`efset/solver/circuit.py`), folds the zero-volt sense sources into shorts, and replaces each transistor by its
device tables: the channel table (BSIM4's currents and terminal charges), the junction tables of its drain
and source (a terminal with no area keeps the junction along the gate edge) and its gate-drain and
gate-source overlap capacitance, which BSIM4 reports apart from its terminal charges and which `efset tables`
measures once per device size from a ramp in ngspice. Integration is trapezoidal on charges with a
backward-Euler step after each breakpoint, the step is at most 1 ps as in the ngspice decks and follows a
charge-based truncation error, and Newton iterations keep the pieces of the rail gate and of the hold fixed
until the converged values confirm them. The three injection models are built in. The samples of a batch
share their time steps; each latch and flip-flop state is simulated once up to its strike and the other runs
start from that snapshot. *Own transient solver* (doc/) gives the proof against ngspice and the measured speed.

`efset fo4` compares the solver's FO4 delays and slews with ngspice on the same testbench (each within 5% or
2 ps) and with the kit's tt Liberty (median at most 10% over the written arcs); the arcs left out of what is
written are listed in the `[fo4]` table of `cells.toml` and in `signoff/pending`.

## Kit median

`efset kitmedian` measures in ngspice every delay arc that the kit's tt Liberty gives for the six cells, at
the first, middle and last index of the input transition axis and of the load axis of its tables (nine
points per arc). The input is an ideal ramp whose 20-80% time, divided by the library's slew derate, equals
the transition index, and the output drives a capacitor equal to the load index, with no load copies.
Combinational arcs hold the other inputs at the first side vector that makes the output follow the pin for
that output edge and sense. The latch is measured from GATE to Q (rising GATE) and from D to Q (GATE high),
and the flip-flop from CLK to Q (rising CLK). Both reach their state through a real write, and D is set at
least 2.5 ns before the clock edge. Each point is measured on the extracted netlists of `build/extracted`
and on netlists extracted afresh with Magic's diffusion contact resistance near zero
(`build/extracted_nocontacts`, or the folder `--nocontacts` names, which must hold every cell), and the
measured delay and output transition are compared with the table value at the same index point. A failed
run, an input transition more than 0.1% (at least 0.05 ps) from its index, or a Liberty arc that has no
testbench stops the command with one line. The figure is a measurement of the extracted netlist against
the kit. It is not a gate, and the Liberty that EFSET will write is judged by `signoff`.

| `results/kit_median.csv` column | holds |
|---|---|
| cell, arc, related_pin, edge | the arc, named by pin, output, edge and side vector |
| input_transition_ps, load_ff | the index point |
| kit_delay_ps, kit_transition_ps | cell_rise or cell_fall, and rise_transition or fall_transition, at that point |
| delay_contacts_ps, delay_nocontacts_ps, transition_contacts_ps, transition_nocontacts_ps | measured on the two netlists |
| `*_error_pct` | signed error against the kit in percent |

The last two lines of the file give the median error against the kit over all points, for delay, for
transition and for both together, on each netlist.

## CI budget

CI runs on two cores. The table gives the budget of each step of `.ci/run` on two cores with the other cores
busy (the EFSET architecture, Budgets) and the time of each step in a clean-clone run of `.ci/run` at commit
27e022e held to two cores (`taskset -c 0,1`, HOME empty), while the other six cores ran the benchmark, the
qcrit and proof steps of a results run and, for the last 35 minutes, a second clean-clone `.ci/run`. That
run took 3887 s (64.8 minutes) and ended in SIGNOFF PASS.

| step | budget | measured at 27e022e | at dd70407, before the collecting junction |
|---|---|---|---|
| package installs (apt, the virtual environment) | 5 min with extraction and tables | 0.7 min | 0.9 min |
| extraction and LVS, six cells | | 5 s | 6 s |
| device tables and playback | | 2.7 min | 4.1 min |
| pulse models with the solver's Q_sat (`efset models`) | 4 min | 2.6 min | 7.1 min |
| ngspice bisection of the sample (`efset sample`) | 5 min | 5.8 min | 11.4 min |
| FO4 proof (`efset fo4`), with the lumped load | 1.5 min | 1.3 min | 1.6 min |
| proof of the sample at one, two and four loads (`efset prove --sample`) | 6 min | 6.6 min | 10.9 min |
| unit tests | 2.5 min | 3.1 min | 3.8 min |
| sign-off rail benches (`signoff run`, spec) | 12 min | 34.3 min | 46.9 min |
| sign-off faults (four) | 4 min | 7.7 min | 12.5 min |
| sign-off Liberty checks (not built) | 5 min | | |
| whole CI | 45 min | 64.8 min | 99.4 min |

CI on two busy cores is still over its bound, and the rail benches take more than half of it. The
collecting junction shortened the solver's runs (the models from 7.1 to 2.6 minutes and the proof of the
sample from 10.9 to 6.6 minutes), where no stack node-state now fails after ten halvings of the step. The
two runs had different work beside them (a second `.ci/run` for the whole of the run at dd70407), so the
rail benches and the ngspice bisection, which run in ngspice alone, are not compared. The second run, of the same tree with the changes of the next issue
on the six other cores (`taskset -c 2-7`), took 1959 s.

Work that is not built or not met yet is listed with its reason in `signoff/pending`.
