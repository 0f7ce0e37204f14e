Own transient solver
====================

The solver simulates the same testbench lines that ngspice runs, with each transistor replaced by device tables built from ngspice. It reads the deck, folds each zero-volt sense source into a short that keeps an ammeter on its terminals, and solves the circuit by modified nodal analysis over the RC netlist of the extraction, with the supply and input sources as fixed nodes. The injection models of *Strike method* are built in. The solver finds Q_sat, critical charge and pulse widths at one, two and four loads, and FO4 delay and slew, and ``efset prove`` and ``efset fo4`` compare its figures with ngspice on the same extracted netlist and testbench. Finding ids (F9, R13 and the like) refer to *Design review findings*.

Devices
-------

Each transistor is made of four parts, all measured in ngspice by ``efset tables`` on the corner's models.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Table
   * - Channel
     - BSIM4's drain current and terminal charges (gate, drain, source, body) on a three-axis grid of gate, drain and source voltage taken toward the body, one table per (model, W, L) with zero junction areas.
   * - Drain and source junctions
     - The whole junction current and charge of the terminal on one voltage axis, one table per junction geometry. A terminal with no area has the table of the junction along the gate edge.
   * - Overlap
     - The gate-drain and gate-source overlap capacitance of the device size, measured once from the gate current of a ramp, because BSIM4 in ngspice reports its terminal charges without it.

A pfet is evaluated in the nfet's sense, with its voltages and its currents and charges turned by the sign. The tables are interpolated by cubic Hermite pieces in each axis, with the slope at each knot taken from the parabola through three knots, so currents and their derivatives are continuous for Newton. In a transient step a device whose voltages moved less than 0.1 uV since its last lookup keeps the values found there.

Integration
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Value
     - ngspice
   * - First step after a breakpoint (backward Euler)
     - 0.01 ps
     -
   * - Truncation error factor (trtol)
     - 7
     - 7
   * - Largest step
     - 1 ps
     - 1 ps in the decks
   * - Newton limit per iteration and node
     - 0.4 V
     -
   * - Newton stop, absolute (vntol)
     - 1 uV
     - 1 uV
   * - Newton stop, relative
     - 1e-4
     - reltol 1e-3
   * - Newton stop, injection charge equation
     - 1e-5 of its scale
     -
   * - Halvings of a failed step
     - 10
     -
   * - Pivot below which the dense solve takes over
     - 1e-15 S
     -

Integration is trapezoidal on the node charges. After every breakpoint (each edge of a source and each corner of an injection waveform) the step is backward Euler with the first step length, and the step grows from there by the charge-based truncation error, at most to the largest step of the ngspice decks. A step never crosses a breakpoint. Newton uses the derivatives of the tables and limits each node's change per iteration. It stops when every node's update is at most vntol plus the relative factor times the node voltage, and the injection's charge equation changes by at most its own tolerance. The residual currents are not tested against abstol, because a converged update is already a node's residual current divided by its conductance. With ngspice's reltol in place of the relative factor, the solver's critical charges at four loads of the 32 node-states of nand3_1, inv_8 and a211oi_2 that the proof writes at that load came out the same to 0.1 aF (a probe script run at commit d98c3fe with the factor edited in a scratch copy, not committed). The widths were not compared in that probe.

The pieces of the rail gate and of the hold are kept fixed within a Newton solve until the converged values confirm them (F9). Where the solutions on either side of a corner each call for the other piece, the step is taken as converged once the two agree within the tolerances (F16).

When Newton fails, the step is halved and retried by backward Euler, because the trapezoidal rule rings on a node at rest after the step is cut (F12). ngspice too falls back to first order after a failed step (and cuts the step to an eighth). A run that still does not converge after the last halving fails with the time, the node and the residual.

The samples of a batch share their time steps. In the runs of the bisection and of the widths a sample is decided once its output has passed VDD/2 inside its window (bisection) or passed it and come back (widths), or once its injection is over and every node is back within 10 mV of its voltage where the run began (the snapshot just before the strike). The injection is over when the prompt has ended and the hold has shut or less than 0.1% of Qcoll is owed. A decided sample is frozen. It leaves the Newton solve, the step predictor and the truncation-error control, and its waveform keeps its last values. The run ends once every sample is decided. The last run at each upper end of the bisection, which gives the delivered charge, runs every sample to the end of the window. Against the runs that kept every sample in the solve (results/ before commit a2906e6), no critical charge moved by more than one bisection step (0.05 fC, mux2_1 a_218_47 with A0=0 A1=1 S=0 and four loads), the second definition moved by at most 0.083 fC (nand3_1 a_109_47 with A=1 B=1 C=0 and one load), no width of the solver moved, and no row of the proof changed its verdict.

