Design review
=============

The plan of ANSLO was reviewed before design work by working concrete
cases through it. Each fault that held is kept below with its failing case,
its severity, the fix and the test or run that covers it. A row whose test
arrives with a later part of the design says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In sleep the 32 MHz clock keeps running, and each clocked flop draws
       about 0.7 uA, so two synchroniser flops alone exceed 1 uA.
     - Serious
     - One supply for everything. The sequencer gates its own clock at its
       input with a latch and an AND gate while pd is high.
     - The sleep bench, with the routed sequencer as kit cells on vdd
       and the clock running (row pd_current).
   * - R2
     - pd held the outputs but not the counter, so a short pd pulse, or pd
       while the clock is gated, restarted in the middle of the sequence.
     - Serious
     - pd and rst_n clear the synchroniser, the counter and the clock gate
       asynchronously.
     - The sequencer's self-checking bench (10 ns pd pulse, pd while gated,
       pd at counts 3, 8 and 20) and one recorded wake with pd toggled.
   * - R3
     - A DC sweep with the inputs forced sees only M1's cubic, while the
       driven node mixes in the tails' cubic, so IIP3 is off by 2.7 to 6 dB.
     - Serious
     - The model bench drives each input from a source EMF through 100 ohm
       and fits the output current to fifth order.
     - Rows iip3 and model_gain at every corner, from bench model, whose DC
       sweep drives a floating source EMF through 100 ohm a side with the
       tail gates following the opposite input, and fails when a
       third-order product sits under the FFT floor. doc/iip3_extracted.txt
       records the transistor two-tone beside the model.
   * - R4
     - A string fed from vdd puts code 15 at 0.495 V at 1.98 V and moves the
       default code with the supply.
     - Serious
     - The string is fed from the bias block's replica of the input source
       node, which its servo holds where the input nodes sit.
     - The well bench at every corner (rows well_zero, well_top).
   * - R5
     - The match left out gmb, so at ff_cold S11 reached -8.8 dB.
     - Minor
     - Gm1 + gds1 - gmf is sized to 10 mS at the default code.
     - Row s11 at ff_cold.
   * - R6
     - pd fell on a rising clock edge, so the first flop's capture depended
       on edge rates.
     - Minor
     - pd falls 1 ns after a rising edge, and every bridge delay is set.
     - The wake bench.
   * - R7
     - The well and bias bypass nodes settled too slowly at the slow
       corners.
     - Minor
     - Tap resistance with switches at most 14 kohm, well and gin bypass
       4 pF, gcas bypass 3 pF.
     - Row wake_settle at ss_cold and ss_hot.
   * - R8
     - K above 1 and a positive common-mode conductance also hold for an
       LNA whose bias never started.
     - Minor
     - The ac, noise and stab decks print no figure under 1 mA of supply
       current.
     - A test that runs the ac and stab decks with en held low.
   * - C1
     - The sleep bench uses the synthesised netlist, while the stock flow
       can place clock buffers ahead of the clock gate that toggle through
       sleep, about 1.3 uA for 20 fF at ff_hot.
     - Serious
     - The sleep bench must run on the routed netlist with its wire
       capacitance, with no clock buffer ahead of the clock gate.
     - flow/seq_flow.py, which fails unless the routed clk net reaches
       only the gate's nor2b and and2 inputs (``make flow`` and bench
       seq_flow), and row pd_current on the routed netlist with its wire
       capacitance.
   * - C2
     - A model gain fitted to the transistors hides an EMF axis that is off
       by a factor of 2, which reads IIP3 6 dB high.
     - Serious
     - The model takes its gain from the DC sweep's linear term and the
       separately simulated input and tank, and uses the whole LNA's gain
       only for the comparison.
     - Row model_gain at every corner, and tests/test_model_fit.py, where
       the same currents against the per-side EMF read IIP3 6.02 dB low and
       the model's two-tone sources carry half the differential EMF a
       side. The model bench also fails when its two-tone misses the
       intercept of its own polynomial by more than 0.3 dB.
   * - C3
     - No deck printed the well voltage against code, so reversed tap bits
       or a stuck tap passed every row.
     - Serious
     - The well bench steps all 16 codes on the transistor lna_well loaded
       by the core.
     - Rows well_zero, well_top, well_monotonic and well_step at every
       corner. Bench model also fails when the well of its 16 DC sweeps
       strays more than half a step from a straight line rising with the
       code.

