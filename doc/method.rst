Strike method
=============

A particle strike is modelled as a current drawn from one piece of the struck net into the body rail of the struck diffusion (VNB for an n-diffusion, VPB for a p-diffusion). The current follows *Modelling the impact of radiation-induced transient effects on CMOS logic gates* (a Portuguese text, cited here by the English translation of its title), called the method document below. Its proposed model has a prompt, which saturates once the struck node reaches its rail, and a hold, whose amplitude follows the currents at the struck node until the collected charge Qcoll has been delivered. The models of Messenger and Black are run beside it for comparison. The critical charge of every struck node and state is found with the proposed model, and the model of each node-state is written as a SPICE subcircuit and as a drop-in cell that replaces one kit cell.

Every strike runs on the RC netlist of the extraction (see Extracted netlist below) at tt, 1.8 V and 25 C. The inputs are ideal sources, the rails and body ports are ideal, and the output drives four plain kit copies of the cell (the FO4 load) unless another load count is given. In each model the injected current flows through a zero-volt source whose current is integrated on a 1 fF counter node, so the delivered charge can be read in fC at any time.

Struck nodes and strike site
----------------------------

Every net that carries a diffusion and is neither a supply nor an input port is a struck node. It is struck in every state in which a diffusion on it is reverse-biased by more than VDD/2, and the strike pulls it toward the body rail of that diffusion. ``efset nodes`` writes the node tables of cells.toml under this rule from the kit netlist and ngspice operating points, with the devices that are off in each state. A combinational state is an input vector, and the strike comes 0.1 ns into the run.

The strike goes on the diffusion terminal of a device of the struck type that lands on the struck net, whether SPICE calls it the drain or the source. Where several such devices share the net, a device that is off in the state is struck where there is one, because the drain of the off transistor is the junction that a strike discharges against the restoring current. Among those the largest terminal area wins, and a tie goes to the device listed first in the RC netlist. On a_109_47 of nand3_1 (A=1 B=1 C=0) the drain of the C nfet and the source of the B nfet both have 0.08775 um2, and the C nfet, which is off, is struck.

A latch or flip-flop reaches its stored state through a real write on the testbench. The data input is set to the stored value, the clock pulses (or, for a transparent latch, opens and stays open), and the data input is then set back to the other value where the clock no longer passes it. Edges take 20 ps, and the strike comes 1 ns after the last edge. The states of a sequential cell are the stored value with each clock level.

Double exponential source
-------------------------

Each current is a behavioural source that scales a unit waveform of the standard SPICE EXP form:

.. math::

   i(t) = \begin{cases}
   0, & t < t_{d1} \\
   I_p \left(1 - e^{-(t - t_{d1})/\tau_r}\right), & t_{d1} \le t < t_{d2} \\
   I_p \left(1 - e^{-(t - t_{d1})/\tau_r}\right) - I_p \left(1 - e^{-(t - t_{d2})/\tau_f}\right), & t \ge t_{d2}
   \end{cases}

Its charge over all time has the closed form

.. math::

   Q = I_p \left(t_{d2} - t_{d1} - \tau_r + \tau_f\right)

and the amplitude of a source is its charge divided by the charge of the unit waveform. tests/strike/test_inject.py compares the charge integrated in ngspice with this closed form, and with the closed-form partial charge at points inside the pulse, for the prompt, the Messenger source and the Black hold, within 0.2%.

Eq. (1) of the method document (section 2) prints the branch for t > td2 as Ip(1 - exp(-(t - td2)/τf)), without the first term. Read as printed, the current drops to zero at td2 and rises again toward Ip. The SPICE form is implemented instead, and its current returns to zero after td2.

Injection models
----------------

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Model
     - Sources
     - Charge
   * - Proposed
     - A prompt and a live hold.
     - The prompt carries min(Qcoll, Q_sat) and the hold carries the rest.
   * - Messenger
     - One EXP source with td2 = td1, τr 2 ps and τf 20 ps.
     - Qcoll, in about the time of the proposed prompt.
   * - Black
     - The proposed prompt, and a hold of constant amplitude over the window of the proposed hold.
     - The hold amplitude is the mean amplitude Ip,h of the proposed hold, so both models deliver the same hold charge.

Black takes its hold charge and window from a playback of the proposed model at 25 fC, so the comparison isolates one difference, a constant hold against a hold driven by the node.

Proposed model
--------------

The pulse shape and the search limits are set in the [pulse] table of cells.toml.

.. list-table::
   :header-rows: 1
   :widths: 28 22 12 38

   * - Setting
     - Key
     - Value
     - Origin or use
   * - Prompt width, td2 - td1
     - prompt_width_ps
     - 20 ps
     - The project's choice. No source is claimed.
   * - Prompt rise τr
     - prompt_rise_ps
     - 2 ps
     - The project's choice. No source is claimed.
   * - Prompt fall τf and hold rise τr
     - edge_ps
     - 0.01 ps
     - Stands for zero, as section 2 of the method document asks.
   * - Hold fall τf,h
     - hold_fall_ps
     - 2 ps
     - Closes the hold window.
   * - Reverse limit
     - hold_reverse_ps
     - 50 ps
     - Time in all that the sensed sum may point away from collection, or stay below the hold floor while charge is owed, before the hold shuts for good.
   * - Hold floor
     - hold_floor_ua
     - 1 uA
     - A sensed sum below it counts toward the reverse limit while charge is owed (design review U3).
   * - Messenger rise and fall
     - messenger_rise_ps, messenger_fall_ps
     - 2 ps, 20 ps
     - The Messenger source.
   * - Rail margin
     - rail_margin_mv
     - 5 mV
     - Distance from the rail at which the rail counts as reached.
   * - Strike time
     - strike_ns
     - 0.1 ns
     - Strike on a combinational cell.
   * - Observation window
     - observe_ns
     - 2 ns
     - Time after the strike over which each strike is judged.
   * - Playback charge
     - playback_fc
     - 25 fC
     - Charge of the rail benches and of the playback that sets Black's hold.
   * - Q_sat resolution
     - qsat_resolution_fc
     - 0.01 fC
     - Width of the final Q_sat bracket.
   * - Critical-charge resolution
     - qcrit_resolution_fc
     - 0.05 fC
     - Width of the final critical-charge bracket.
   * - Largest charge
     - qmax_fc
     - 100 fC
     - Upper limit of the Q_sat and critical-charge searches.