The linear solve of each Newton iteration eliminates over the filled pattern of the Jacobian in a fixed minimum-degree order, compiled with numba together with the device evaluation and the assembly. It is faster than the pivoting dense solve on every testbench of the six cells (F10), so the dense solve is used only for the operating point and where a pivot of the elimination falls below its limit.

Batches
-------

The node-states of a cell are simulated as one batch. Each sample is one testbench copy with its own strike, and all samples share the time steps, the largest error of any sample setting the step. Copies with the same input state share their waveforms up to the strike, so one copy of each state is simulated up to 5 ps before its strike and the others start from that snapshot.

A batch that only asks whether the output flipped, or where it crossed VDD/2 and came back, ends at the first step at which every sample has settled. A sample settles once its output has passed VDD/2 inside the observation window (for a flip) or has passed it and come back (for a pulse width). The comparison is strict, as in the crossing measure, and the steps before the end are exactly those of the whole run. tests/qcrit/test_proof.py compares a settled run with the whole run and checks the rule with the samples in both orders and just past VDD/2.

Injection and Q_sat
-------------------

The solver carries the three injection models: the Messenger double exponential, the Black constant hold, and the proposed prompt with its rail gate and its sensed hold, the hold shut for good after the reverse limit. It finds Q_sat as the ngspice decks do, by bisection on the ungated prompt alone, with the load of the run, and ``efset models`` writes the pulse models with the solver's Q_sat at the FO4 load. The first Q_sat bracket is widened by a quarter at a time, because the ungated prompt past Q_sat forward-biases the struck junction. A bracket of twice Q_sat drives pieces of a211oi_2 Y (49 fC) and mux2_1 a_505_21 (12 fC) with one load past VDD + 1.2 V, the edge of the device tables (F19). tests/solver/test_solver.py runs the Q_sat search of both node-states with one load.

The solver reads every charge through one reader, in fC. The ngspice reference decks carry their charges as SPICE literals and do not use it, so a wrong unit in that reader shows as a proof failure (fault pc_for_fc).

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 26 34 14 26

   * - File
     - Written by
     - At commit
     - Committed in
   * - results/fo4.csv
     - ``efset --workers 1 fo4``
     - d9824de
     - da439ac, line endings in 6c68520
   * - results/proof.csv and results/CELL.pw.csv
     - ``efset prove`` (a step of ``make run``), in a working copy whose runner cache held the ngspice runs of the proof at 7db1da2
     - d29ceda
     - a2906e6

The solver's critical charges stand in results/CELL.qcrit.csv beside those of ngspice (*Strike method*, Results). The speed figures of ``efset benchmark`` are in results/benchmark.csv (Speed). Every figure on this page was found on the netlists with the repaired capacitance (*Strike method*, Extracted netlist).

FO4 proof
---------

``efset fo4`` measures delay and output slew of every arc of nand3_1, a211oi_2, mux2_1 and inv_8 with four kit copies on the output, in the solver and in ngspice on the same extracted netlist and testbench. It compares both with the kit's tt Liberty at the measured input slew and four times the pin capacitance, with thresholds and units read from the Liberty header. ngspice also measures each arc with a lumped capacitor of four kit pin capacitances in place of the copies, which is how the kit's table is read.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Figure
     - Compared with
     - Bound
   * - Solver delay and slew, every arc
     - ngspice, same testbench
     - 5% or 2 ps, whichever is larger
   * - Solver delay and slew, written arcs
     - Kit's tt Liberty
     - median 10%
   * - Every arc, written or left out
     - Kit's tt Liberty
     - median reported, not bounded

An arc whose delay or slew in the solver misses the kit by more than 10% is left out of what is written ([fo4] in cells.toml) and listed in signoff/pending with its errors.

Over the 36 arcs the solver is within 0.58% of ngspice on delay (nand3_1 C to Y falling with A=1 B=1, 0.63 ps) and within 1.56% on slew (mux2_1 A0 to X rising with A1=0 S=0, 0.99 ps). Against the kit, 31 arcs miss 10% on delay or slew in the solver and are left out, and five are written. ngspice with the copies misses 31 arcs as well, 29 of them the same. It misses nand3_1 B to Y rising (slew +10.64%) and inv_8 A to Y rising (delay -10.16%), which the solver meets, and it meets mux2_1 A1 to X rising with A0=1 S=1 and S to X rising with A0=1 A1=0, where the solver's slew misses by -10.55% and -10.96%. The medians of the error against the kit are below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Arcs, engine and load
     - Delay
     - Slew
   * - Five written arcs, solver with the copies
     - 7.82%
     - 4.26%
   * - All 36 arcs, solver with the copies
     - 8.04%
     - 13.08%
   * - All 36 arcs, ngspice with the copies
     - 7.83%
     - 12.48%
   * - All 36 arcs, ngspice with the lumped load
     - 6.95%
     - 13.02%

