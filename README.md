# EFSET

EFSET finds the single-event transient (SET) thresholds of sky130_fd_sc_hd standard cells and writes
pulse models that reproduce them in SPICE. Each cell is extracted from the kit layout with Magic and
checked against the kit netlist with netgen. Particle strikes are injected on every struck node of the
extracted netlist in ngspice with the prompt-and-hold current model of "Modelling the impact of
radiation-induced transient effects on CMOS logic gates" (sections 2 and 3), and the critical charge of
each node and state is found by bisection. The models are judged by the sign-off command `signoff`.

## Commands

Both commands set up everything they need (a virtual environment in `.venv` with the packages of
`pyproject.toml`) on a machine that has the tools listed below.

| command | does |
|---|---|
| `make run` | extracts the six cells, builds the device tables with their ngspice playback check, finds Q_sat and the critical charge of every struck node and state of the six cells by ngspice bisection and writes `results/CELL.qcrit.csv`, writes the pulse models with the own solver's Q_sat, runs the FO4 proof of the solver (`results/fo4.csv`) and measures the solver's speed against ngspice |
| `make test` | extracts the cells, builds the device tables, writes the pulse models of the six cells with the solver's Q_sat, bisects a named sample of node-states afresh in ngspice against the committed results, runs the FO4 proof, then the unit tests (`pytest`) and the whole sign-off, `signoff run signoff/efset_hd.toml` |

`.ci/run` installs the Debian packages it uses and calls `make test`. It prints `signoff/pending` and
fails when that list holds an accuracy gate.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's combined models (`libs.tech/combined`) |
| Magic 8.3 | extraction of the cells from the kit `.mag` |
| netgen | LVS of the devices-only extraction against the kit SPICE |
| `signoff` | the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on `signoff/pending` |
| Python 3.11 | numpy, numba, spicelib, matplotlib and pytest from the package registry (numba compiles the solver's kernels, spicelib reads ngspice's raw files, matplotlib draws the strike figures); scipy is added with the pulse-width fit, the first part that imports it |

The process kit is sky130A under `$PDK_ROOT`. The flow's `make lvs` is not used, because it fails on
this kit's cell netlists; Magic and netgen are run directly.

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

A struck node is every net that has a source or drain on it and is neither a supply nor an input port.
It is struck in each state where a diffusion on it is reverse-biased by more than VDD/2. The node
tables at the end of `cells.toml` are written by `efset nodes` from the kit netlist and ngspice
operating points, so a change of the rule shows as a diff there.

## Outputs

| path | holds |
|---|---|
| `build/extracted/CELL.spice`, `CELL.lvs.spice`, `CELL.lvs.log`, `CELL.nodes.json` | RC netlist with joined rails, devices-only netlist, netgen report, node map |
| `build/tables/DEVICE.npz` | channel tables (drain and source current, gate, drain, source and body charge) per model, W and L, and junction tables (current and charge) per terminal geometry |
| `build/qsat/CELL.json` | Q_sat per node and state, in fC |
| `build/models/CELL/qsat.csv` | Q_sat per node and state from the own solver, which the pulse models use, beside the ngspice bisection's |
| `results/fo4.csv` | FO4 delay and output slew of every arc of nand3_1, a211oi_2, mux2_1 and inv_8 from the solver, from ngspice and from the kit's tt Liberty, with the errors |
| `build/models/CELL/NODE_STATE.spice` | pulse models `efset_CELL_NODE_STATE` with Messenger and Black beside them, and a drop-in cell for each (`efset_CELL_NODE_STATE_cell`, `..._messenger_cell`, `..._black_cell`) |
| `results/CELL.qcrit.csv` | Q_sat, critical charge and its bracket, the second definition (restoring charge of the struck net up to the flip), the collected charge up to the flip, the crossing time and the delivered charge per node and state, with the command and commit that made it |
| `build/signoff/efset_hd/` | the sign-off report |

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

## Solver

The own transient solver (`efset/solver.py`) reads the same testbench lines that ngspice runs
(`efset/circuit.py`), folds the zero-volt sense sources into shorts, and replaces each transistor by its
device tables: the channel table (BSIM4's currents and terminal charges), the junction tables of its drain
and source (a terminal with no area keeps the junction along the gate edge) and its gate-drain and
gate-source overlap capacitance, which BSIM4 reports apart from its terminal charges and which `efset tables`
measures once per device size from a ramp in ngspice. Integration is trapezoidal on charges with a
backward-Euler step after each breakpoint, the step is at most 1 ps as in the ngspice decks and follows a
charge-based truncation error, and Newton iterations keep the pieces of the rail gate and of the hold fixed
until the converged values confirm them. The three injection models are built in. The samples of a batch
share their time steps; each latch and flip-flop state is simulated once up to its strike and the other runs
start from that snapshot.

`efset fo4` compares the solver's FO4 delays and slews with ngspice on the same testbench (each within 5% or
2 ps) and with the kit's tt Liberty (median at most 10% over the written arcs); the arcs left out of what is
written are listed in the `[fo4]` table of `cells.toml` and in `signoff/pending`. `efset benchmark` runs the
same batch of strikes in the solver and in ngspice on one core each and prints the ratio.

Charges are in fC in every file. Work that is not built yet is listed with its reason in `signoff/pending`.
