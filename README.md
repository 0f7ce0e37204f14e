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
| `make run` | extracts the six cells, builds the device tables with their ngspice playback check, then finds Q_sat and the critical charge of every struck node and state of the six cells by ngspice bisection, writes `results/CELL.qcrit.csv`, and writes the pulse models |
| `make test` | extracts the cells, builds the device tables, writes the pulse models of nand3_1, inv_8, a211oi_2 and mux2_1 from the committed results, bisects a named sample of node-states afresh in ngspice against those results, then runs the unit tests (`pytest`) and the whole sign-off, `signoff run signoff/efset_hd.toml` |

`.ci/run` installs the Debian packages it uses and calls `make test`. It prints `signoff/pending` and
fails when that list holds an accuracy gate.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's combined models (`libs.tech/combined`) |
| Magic 8.3 | extraction of the cells from the kit `.mag` |
| netgen | LVS of the devices-only extraction against the kit SPICE |
| `signoff` | the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on `signoff/pending` |
| Python 3.11 | numpy, spicelib, matplotlib and pytest from the package registry (spicelib reads ngspice's raw files, matplotlib draws the strike figures); scipy is added with the pulse-width fit, the first part that imports it |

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

Charges are in fC in every file. Work that is not built yet is listed with its reason in `signoff/pending`.