The solver took 63.0 s for the 36 arcs with its table load and ngspice 93.4 s on one worker with its model load, with the other cores of the machine running the proof.

Critical charge against load
----------------------------

The solver finds the critical charge of every node-state of the four combinational cells by bisection to the critical-charge resolution with one, two and four kit copies on the output, with Q_sat found again at each load. It takes the second definition and the collected charge at the upper end as the ngspice decks do. Where the output passes VDD/2 by a hair at the upper end, the last run at that charge can stay short of it, because the copies of a run share their time steps. The bisection run that flipped the copy then gives the figures at the flip (F17). The loads are the [proof] loads of cells.toml, and the models' load of four must be among them.

Of the 65 node-states of the four cells, the same ones flip with one, two and four loads (nand3_1 12, a211oi_2 17, mux2_1 20), except Y of inv_8 with A=1, which flips at 51.23 fC with one load and 78.14 fC with two, and not up to 100 fC with four. The proof finds the same in ngspice at each load. While the collecting junction was sensed, it did not flip with two loads either. The table gives, for each cell, the node-state with the least critical charge with one load, at each load.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 14 14 16

   * - Cell
     - Node and state
     - One load (fC)
     - Two loads (fC)
     - Four loads (fC)
     - ngspice, four loads (fC)
   * - nand3_1
     - Y, A=1 B=0 C=1
     - 5.26
     - 6.60
     - 9.27
     - 9.45
   * - a211oi_2
     - Y, A1=0 A2=0 B1=0 C1=0
     - 8.55
     - 11.35
     - 16.95
     - 16.99
   * - mux2_1
     - X, A0=1 A1=1 S=0
     - 3.58
     - 4.35
     - 5.85
     - 5.97
   * - inv_8
     - Y, A=0
     - 30.68
     - 41.90
     - 64.59
     - 65.09

With four loads the solver's critical charge is within 0.35 fC of ngspice on every node-state of nand3_1 (1.4%, a_193_47 with A=1 B=0 C=0), 0.19 fC on a211oi_2, 0.14 fC on mux2_1 and 0.49 fC on inv_8 Y (0.76%). The plot shows nand3_1. It was made from the committed results by ``efset report`` at commit d890e3a, as printed in its corner, which draws one for each cell in build/report/.

.. image:: load_nand3_1.png

Pulse width
-----------

Where the output returns, the pulse width is the time between its two VDD/2 crossings. It is found at 12 training charges per node-state and load, evenly spaced in log(Qcoll) from the critical charge to 100 fC, and at 6 test charges midway (in log) between the first and second, the third and fourth training charge, and so on. results/CELL.pw.csv holds the solver's widths at both sets of charges, named in its set column.

The widths are fitted by a monotone cubic (PCHIP, scipy) against log(Qcoll) through the training points where the output returned. Just above the critical charge the width grows as a power p of the charge above it. p is near 1/2 where the output turns back about a smooth extremum close to VDD/2 (mux2_1 a_76_199), and near 1 where the output is held past VDD/2 while the hold delivers the excess charge (a211oi_2 Y). The cubic is therefore fitted to the width raised to 1/p, a quantity close to linear in the charge there, and the prediction is raised to p again. p is taken from the second and third training widths, w2 / w1 = ((Q2 - Q0) / (Q1 - Q0))^p with Q0 the critical charge, and kept between 1/2 and 1. It is 1 where either of those widths is missing, which leaves the plain PCHIP of the width.

No fit takes a width at a test charge, but the form of the fit was chosen after the ngspice widths at the test charges of the sample had been seen, and after it had been compared with two other forms on the solver's own widths inside the first interval of every node-state of nand3_1, a211oi_2 and mux2_1 with one and four loads (F14).

tests/qcrit/test_proof.py checks the fit off the training points, in the last interval, at two points against the closed-form value for p = 1 and p = 1/2, the exponent against its closed form and just past both ends of its range, and the widths at the test charges of a root-shaped and of a linear width within 2%.

The plot shows the solver's widths of nand3_1 with four loads from results/nand3_1.pw.csv. It was made by ``efset report`` at commit d890e3a, as printed in its corner.

.. image:: width_nand3_1.png