Review of the first cut
-----------------------

The first cut moved from the plan in three ways: the well string hangs on
the bias block's replica node, the well junction needed a workaround for the
kit's model, and the clamps changed with the wake fix below. A reviewer who
had no part in the design worked cases through these changes on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The zero-volt tie in front of the kit's pw2dn diode cured the
       operating point only. In transient the well sat 2 to 3 codes off,
       and a step from code 0 to 15 at ss_cold ran away to 0.83 V.
     - Serious
     - The junction uses the kit's pw2dn parameters without the series
       resistance, in a model local to lna_core.
     - Row well_track, which holds the well within 3 mV of code / 15 of
       the string feed at every code and corner.
   * - F2
     - With gin clamped until clamp fell, gtail ran to 1.6 V and the tails
       drew 2 mA each while gin rose, so the supply peaked at 3.3 times its
       final value and READY rose 62 ns before the current settled at
       ss_cold.
     - Serious
     - The bias holds gin and gcas at vss while en is low, and clamp holds
       only the tail gates and the well, so gin, gcas and gtail settle
       before the tails are released. The gin feed doubled to six units.
     - Row wake_order at every corner. At ss_cold the current now settles
       0.58 us after pd falls with no overshoot.
   * - F3
     - The 3.5 mirror units that feed the string's current into the
       replica node follow the bias, not the string, so at ss_cold the
       tail copy runs 9 uA short and the core 3.6% low.
     - Minor
     - A copy of the string, held at the replica voltage by a matched pair
       and a mirror, returns the string's own current into the node.
     - String share within 0.4% at every corner, in the design notes.
   * - F4
     - Code 15 sat 5.6 mV over the 0.36 V floor at ss_cold, and one of four
       mismatch seeds there put it at 0.343 V.
     - Minor
     - The reference was raised by 3%, so code 15 reads 0.378 V at ss_cold.
       Mismatch at ss_cold is not run in CI.
     - Row well_top at every corner. The mismatch case is listed in
       signoff/pending.
   * - F5
     - The replica's input device has its body on vss while M1's body is
       the well, so at ss_cold the input node sits 32 mV over the replica
       at code 15.
     - Minor
     - Still open.
     - Listed in signoff/pending.

Cases that held: sleep at ff_hot, start-up on a supply ramp at ss_cold, M1
headroom at ss_cold, the toggled wake at ss_cold, the servo with the string
load on a code step, RF figures at ff_cold and ss_hot, and code 0 at vss.

Review of the whole LNA at typical
----------------------------------

