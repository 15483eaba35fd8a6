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
     - The sleep bench, with the synthesised sequencer as kit cells on vdd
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
     - The model bench, which comes with the Verilog-A model.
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
     - Comes with the sequencer's flow.
   * - C2
     - A model gain fitted to the transistors hides an EMF axis that is off
       by a factor of 2, which reads IIP3 6 dB high.
     - Serious
     - The model takes its gain from the DC sweep's linear term and the
       separately simulated input and tank, and uses the whole LNA's gain
       only for the comparison.
     - Comes with the Verilog-A model.
   * - C3
     - No deck printed the well voltage against code, so reversed tap bits
       or a stuck tap passed every row.
     - Serious
     - The well bench steps all 16 codes on the transistor lna_well loaded
       by the core.
     - Rows well_zero, well_top, well_monotonic and well_step at every
       corner.