Proof against ngspice
---------------------

``efset prove`` runs the solver and ngspice on the same extracted netlist at each load. At each load the played model carries the solver's Q_sat at that load (build/proof/models/foN), so both engines play the same model.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Figure
     - Compared with
     - Bound
   * - Critical charge
     - ngspice bisection on the same netlist and load
     - 5% or 0.3 fC, whichever is larger
   * - Pulse width at each test charge, from the solver's fit
     - the pulse model played back in ngspice at that charge
     - 5% or 2 ps, whichever is larger

Both are accuracy gates. A run that failed in either engine is a miss, and two missing figures agree only where both runs went to the end of the window without a flip. A node-state and load that is left out of what is written is named in [proof] left_out of cells.toml and stands in signoff/pending with its error. CI runs the proof on the sample of cells.toml (``efset prove --sample``), and ``make run`` proves every node-state into results/proof.csv. tests/qcrit/test_proof.py also holds the test of finding R13: on a211oi_2 with Y high it bisects the solver and ngspice and requires the solver's critical charge within 2 ps times the restoring current of the ngspice figure.

The proof of every node-state of the four cells at the three loads (``efset prove`` at commit 3fb50ae, the ngspice bisections read from the runner's cache of the qcrit step at commit 315a7df, with the collecting junction out of the hold's sensed sum) gave these results.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Result
   * - Figures in results/proof.csv
     - 1071, of which 195 critical charges and 876 widths at test charges
   * - Critical charge
     - Every one within its bound at every load. The solver and ngspice flip on the same node-states. The worst is nand3_1 a_193_47 (A=1 B=0 C=1) with one load, 6.75 against 6.95 fC, 0.58 of the bound.
   * - Widths without a solver figure
     - None. While the collecting junction was sensed, 90 were missing, because the solver did not converge on the widths of the four stack node-states of nand3_1 and of mux2_1 a_218_47 with A0=0 A1=1 S=0 (F20).
   * - Widths that miss
     - 9, all of mux2_1 a_76_199 and a_505_21 at the first test charge, with errors from -7.8% to +6.6%
   * - Node-states and loads left out
     - 9, every one with a width that misses its bound
   * - Widths written
     - 826, the worst of them 0.99 of the bound (mux2_1 a_76_199 with A0=1 A1=0 S=0 and one load, 52.98 against 50.47 ps at 8.77 fC)

Speed
-----

``efset benchmark`` times the map's own work on each cell in both engines, one core each, with the netlist, model and table loads and no ngspice cache: Q_sat, the critical charge of every node-state by bisection to 0.05 fC, and the pulse widths at the proof's 12 training and 6 test charges of each node-state that flips, all with four loads. The ngspice side runs the bisection decks of ``efset qcrit`` and the width decks of ``efset prove``, with pulse models written from ngspice's own Q_sat. results/benchmark.csv holds the figures below, written by ``efset benchmark --jobs 4`` at commit 22a273e with the collecting junction out of the hold's sensed sum (the "+changes" of its header is signoff/pending alone, copied into that working copy during the run). Each cell's solver work and then its ngspice work ran on one core of its own, while the other cores of the machine ran the whole proof twice, the sign-off's fault checks and, near its end, a CI run, with a load average of up to 19 on eight cores, so every figure is slower than on a quiet machine and the ratio is a score of that run only.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 20 24

   * - Cell
     - Node-states
     - Solver (s)
     - ngspice (s)
     - ngspice / solver
   * - nand3_1
     - 12
     - 77.54
     - 470.10
     - 6.06
   * - a211oi_2
     - 23
     - 482.02
     - 2975.37
     - 6.17
   * - mux2_1
     - 28
     - 532.88
     - 2502.51
     - 4.70
   * - inv_8
     - 2
     - 8.61
     - 152.34
     - 17.69
   * - map
     - 65
     - 1101.05
     - 6100.32
     - 5.54

The ratio over the map is 5.54, against the goal of 20 of the EFSET architecture (Solver). The run before, at commit 73a0fab on two busy cores while the junction was still sensed, gave 8.40 (solver 1060.45 s, ngspice 8904.07 s). Under the new rule the solver's work on nand3_1 fell from 178.22 s to 77.54 s, because the widths of its four stack node-states converge instead of failing after ten halvings of the step, and that on mux2_1 rose from 418.52 s to 532.88 s, because the widths of a_218_47 (A0=0 A1=1 S=0) are now found in full. The two runs shared the machine differently, so the ratios of the other cells are not compared. Of the five changes that the architecture gives for the speed, only the freeze of decided samples is built (Integration).