A reviewer who had no part in the design ran the whole LNA at the corners and
at well codes 0, 8 and 15, and measured IIP3 against the code with a
transistor two-tone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The well code did not trim IIP3. At tt the two-tone gave +0.45 dBm at
       code 0 and +0.12 dBm at code 15, falling with the code and with no
       maximum, because the tails fix M1's current and the well moves the
       null of M1's cubic by a few percent only.
     - Serious
     - Not met. Three attempts (M1's current density, the core current,
       and each nonlinear term in turn) showed that M1's channel sets IM3,
       that the second-order products of M1 mixed again through the input
       nodes' common mode cost about 4 dB, and that the code moves IIP3 by
       under 0.6 dB at every size tried.
     - ``make iip3-codes``, recorded in the design notes. Listed as
       body_bias_trim in signoff/pending.
   * - D2
     - S11 reached -7.96 dB at ss_cold and code 15, because the bias
       replica's input device had its body on vss while M1's body is the
       well, so the input nodes rose with the code.
     - Serious
     - The replica of M1 moved into M1's well in lna_core and carries the
       well on its body, so the input nodes move under 4 mV over the codes.
       The core current rose by a fifth, and S11 is -9.52 dB at worst.
     - Row s11 at codes 0, 8 and 15 at every corner, on the extracted
       core.
   * - D3
     - No device had gate resistance, so NF read 0.5 dB low at ss_hot.
     - Serious
     - The top carries an estimated resistor in series with each gate port
       of the core, from fingers contacted at both ends. Narrower tails at
       minimum length, more core current and less drain-to-source wiring in
       the layout brought the margin back to 0.42 dB at ss_hot.
     - Row nf at codes 0, 8 and 15 at every corner, on the extracted core.
   * - D4
     - The worst figures printed left out the codes and the crossings of
       supply, temperature and passives.
     - Minor
     - Rows at the three codes, and one recorded run at each crossing.
     - The rows, and the crossings in the design notes.

Review of the changed core and bias
-----------------------------------

The replica's move into the well, the split gate ports, the resized tails
and the drawn core changed the architecture, so a reviewer who had no part
in these changes worked cases through them by simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With mismatch at ss_cold (seed 4), code 15 put the well at
       0.3589 V, under the 0.36 V floor of row well_top.
     - Minor
     - The reference divider sets ref 2.7% higher.
     - One recorded run of 20 samples at ss_cold, in the design notes.
   * - H1
     - The gcas feed sat 60 mV into triode at ss_hot, which cut the servo's
       loop gain from 31 to 14 dB.
     - Minor
     - The feed takes its gate from its own low-overdrive diode, and the
       gcas offset resistor is 7 um.
     - An operating point at every corner and crossing, in the design
       notes.
   * - R1
     - The M1 replica's drain sat on gtail, 0.3 V over M1's drain, so the
       replica node stood up to 39 mV over the input nodes and the core ran
       up to 12% under its share of the replica current with mismatch.
     - Minor
     - A cascode copy on gcas holds the replica's drain at M1's drain
       voltage. The share error left by the string current is closed
       under F3.
     - String share within 0.4% at every corner, in the design notes.
   * - G1
     - The gate resistor estimates left out the 152 ohm poly contact at
       each finger end, which cost 0.07 dB of NF at ss_hot.
     - Minor
     - The estimates count the contacts.
     - Row nf at every corner and code.

Review of the model bench
-------------------------

A reviewer who had no part in the model worked its bench through by hand
at tt, ss_hot and ff_cold, from the runs of ``make iip3-model`` and short
reruns of its decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The check of the model's two-tone against its polynomial, within
       0.3 dB, failed a correct model at ss_hot by 0.31 dB, through the
       tank's curvature and the mixer gates' own capacitance curve.
     - Serious
     - The check allows 1 dB, which still catches a slip of 3 or 6 dB.
     - Bench model at every corner, rows iip3 and model_gain.
   * - M2
     - A fit residual of up to 1e-4 of the current's swing passed a step
       that moved IIP3 by 0.76 dB.
     - Moderate
     - The residual limit is 1e-5. The kinks that the kit's models put in
       the sweep at the fast corners pass it and are listed in the design
       notes.
     - tests/test_model_fit.py, steps of 1e-6 and 3e-5 of the swing.
   * - M3
     - The DC sweep drove the tail gates with the whole opposite swing,
       where the coupling capacitor passes 0.9435 of it, and read IIP3
       0.17 dB high.
     - Minor
     - The input run prints the share, and the DC sweep applies it.
     - Bench model, which fails unless the tail gate follows by that share
       within 1%.
   * - M4
     - A sweep whose tail gates did not follow at all still passed.
     - Low
     - As M3.
     - tests/test_model_fit.py, a gate that stays still.
   * - M5
     - A model card with a misspelt parameter only drew a warning, and the
       model's noise and wake were printed but never compared.
     - Low
     - The bench fails on the warning, and when the model's noise figure
       is 0.1 dB or its wake settling 1% off the transistors'.
     - Bench model at every corner.