The method document takes the prompt width from mixed-mode simulation or measurement, and neither exists for sky130 here. The hold opens at the end of the prompt.

Q_sat is the prompt charge at which the struck piece first comes within the rail margin of its rail. It is found by bisection to the Q_sat resolution on the ungated prompt alone, on the extracted netlist with its FO4 load, and the upper end is kept. The solver finds its own Q_sat the same way at each load it runs (*Own transient solver*, Injection and Q_sat). Where the rail is not reached at the largest charge, no Q_sat is stored and the prompt carries all of Qcoll. In the model the prompt is gated by the distance of the struck piece to its rail, linearly from full current at the rail margin to none at the rail, so a load lighter than the FO4 cannot drive the node past its rail with the prompt.

The hold follows the sum of the terminal currents on the struck net, sensed by zero-volt sources. The sum contains each device terminal on the net but those of the collecting junction, and on an output net the current into the fan-out load. The collecting junction is every device of the struck diffusion type with a drain or source on the net whose gate net holds it off in the state (each finger of an off transistor is its own device in the netlist), and the struck device alone where none is off. Its terminals carry zero-volt meters that the second definition's restoring sum reads, but they stay out of the hold's sum, so that the junction and overlap capacitance of those devices, with the wiring capacitance, anchor the held node: a node pushed past its rail is pulled back by that junction. An off device carries no restoring current, so leaving all of them out cannot starve the hold. With every terminal sensed, the struck device's included, only the wiring capacitance anchored the node, about 12 aF on the stack nodes of nand3_1 with 10.8 aF of it coupling to Y, and the hand-over from prompt to hold left a_109_47 (A=1 B=1 C=0) at -1.08 V at 25 fC (design review F21). ``efset list`` names the devices of each node-state's junction, and the pulse-model files and drop-in cells name them in a comment. The same rule serves the extracted and the plain netlist. The flows only in the collecting direction, toward the body rail of the struck diffusion, and is zero while the sum points the other way, because a reverse-biased junction collects carriers one way only. The hold current is this clipped sum, cut to the remaining charge (Qcoll less the charge delivered so far, the prompt's included) divided by τf,h, so the hold decays with that time constant once little charge remains and the delivered charge converges on Qcoll. Charge that the rail gate keeps from the prompt is therefore delivered by the hold. A window node only observes the hold and marks td2,h where the cut takes over. Ip,h is taken as the mean amplitude of the hold over its window, so Eq. (2), Q_hold = Ip,h (τf,h + (td2,h - td1,h)), and Eq. (3), Qcoll = Q_prompt + Q_hold, hold for the charge actually delivered. tests/strike/test_inject.py drives the hold from a fixed sensed current and checks that the prompt carries min(Qcoll, Q_sat) and that Qcoll is delivered within 0.5%.

Once a stored state has flipped, the restoring current of the struck node reverses, and a later edge can drive the node back so that the sum points the collecting way again. A timer in the model counts the time during which the sum points away from collection, or stays below the hold floor (1 uA), while more than a thousandth of Qcoll is still owed. The floor serves the stack nodes of the latch and flip-flop, where the struck device is the rail-side nfet of the clocked feedback inverter that holds the node at its rail after the flip: with that device out of the sum, the sensed sum settles near zero instead of reversing, and without the floor the hold stayed open with about 14 fC owed for the whole window (design review U3). tests/strike/test_junction.py strikes dlxtp_1 a_659_47 (D=0 GATE=0 stored 1) and dfxtp_1 a_592_47 (CLK=1 D=1 stored 0) and a_1017_47 (CLK=0 D=0 stored 1) at 25 fC in both engines: the stored state flips, the hold shuts within 0.5 ns of the strike, and the two engines leave the same charge undelivered within 1%. The shut times agree within 10 ps on two of the three; on a_592_47 the solver shuts 20 ps before ngspice (1.965 against 1.985 ns), a listed miss, because the sensed sum crosses the floor slowly there. tests/strike/test_inject.py holds a sensed 0.9 uA under floors of 1 uA and 0.8 uA, and the hold shuts in the first case only. A floor that closed a hold still following a restoring current would show as undelivered charge on a strike that flips nothing, which the delivered-charge rows bound. Once it reaches the reverse limit, the hold stays shut to the end of the observation window. Such a strike has flipped a stored state, and the charge left undelivered is reported beside it. Without the timer a hold that had stopped at a flip would open again when the latch is written back and pin the node at its rail, an upset that no particle caused. tests/strike/test_inject.py reverses the sensed current for 40 ps and for 60 ps (the hold resumes in the first case and stays shut in the second), and tests/strike/test_dropin.py writes dlxtp_1 back 0.5 ns after a strike on a_560_47 that flipped it and finds no charge delivered after the rewrite.

Written pulse model
-------------------

``efset models`` writes the proposed model of each node and state to build/models/CELL/NODE_STATE.spice as subcircuit efset_CELL_NODE_STATE (for example efset_nand3_1_a_109_47_A1B1C0). Its Q_sat is found by the solver with the FO4 load and written as a literal, and the file header names the Q_sat of the ngspice bisection beside it. The Messenger and Black models of the same node are written beside it as efset_CELL_NODE_STATE_messenger and efset_CELL_NODE_STATE_black with the same ports and parameters. A node-state named in the [models] table of cells.toml is left out of what is written and stands in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Name
     - Kind
     - Meaning
   * - piece
     - port
     - Struck piece of the extracted net.
   * - body
     - port
     - Body rail of the struck diffusion.
   * - isense
     - port
     - Sensed current sum, 1 V per mA.
   * - qcoll
     - parameter
     - Collected charge in fC (default 25).
   * - tstrike
     - parameter
     - Strike time in s (default 1e-10).

The bare model needs the sense sources of the struck net and some unsensed capacitance around it, which a user cannot be expected to add. Each node-state and model therefore also gets a drop-in cell, efset_CELL_NODE_STATE_cell (and _messenger_cell, _black_cell), in the same file. It has the kit cell's ports in the kit's order and the parameters qcoll and tstrike. It holds the extracted netlist with the sense sources of the struck net, the pulse model on the struck piece, and a zero-volt source on the output port that senses the current into whatever the user connects. A user changes one instance line of a kit netlist and adds the file:

.. code-block:: spice

   .include build/models/nand3_1/Y_A0B1C1.spice
   * x1 a b c 0 0 vdd vdd y sky130_fd_sc_hd__nand3_1
   x1 a b c 0 0 vdd vdd y efset_nand3_1_Y_A0B1C1_cell qcoll=25 tstrike=100p

tests/strike/test_dropin.py does this in a deck written from the kit netlist of nand3_1 with four kit loads, and finds 25 fC delivered within 0.5% with every struck piece inside the rails.

Rail benches
------------

The rail benches of ``signoff run`` play the drop-in cells back in ngspice at the playback charge with the FO4 load, and again with one load for the proposed model alone (rows rail_CELL_fo1). They check first that the netlist that signoff names is the one the drop-in cells were written from. They print the lowest and highest voltage on any piece of a struck net per node class, and the worst difference between the delivered charge and Qcoll. For the latch and the flip-flop a strike that leaves the stored state flipped at the end of the window is counted apart, with its undelivered charge printed as undelivered_fc. Each storage node-state that flips is also played back at the lower end of its critical-charge bracket, and charge_error_pct is the worst over those strikes and the strikes at the playback charge that leave the stored state alone. The Messenger and Black figures (messenger_output_low_v, black_internal_low_v and the like) are stretch rows in signoff/efset_hd.toml.

With the collecting junction out of the sensed sum, every one of the 64 rail rows is met (``signoff run signoff/efset_hd.toml --only spec`` at commit 22a273e, on the critical charges written at 315a7df). While the junction was sensed, 16 of them missed on internal nodes of five cells, down to -1.161 V and up to 2.056 V (``signoff run`` at commit da439ac; design review F21). The worst figures of the run, with the FO4 load and with one load:

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Cell
     - Row
     - FO4 load
     - One load
   * - nand3_1
     - internal low
     - -0.020 V
     - -0.022 V
   * - a211oi_2
     - internal low
     - -0.032 V
     - -0.030 V
   * - a211oi_2
     - internal high
     - 1.799 V
     - 1.799 V
   * - mux2_1
     - internal low
     - -0.026 V
     - -0.026 V
   * - mux2_1
     - internal high
     - 1.802 V
     - 1.801 V
   * - dlxtp_1
     - internal low
     - -0.026 V
     - -0.026 V
   * - dfxtp_1
     - internal low
     - -0.033 V
     - -0.033 V
   * - dfxtp_1
     - internal high
     - 1.801 V
     - 1.801 V
   * - every cell
     - delivered charge against Qcoll
     - at most 0.079%
     - at most 0.079%

mux2_1 a_218_47 with A0=0 A1=1 S=0 is among the written models again: the solver's playback of it at 25 fC, from which Black's hold is taken, converges under the rule (it stopped at 157 ps while the junction was sensed, F20). The Messenger and Black rows are stretch rows; Messenger still leaves the rails on internal nodes (nand3_1 -0.967 V, mux2_1 -1.093 V and 3.153 V, a211oi_2 2.680 V) and Black on some (mux2_1 -0.171 V, nand3_1 -0.096 V, a211oi_2 -0.051 V); the list of such nodes per model belongs to the report of build step 6 (efset:report in signoff/pending).

Critical charge
---------------

The critical charge of a node and state is the least Qcoll at which the proposed model moves the output port past VDD/2 within the observation window. It is found by bisection until the bracket is as wide as the critical-charge resolution, and the upper end is reported. The first bracket is set from the extracted capacitance of the struck net times VDD/2, checked at both ends, and widened by doubling up to the largest charge. A node that does not flip there is reported without a number. In ngspice the node-states of a combinational cell are bisected together as independent testbench copies, four to a deck. Those of the latch and the flip-flop are bisected one to a deck, because the copies of a deck share its time steps and a sequential cell's run time grows much faster than the number of copies. The ngspice figures are found with the FO4 load, and the solver's with one, two and four loads (*Own transient solver*, Critical charge against load).

At the reported charge a second definition is taken. The drain and source currents of every device on the struck net, the collecting junction's included (read by its meters) and the load pins left out, are integrated from the strike to the instant the output crosses VDD/2. This restoring charge belongs to the node and not to the device that the strike rule picked. The injected current is integrated over the same window and reported as the collected charge. Where the hold drives the flip, the three figures agree closely (19.32 fC restoring and 19.33 fC collected against 19.35 fC by bisection on a_109_47 of nand3_1 with A=1 B=1 C=0, ngspice with four loads). Where the prompt flips the output, the restoring charge is smaller by the charge that moved the node's capacitance (3.14 fC against 9.35 fC on Y of nand3_1 with A=0 B=1 C=1).

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 22 38 14 26

   * - File
     - Written by
     - At commit
     - Committed in
   * - results/CELL.qcrit.csv of the six cells
     - ``efset qcrit nand3_1 inv_8 a211oi_2 mux2_1 dlxtp_1 dfxtp_1`` (a step of ``make run``), with the collecting junction out of the hold's sensed sum; every ngspice run was made afresh at commit 315a7df, and the run at 047f290, which added the key column, read them from that run's cache and wrote the same figures
     - 047f290
     - 2b509c7
   * - results/proof.csv and results/CELL.pw.csv
     - ``efset prove`` (a step of ``make run``), the ngspice bisections read from the runner's cache of the qcrit step; the run at 3fb50ae gave the same rows, with the older word for the test charges
     - 047f290
     - 2b509c7
   * - results/kit_median.csv
     - ``efset --workers 2 kitmedian``
     - 8c96120
     - 85d298a, line endings in 6c68520

Commit 6c68520 removed the carriage returns of results/kit_median.csv and changed no other byte.

The critical charges of the six cells are in results/CELL.qcrit.csv, with Q_sat, both definitions and the collected charge of every node-state in ngspice and in the solver. The table gives the least critical charge in ngspice of each listed node and struck diffusion over its states.

.. list-table::
   :header-rows: 1
   :widths: 12 22 24 10 12 20

   * - Cell
     - Node
     - State
     - Diffusion
     - Q_sat (fC)
     - Critical charge (fC)
   * - nand3_1
     - Y
     - A=0 B=1 C=1
     - n
     - 17.18
     - 9.35
   * - nand3_1
     - Y
     - A=1 B=1 C=1
     - p
     - 16.46
     - 10.52
   * - nand3_1
     - a_193_47
     - A=1 B=0 C=1
     - n
     - 5.01
     - 12.98
   * - nand3_1
     - a_109_47
     - A=1 B=1 C=0
     - n
     - 3.58
     - 19.35
   * - inv_8
     - Y
     - A=0
     - n
     - 78.94
     - 65.09
   * - inv_8
     - Y
     - A=1
     - p
     - 71.21
     - no flip up to 100 fC
   * - a211oi_2
     - Y
     - A1=0 A2=0 B1=0 C1=0
     - n
     - 27.85
     - 16.99
   * - a211oi_2
     - a_485_47
     - A1=1 A2=0 B1=0 C1=0
     - n
     - 7.94
     - 21.59
   * - a211oi_2
     - a_37_297, a_292_297
     - every struck state
     - p
     - 
     - no flip up to 100 fC
   * - mux2_1
     - X
     - A0=0 A1=1 S=1
     - n
     - 10.08
     - 5.97
   * - mux2_1
     - a_76_199
     - A0=0 A1=1 S=0
     - n
     - 7.94
     - 7.98
   * - mux2_1
     - a_218_47
     - A0=0 A1=1 S=0
     - n
     - 3.10
     - 8.40
   * - mux2_1
     - a_439_47
     - A0=1 A1=0 S=1
     - n
     - 3.10
     - 8.43
   * - mux2_1
     - a_505_21
     - A0=1 A1=0 S=0
     - n
     - 4.78
     - 17.79
   * - mux2_1
     - a_218_374, a_535_374
     - every struck state
     - p
     - 
     - no flip up to 100 fC
   * - dlxtp_1
     - a_560_47 (storage)
     - D=0 GATE=0 stored=1
     - n
     - 6.96
     - 6.83
   * - dlxtp_1
     - Q
     - D=0 GATE=0 stored=1
     - n
     - 11.54
     - 6.56
   * - dlxtp_1
     - a_659_47
     - D=0 GATE=0 stored=1
     - n
     - 2.83
     - 7.15
   * - dlxtp_1
     - a_713_21 (storage)
     - D=0 GATE=1 stored=0
     - n
     - 9.79
     - 17.08
   * - dlxtp_1
     - a_27_47 (clock)
     - D=0 GATE=0 stored=1
     - n
     - 7.85
     - 17.89
   * - dfxtp_1
     - Q
     - CLK=0 D=0 stored=1
     - n
     - 10.59
     - 6.05
   * - dfxtp_1
     - a_891_413 (slave storage)
     - CLK=0 D=0 stored=1
     - n
     - 7.15
     - 7.03
   * - dfxtp_1
     - a_1017_47
     - CLK=0 D=0 stored=1
     - n
     - 2.88
     - 7.35
   * - dfxtp_1
     - a_466_413 (master storage)
     - CLK=1 D=1 stored=0
     - n
     - 6.88
     - 7.50
   * - dfxtp_1
     - a_1059_315 (slave storage)
     - CLK=1 D=1 stored=0
     - n
     - 10.24
     - 15.55
   * - dfxtp_1
     - a_27_47 (clock)
     - CLK=0 D=0 stored=1
     - n
     - 10.27
     - 29.75

A strike on Y of nand3_1 flips the output within the prompt (the output crosses VDD/2 about 20 ps after the strike), so the hold plays no part in those thresholds. On the stack nodes the prompt saturates at a few fC and the hold carries the charge that flips Y, which is where the live hold matters.

Strike waveforms
~~~~~~~~~~~~~~~~

The figure below shows the three models on a_109_47 of nand3_1 at 25 fC, with the drop-in cells, on the netlist before the capacitance repair. It was made by ``efset plot nand3_1 a_109_47_A1B1C0 --out doc/strike_nand3_1_a_109_47.png`` at commit bbf1c54, as printed in its corner. The Messenger source drives the struck piece to -0.97 V. The proposed model holds it within 10 mV of 0 V from the end of the prompt to about 150 ps after the strike. Black's constant hold stays close to the live one here (lowest -0.027 V), because the restoring current of the B nfet changes little while a_193_47 discharges.

.. image:: strike_nand3_1_a_109_47.png

The rail playback of ``efset rail nand3_1`` at commit 600df0f, also on the netlist before the capacitance repair, gives the figures below at 25 fC. On the output node Y the Messenger source does not leave the rails, because its peak current (0.97 mA, as in the figure above) meets the restoring pfets and the FO4 input capacitance, and Y falls no lower than 0.22 V (A=0 B=1 C=1, one pfet on). The lowest voltage on the internal nodes of nand3_1 is -0.97 V for Messenger and -0.068 V for Black.

Extracted netlist
-----------------

Every strike and delay run uses the RC netlist that ``efset extract`` writes from Magic's extraction of the kit layout (the README, section Extraction). Its capacitors come from the C-only extraction of the same .ext file, because Magic's ``extresist`` counts the coupling of a port net twice and drops the substrate part of an internal net. The table gives the total capacitance over every capacitor that touches a piece of the net, in the netlist of ``extresist`` (``efset extract`` at commit d05b692) and in the repaired one (``efset extract`` at commit 83bbd88).

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Cell
     - Net
     - ``extresist`` (fF)
     - Repaired (fF)
   * - nand3_1
     - Y
     - 1.758
     - 0.931
   * - nand3_1
     - A
     - 0.587
     - 0.348
   * - inv_8
     - Y
     - 4.565
     - 2.346
   * - mux2_1
     - a_505_21
     - 0.624
     - 0.837
   * - dfxtp_1
     - a_27_47
     - 2.611
     - 2.954

Figures moved by the collecting junction
----------------------------------------

``efset moves --base 518bcf2`` at commit 22a273e compares the Q_sat and critical charges of results/CELL.qcrit.csv written at commit 315a7df, with the collecting junction out of the hold's sensed sum and the hold floor in place, with those of commit 518bcf2, where every terminal was sensed. A figure counts as moved where it changed by more than 5% or 0.3 fC, whichever is larger, or was found on one side only. Of 648 figures, 21 moved, all of them critical charges; no Q_sat moved, since the Q_sat search drives the prompt alone. The largest moves are on the stack nodes of nand3_1, which had been driven below ground and pulled Y down through the on nfets (design review U1): a_193_47 with A=1 B=0 C=0 rose from 16.85 fC to 24.62 fC in ngspice (16.65 fC to 24.27 fC in the solver with four loads), and a_109_47 with A=1 B=1 C=0 from 14.55 fC to 19.35 fC. The clock net a_27_47 of dfxtp_1 fell from 54.88 fC to 47.36 fC with CLK=1 D=0 stored=1. Three node-states now flip where they did not up to 100 fC: inv_8 Y with A=1 in the solver with two loads (78.14 fC; ngspice with four loads still finds no flip), a_27_47 of dlxtp_1 with D=1 GATE=0 stored=0 (50.03 fC) and a_27_47 of dfxtp_1 with CLK=0 D=1 stored=0 (99.91 fC).

.. list-table::
   :header-rows: 1

   * - Cell
     - Node-state
     - Engine, loads
     - Q_sat before (fC)
     - Q_sat after (fC)
     - Critical charge before (fC)
     - Critical charge after (fC)
     - Moved
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - ngspice, 4
     - 3.58
     - 3.58
     - 14.55
     - 19.35
     - critical charge
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - solver, 1
     - 3.57
     - 3.57
     - 8.70
     - 10.45
     - critical charge
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - solver, 2
     - 3.57
     - 3.57
     - 10.65
     - 13.40
     - critical charge
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - solver, 4
     - 3.58
     - 3.58
     - 14.55
     - 19.25
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - ngspice, 4
     - 5.03
     - 5.03
     - 16.85
     - 24.62
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - solver, 1
     - 4.95
     - 4.95
     - 9.90
     - 12.55
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - solver, 2
     - 4.99
     - 4.99
     - 12.15
     - 16.45
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - solver, 4
     - 5.04
     - 5.04
     - 16.65
     - 24.27
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=1
     - ngspice, 4
     - 5.01
     - 5.01
     - 12.05
     - 12.97
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=1
     - solver, 4
     - 5.01
     - 5.01
     - 11.88
     - 12.80
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=1 C=0
     - ngspice, 4
     - 6.13
     - 6.13
     - 13.65
     - 14.75
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=1 C=0
     - solver, 4
     - 6.14
     - 6.14
     - 13.65
     - 14.68
     - critical charge
   * - inv_8
     - Y_A=1
     - solver, 2
     - 61.04
     - 61.04
     - none
     - 78.14
     - critical charge
   * - dlxtp_1
     - a_27_47_D=0 GATE=0 stored=1
     - ngspice, 4
     - 7.85
     - 7.85
     - 19.60
     - 17.89
     - critical charge
   * - dlxtp_1
     - a_27_47_D=1 GATE=0 stored=0
     - ngspice, 4
     - 8.11
     - 8.11
     - none
     - 50.03
     - critical charge
   * - dlxtp_1
     - a_560_47_D=0 GATE=1 stored=0
     - ngspice, 4
     - 7.60
     - 7.60
     - 16.06
     - 14.61
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=0 D=0 stored=1
     - ngspice, 4
     - 10.27
     - 10.27
     - 29.75
     - 26.80
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=0 D=1 stored=0
     - ngspice, 4
     - 10.74
     - 10.74
     - none
     - 99.91
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=1 D=0 stored=1
     - ngspice, 4
     - 11.59
     - 11.59
     - 54.88
     - 47.36
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=1 D=1 stored=0
     - ngspice, 4
     - 11.80
     - 11.80
     - 38.68
     - 32.61
     - critical charge
   * - dfxtp_1
     - a_891_413_CLK=1 D=1 stored=0
     - ngspice, 4
     - 8.08
     - 8.08
     - 18.80
     - 17.18
     - critical charge

21 figures of 21 node-states, engines and loads moved by more than 5% or 0.3 fC against 518bcf2, 627 moved less

Figures moved by the repair
---------------------------

``efset moves --base 69e51fd`` at commit 662b9ee compares the Q_sat and critical charges of results/CELL.qcrit.csv on the repaired netlists with those of commit 69e51fd, on the netlists before the repair. A figure counts as moved where it changed by more than 5% or 0.3 fC, whichever is larger, or was found on one side only. Of 648 figures (Q_sat and critical charge of every node-state, in ngspice with four loads and in the solver with one, two and four loads), 140 moved, in the 104 rows below, and 508 moved less. The output nodes moved with the capacitance they lost (nand3_1 Y from 10.08 fC to 9.35 fC with A=0 B=1 C=1), and the largest moves are on internal nets whose capacitance changed from substrate to coupling. a_193_47 of nand3_1 with A=1 B=0 C=0 fell from 27.13 fC to 16.85 fC, and the clock net a_27_47 of dfxtp_1 rose by up to 25.40 fC (CLK=1 D=0 stored=1) and no longer flips up to 100 fC with CLK=0 D=1 stored=0, where it flipped at 22.76 fC.

.. list-table::
   :header-rows: 1

   * - Cell
     - Node-state
     - Engine, loads
     - Q_sat before (fC)
     - Q_sat after (fC)
     - Critical charge before (fC)
     - Critical charge after (fC)
     - Moved
   * - nand3_1
     - Y_A=0 B=0 C=0
     - ngspice, 4
     - 21.94
     - 20.79
     - 13.20
     - 12.49
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=0 C=0
     - solver, 1
     - 14.37
     - 13.11
     - 9.14
     - 8.48
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=0 C=0
     - solver, 2
     - 16.94
     - 15.72
     - 10.43
     - 9.77
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=0 C=0
     - solver, 4
     - 21.82
     - 20.68
     - 13.10
     - 12.38
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=0 C=1
     - ngspice, 4
     - 20.20
     - 19.01
     - 11.67
     - 10.92
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=0 C=1
     - solver, 1
     - 12.49
     - 11.20
     - 7.56
     - 6.86
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=0 C=1
     - solver, 2
     - 15.10
     - 13.84
     - 8.85
     - 8.17
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=0 C=1
     - solver, 4
     - 20.07
     - 18.89
     - 11.52
     - 10.81
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=0
     - ngspice, 4
     - 20.20
     - 19.01
     - 11.67
     - 10.92
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=0
     - solver, 1
     - 12.61
     - 11.32
     - 7.66
     - 6.96
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=0
     - solver, 2
     - 15.22
     - 13.97
     - 9.00
     - 8.30
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=0
     - solver, 4
     - 20.19
     - 19.01
     - 11.67
     - 10.94
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=1
     - ngspice, 4
     - 18.40
     - 17.18
     - 10.08
     - 9.35
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=1
     - solver, 1
     - 10.70
     - 9.37
     - 6.08
     - 5.34
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=1
     - solver, 2
     - 13.35
     - 12.06
     - 7.41
     - 6.68
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=0 B=1 C=1
     - solver, 4
     - 18.39
     - 17.17
     - 10.08
     - 9.35
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=0
     - ngspice, 4
     - 21.91
     - 20.70
     - 11.72
     - 11.00
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=0
     - solver, 1
     - 14.19
     - 12.90
     - 7.56
     - 6.86
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=0
     - solver, 2
     - 16.81
     - 15.54
     - 8.90
     - 8.19
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=0
     - solver, 4
     - 21.82
     - 20.61
     - 11.57
     - 10.84
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=1
     - ngspice, 4
     - 20.12
     - 18.87
     - 10.18
     - 9.45
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=1
     - solver, 1
     - 12.23
     - 10.90
     - 5.98
     - 5.26
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=1
     - solver, 2
     - 14.91
     - 13.60
     - 7.32
     - 6.60
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=0 C=1
     - solver, 4
     - 20.01
     - 18.76
     - 9.99
     - 9.27
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=0
     - ngspice, 4
     - 20.31
     - 19.08
     - 10.18
     - 9.43
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=0
     - solver, 1
     - 12.48
     - 11.17
     - 6.13
     - 5.39
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=0
     - solver, 2
     - 15.16
     - 13.86
     - 7.46
     - 6.73
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=0
     - solver, 4
     - 20.29
     - 19.05
     - 10.13
     - 9.40
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=1
     - ngspice, 4
     - 17.60
     - 16.46
     - 11.27
     - 10.52
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=1
     - solver, 1
     - 10.86
     - 9.56
     - 6.72
     - 5.97
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=1
     - solver, 2
     - 13.22
     - 11.97
     - 8.26
     - 7.49
     - Q_sat, critical charge
   * - nand3_1
     - Y_A=1 B=1 C=1
     - solver, 4
     - 17.60
     - 16.46
     - 11.27
     - 10.47
     - Q_sat, critical charge
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - ngspice, 4
     - 3.58
     - 3.58
     - 21.15
     - 14.55
     - critical charge
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - solver, 1
     - 3.58
     - 3.57
     - 12.07
     - 8.72
     - critical charge
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - solver, 2
     - 3.58
     - 3.57
     - 15.07
     - 10.65
     - critical charge
   * - nand3_1
     - a_109_47_A=1 B=1 C=0
     - solver, 4
     - 3.59
     - 3.58
     - 21.15
     - 14.55
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - ngspice, 4
     - 5.05
     - 5.03
     - 27.12
     - 16.85
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - solver, 1
     - 4.98
     - 4.95
     - 14.65
     - 9.90
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - solver, 2
     - 5.01
     - 4.99
     - 18.70
     - 12.15
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=0
     - solver, 4
     - 5.05
     - 5.04
     - 26.93
     - 16.65
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=1
     - ngspice, 4
     - 5.03
     - 5.01
     - 14.07
     - 12.05
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=1
     - solver, 1
     - 4.92
     - 4.87
     - 7.80
     - 6.65
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=1
     - solver, 2
     - 4.98
     - 4.94
     - 9.80
     - 8.40
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=0 C=1
     - solver, 4
     - 5.03
     - 5.01
     - 13.85
     - 11.88
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=1 C=0
     - ngspice, 4
     - 6.14
     - 6.13
     - 15.55
     - 13.65
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=1 C=0
     - solver, 1
     - 6.10
     - 6.06
     - 9.45
     - 8.30
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=1 C=0
     - solver, 2
     - 6.13
     - 6.10
     - 11.45
     - 10.10
     - critical charge
   * - nand3_1
     - a_193_47_A=1 B=1 C=0
     - solver, 4
     - 6.16
     - 6.14
     - 15.55
     - 13.65
     - critical charge
   * - a211oi_2
     - Y_A1=0 A2=0 B1=0 C1=0
     - solver, 1
     - 15.52
     - 14.53
     - 9.12
     - 8.55
     - Q_sat, critical charge
   * - a211oi_2
     - Y_A1=0 A2=1 B1=0 C1=0
     - solver, 1
     - 15.52
     - 14.53
     - 9.12
     - 8.55
     - Q_sat, critical charge
   * - a211oi_2
     - Y_A1=1 A2=0 B1=0 C1=0
     - solver, 1
     - 17.03
     - 16.04
     - 9.20
     - 8.64
     - Q_sat, critical charge
   * - a211oi_2
     - a_485_47_A1=1 A2=0 B1=0 C1=0
     - solver, 1
     - 7.82
     - 7.76
     - 12.20
     - 11.31
     - critical charge
   * - a211oi_2
     - a_485_47_A1=1 A2=0 B1=0 C1=0
     - solver, 2
     - 7.89
     - 7.85
     - 15.60
     - 14.64
     - critical charge
   * - mux2_1
     - X_A0=0 A1=1 S=1
     - solver, 1
     - 6.23
     - 5.90
     - 3.77
     - 3.63
     - Q_sat
   * - mux2_1
     - X_A0=1 A1=0 S=0
     - solver, 1
     - 6.23
     - 5.90
     - 3.77
     - 3.63
     - Q_sat
   * - mux2_1
     - X_A0=1 A1=1 S=0
     - solver, 1
     - 6.22
     - 5.88
     - 3.77
     - 3.58
     - Q_sat
   * - mux2_1
     - X_A0=1 A1=1 S=1
     - solver, 1
     - 6.22
     - 5.88
     - 3.77
     - 3.58
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=0 S=0
     - ngspice, 4
     - 4.46
     - 4.81
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=0 S=0
     - solver, 1
     - 4.48
     - 4.84
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=0 S=0
     - solver, 2
     - 4.48
     - 4.84
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=0 S=0
     - solver, 4
     - 4.48
     - 4.84
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=1 S=0
     - ngspice, 4
     - 4.42
     - 4.77
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=1 S=0
     - solver, 1
     - 4.43
     - 4.79
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=1 S=0
     - solver, 2
     - 4.43
     - 4.79
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=0 A1=1 S=0
     - solver, 4
     - 4.43
     - 4.79
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=0 S=0
     - ngspice, 4
     - 4.43
     - 4.78
     - 17.40
     - 17.84
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=0 S=0
     - solver, 1
     - 4.46
     - 4.81
     - 16.03
     - 16.43
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=0 S=0
     - solver, 2
     - 4.46
     - 4.81
     - 16.52
     - 16.95
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=0 S=0
     - solver, 4
     - 4.46
     - 4.81
     - 17.33
     - 17.79
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=1 S=0
     - ngspice, 4
     - 4.45
     - 4.80
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=1 S=0
     - solver, 1
     - 4.46
     - 4.81
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=1 S=0
     - solver, 2
     - 4.46
     - 4.81
     - none
     - none
     - Q_sat
   * - mux2_1
     - a_505_21_A0=1 A1=1 S=0
     - solver, 4
     - 4.46
     - 4.81
     - none
     - none
     - Q_sat
   * - inv_8
     - Y_A=0
     - solver, 1
     - 46.94
     - 44.52
     - 32.55
     - 30.68
     - Q_sat, critical charge
   * - dlxtp_1
     - a_193_47_D=0 GATE=0 stored=1
     - ngspice, 4
     - 7.52
     - 7.80
     - 17.02
     - 20.78
     - critical charge
   * - dlxtp_1
     - a_27_47_D=0 GATE=0 stored=1
     - ngspice, 4
     - 7.68
     - 7.85
     - 13.24
     - 19.60
     - critical charge
   * - dlxtp_1
     - a_27_47_D=1 GATE=0 stored=0
     - ngspice, 4
     - 7.92
     - 8.11
     - 22.39
     - none
     - critical charge
   * - dlxtp_1
     - a_299_47_D=0 GATE=1 stored=0
     - ngspice, 4
     - 5.65
     - 5.78
     - 22.99
     - 24.43
     - critical charge
   * - dlxtp_1
     - a_299_47_D=1 GATE=1 stored=1
     - ngspice, 4
     - 7.15
     - 7.29
     - 19.46
     - 20.70
     - critical charge
   * - dlxtp_1
     - a_560_47_D=0 GATE=0 stored=1
     - ngspice, 4
     - 6.88
     - 6.96
     - 6.49
     - 6.83
     - critical charge
   * - dlxtp_1
     - a_560_47_D=0 GATE=1 stored=0
     - ngspice, 4
     - 7.46
     - 7.60
     - 11.95
     - 16.06
     - critical charge
   * - dlxtp_1
     - a_560_47_D=1 GATE=0 stored=0
     - ngspice, 4
     - 7.54
     - 7.64
     - 8.53
     - 9.28
     - critical charge
   * - dlxtp_1
     - a_560_47_D=1 GATE=1 stored=1
     - ngspice, 4
     - 6.99
     - 7.03
     - 7.75
     - 8.61
     - critical charge
   * - dlxtp_1
     - a_713_21_D=0 GATE=0 stored=1
     - ngspice, 4
     - 12.01
     - 12.46
     - 16.91
     - 18.65
     - critical charge
   * - dlxtp_1
     - a_713_21_D=0 GATE=1 stored=0
     - ngspice, 4
     - 9.47
     - 9.79
     - 16.37
     - 17.47
     - critical charge
   * - dlxtp_1
     - a_713_21_D=1 GATE=0 stored=0
     - ngspice, 4
     - 9.51
     - 9.78
     - 17.17
     - 18.71
     - critical charge
   * - dlxtp_1
     - a_713_21_D=1 GATE=1 stored=1
     - ngspice, 4
     - 11.88
     - 12.35
     - 17.97
     - 19.25
     - critical charge
   * - dfxtp_1
     - a_1059_315_CLK=0 D=0 stored=1
     - ngspice, 4
     - 12.74
     - 13.24
     - 16.36
     - 17.63
     - critical charge
   * - dfxtp_1
     - a_1059_315_CLK=0 D=1 stored=0
     - ngspice, 4
     - 9.99
     - 10.26
     - 15.90
     - 17.01
     - critical charge
   * - dfxtp_1
     - a_1059_315_CLK=1 D=0 stored=1
     - ngspice, 4
     - 12.59
     - 13.12
     - 16.73
     - 17.73
     - critical charge
   * - dfxtp_1
     - a_1059_315_CLK=1 D=1 stored=0
     - ngspice, 4
     - 9.93
     - 10.24
     - 14.97
     - 15.76
     - critical charge
   * - dfxtp_1
     - a_193_47_CLK=0 D=0 stored=1
     - ngspice, 4
     - 9.90
     - 10.20
     - 17.96
     - 22.30
     - critical charge
   * - dfxtp_1
     - a_193_47_CLK=1 D=0 stored=1
     - ngspice, 4
     - 8.47
     - 8.56
     - 24.20
     - 29.28
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=0 D=0 stored=1
     - ngspice, 4
     - 10.32
     - 10.27
     - 17.07
     - 29.75
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=0 D=1 stored=0
     - ngspice, 4
     - 10.80
     - 10.74
     - 22.76
     - none
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=1 D=0 stored=1
     - ngspice, 4
     - 11.62
     - 11.59
     - 29.48
     - 54.88
     - critical charge
   * - dfxtp_1
     - a_27_47_CLK=1 D=1 stored=0
     - ngspice, 4
     - 11.79
     - 11.80
     - 20.63
     - 38.68
     - critical charge
   * - dfxtp_1
     - a_466_413_CLK=1 D=0 stored=1
     - ngspice, 4
     - 7.35
     - 7.45
     - 7.91
     - 8.45
     - critical charge
   * - dfxtp_1
     - a_634_159_CLK=1 D=0 stored=1
     - ngspice, 4
     - 8.38
     - 8.36
     - 18.74
     - 20.67
     - critical charge
   * - dfxtp_1
     - a_634_159_CLK=1 D=1 stored=0
     - ngspice, 4
     - 11.24
     - 11.54
     - 21.50
     - 24.85
     - critical charge
   * - dfxtp_1
     - a_891_413_CLK=0 D=0 stored=1
     - ngspice, 4
     - 7.08
     - 7.15
     - 6.63
     - 7.03
     - critical charge
   * - dfxtp_1
     - a_891_413_CLK=0 D=1 stored=0
     - ngspice, 4
     - 7.58
     - 7.66
     - 8.52
     - 9.24
     - critical charge
   * - dfxtp_1
     - a_891_413_CLK=1 D=0 stored=1
     - ngspice, 4
     - 7.46
     - 7.42
     - 12.95
     - 14.30
     - critical charge
   * - dfxtp_1
     - a_891_413_CLK=1 D=1 stored=0
     - ngspice, 4
     - 7.95
     - 8.08
     - 14.02
     - 18.80
     - critical charge

Kit median
----------

``efset kitmedian`` measures in ngspice the 30 delay arcs of the kit's tt Liberty for the six cells, each at nine points of its tables (first, middle and last input transition times first, middle and last load), with an ideal ramp and a lumped load. It runs on the extracted netlist and on the same extraction with Magic's resistance of each diffusion contact (185 ohm n, 585 ohm p) set near zero in a copy of the tech file. results/kit_median.csv holds every point. The table gives the medians of the error against the kit over the 270 points.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - Delay
     - Transition
     - Both
   * - Extracted, contacts as in the kit's tech file
     - 7.90%
     - 10.81%
     - 9.24%
   * - Extracted, diffusion contacts near zero ohms
     - 6.99%
     - 9.24%
     - 8.03%

The contacts take 1.21 points of the 9.24% median, about an eighth of the gap. The model card also gives each device a drain and source resistance through nrd and nrs, and whether Magic's contact resistance counts the same resistance twice is not settled here, so the contacts stay in the netlist. By cell, the median over both figures runs from 3.76% (inv_8) to 11.58% (nand3_1) with the contacts and from 3.96% (a211oi_2) to 11.30% (nand3_1) without them. The nand3_1 output transitions are up to 26.8% longer than the kit's (median 13.05%), which is also where its FO4 arcs miss (*Own transient solver*, FO4 proof).