Review of the drawn LNA
-----------------------

Three reviewers who had no part in the design worked on the landed LNA with
lna_core extracted: one on the layout, one on the circuit by simulation and
one trying the macro as a new user would, with a switching mixer of kit
transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Each vss ring met its metal 4 spine through one stack of single cuts,
       which carried 1.49 mA at tt, and the spine halves were not joined.
       With the core extracted with its resistance the supply current fell
       from 2.71 to 2.06 mA at tt, and row core_gain read 9.93 dB at
       ss_cold.
     - Serious
     - The tails' source track rises through via2 and via3 arrays to a
       metal 4 strap that joins both spines, and every stack is a cut
       array sized for 1.62 mA a side. Every drawn cell is signed off
       with its resistance. The LNA now runs about 2 mA a side at ff_hot,
       where the tail columns and the tails' source track run over the
       kit's limits, listed as core_tail_via_current.
     - Every row of every configuration on the cells extracted with
       resistance, and the current table in the design notes.
   * - E2
     - Each input's metal 3 link landed on one via2 at each end, the tails'
       input tracks carried 3.2 mA/um against 2.8, and 41 mV sat between
       the M1 sources and the tail drains.
     - Serious
     - Each input has two links with 2 x 2 via2 cuts at each end, the
       tails' input tracks widen past their units, and the drain risers
       land on 3 and 6 via2 cuts.
     - Rows nf and s11 on the extracted cells, and the current table in
       the design notes.
   * - E3
     - The top added wire loads on nets that the extracted core already
       carries, and the tank was tuned on them.
     - Serious
     - The top keeps only named estimates of the routes between blocks,
       and the tank capacitor is 14.3 um square.
     - The gain rows on the extracted cells.
   * - E4
     - With slow transistors, 1.62 V, 85 C and low resistors, xnb sat
       69 mV into triode and the gcas feed 44 mV.
     - Moderate
     - Mirror units of 24 um at 1.5 um and a beta multiplier pair 1.25
       times wider give xnb 67 mV of margin. The gcas feed and M1 share
       about 0.45 V less the input node voltage there, so both can't keep
       50 mV without a change to the core.
     - The headroom bench at that crossing, in the design notes. Listed
       as bias_crossing_headroom in signoff/pending.
   * - E5
     - At -10 dBm available the outputs swing about 0.9 V over vdd.
     - Serious
     - The swing bench prints each core device's largest voltages and the
       input compression. The datasheet states the largest safe input. A
       high-input mode is the fix, and it is not built yet.
     - ``make swing``, recorded in doc/swing.txt.
   * - E6
     - A switching mixer's LO changes the LNA's IIP3 against the static
       gate load of the rows.
     - Moderate
     - A bench with four switches of 66 um and the LO running, and a
       datasheet that names the load behind each IIP3 figure.
     - ``make mixer``, recorded in doc/iip3_mixer.txt.
   * - E7
     - At ss_cold and code 15 the well peaked at 0.480 V after clamp fell,
       because the string follows the replica node, which overshoots by
       0.2 V while the servo settles.
     - Minor
     - A 20 kohm filter into the well's 4 pF bypass.
     - Row well_peak at code 15 at every corner.
   * - E8
     - A hand run without ``set ngbehavior=hsa`` drew 3.32 mA instead of
       2.71 mA, the model card existed only at tt, and the datasheet's
       openvaf line wrote into the source tree.
     - Minor
     - The datasheet's simulation section gives the settings, the kit
       library line and instance lines, model/cards.spice holds a card a
       corner from ``make model-cards``, and the model builds with
       ``make model``.
     - tests/test_example.py, which runs the example deck and compares its
       supply current with the ac bench's.

Review of the high-input mode, the macro and the wiring budget
--------------------------------------------------------------

A review of the plan for the high-input mode and the macro worked their
cases through the drawn LNA and the CI run of a clean clone. The rows that
the high-input mode and the macro settle arrive with them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff with a 10.6 to 11.5 dB gain step and -10 dBm available, the
       mixer gates peak at 2.04 V at tt and 2.20 V at ff_hot against vss,
       and at ff_hot 1.995 V already at -30 dBm, because the outputs sit
       at vdd in DC.
     - Serious
     - Not built in this change. The high-input mode brings it: every
       ANSLO device and each mixer switch is judged across each pair of
       its terminals, with the switches' channel at the bias that the
       mixer bench states, and the datasheet gives the output's peak at
       the largest input in each mode.
     - The swing bench in both modes at every corner, with a row on the
       largest terminal-pair voltage, which arrive with the mode.
   * - F2
     - A split cascode, its steering device 2.2 times M2's width, raises
       NF at ss_hot and code 0 from 5.84 to 6.06 dB with the cells
       extracted, and leaves S11 at -8.70 dB at ff_hot and code 15 in the
       mode.
     - Serious
     - Not built in this change. The high-input mode brings it, as a
       switched resistor across the tank chosen by its cost to the normal
       mode, with every normal-mode row kept within 0.05 dB with the
       mode's devices drawn and off.
     - The nf and s11 rows in both modes on the cells extracted with
       their resistance, which arrive with the mode.
   * - F3
     - With lg high at ff_hot and code 15 the steering devices carry at
       least 2.53 mA of the 4.78 mA into the core's vdd, which is only a
       metal 1 label on the n-well ring.
     - Serious
     - Not built in this change. The high-input mode brings the mode's
       paths, sized like the others for the largest current with 10%
       margin and listed in the core's current table.
     - The current table and the rows on the cells extracted with their
       resistance in both modes, which arrive with the mode.
   * - F4
     - A clean clone ran .ci/run green in 41 min 41 s. The model bench took
       28 minutes at ff_cold, because each of its 656 DC points fell back
       to dynamic gmin stepping, and stab, wake, sleep, well and ac took
       2608, 1738, 1409, 1063 and 848 s of CPU over their runs.
     - Serious
     - The model's DC sweep clears ngspice's HSPICE compatibility, so each
       point starts from the one before, and runs once through every code
       on the core with the bias and the well held at the voltages that a
       bias run of the whole LNA gives. The stab bench solves its four
       ports in one sp analysis, the ac and well benches use KLU, and the
       transients stop once their figures are read. The design notes
       tabulate each bench's time.
     - .ci/run on a clean clone with an empty HOME, green in 18 min 18 s,
       which prints each configuration's time, and the bench time table
       in the design notes.
   * - F5
     - At slow transistors, 1.62 V, 85 C and low resistors and capacitors,
       NF read 6.003 dB at code 0 with every cell extracted and 5.83 dB
       with lna_bias as its schematic, because the bias block's tail copy,
       one 2 um finger, reached vss through about 100 ohm that the tails'
       units do not see, and lifted the core current by about 7%.
     - Serious
     - The tails are six one-finger units a side, and the copy is drawn by
       the same generator call as a tail unit, with the tails' pads, cuts,
       tracks and source stack. The schematics list the tails and xnb as
       single fingers, as drawn, since the kit's model moves a multi-finger
       device by 2 to 3% against single fingers at the process corners.
       The supply current with every cell extracted lies within 0.4% of the
       schematic's at the five corners, and NF at that crossing reads at
       most 5.958 dB.
     - Rows nf, s11 and gain at codes 0, 8 and 15 in
       signoff/anslo_crossings.toml, with every drawn cell extracted, and
       the supply current table in the design notes.
