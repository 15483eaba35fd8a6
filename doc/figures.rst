.. Written by measure/datasheet_figures.py from the values.csv of the last
   signoff run of each configuration in signoff/

.. list-table::
   :header-rows: 1
   :widths: 30 7 7 7 6 14 16 13

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Conditions
     - Source
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, typical corner
     - 12.84
     - 12.84
     - 12.84
     - dB
     - at least 9
     - tt
     - extracted cells
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - 10.76
     - 12.84
     - 12.84
     - dB
     - at least 9
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Voltage gain over the band, 10 fixed-seed mismatch samples at every corner
     - 10.32
     - 
     - 12.99
     - dB
     - at least 9
     - 10 mismatch samples a corner
     - extracted cells
   * - Noise figure at 2.44 GHz from .noise, well codes 0, 8 and 15
     - 3.98
     - 4.91
     - 5.88
     - dB
     - at most 6
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Differential S11 against 200 ohm, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - -11.78
     - -11.04
     - -9.43
     - dB
     - at most -8
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Differential-mode K, 100 MHz to 20 GHz, well codes 0, 8 and 15
     - 3.73
     - 6.49
     - 9.33
     - 
     - at least 1
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Differential-mode K, 100 MHz to 20 GHz, 10 fixed-seed mismatch samples at every corner
     - 3.70
     - 
     - 10.50
     - 
     - at least 1
     - 10 mismatch samples a corner
     - extracted cells
   * - Common-mode input conductance, 100 MHz to 20 GHz, positive, well codes 0, 8 and 15
     - 0.675
     - 1.03
     - 1.55
     - mS
     - at least 0
     - every corner, codes 0, 8, 15
     - extracted cells
   * - IIP3 available, tones at 2.42 and 2.46 GHz, default code before trim
     - -1.96
     - 2.68
     - 5.46
     - dBm
     - at least -10
     - every corner
     - model fitted to the extracted cells
   * - Power-down current from vdd
     - 0.00067
     - 0.0013
     - 0.0514
     - uA
     - at most 1
     - every corner
     - extracted cells, routed sequencer
   * - From pd falling to supply current within 5% of final
     - 0.448
     - 0.494
     - 0.503
     - us
     - at most 1
     - every corner
     - extracted cells, sequencer RTL
   * - From pd falling to READY high
     - 0.812
     - 0.812
     - 0.812
     - us
     - at most 1
     - every corner
     - extracted cells, sequencer RTL
   * - Bias start-up: supply current after wake from the clamped state
     - 1.52
     - 2.72
     - 4.76
     - mA
     - at least 1
     - every corner
     - extracted cells, sequencer RTL
   * - Supply power at typical
     - 4.89
     - 4.89
     - 4.89
     - mW
     - at most 8
     - tt
     - extracted cells, sequencer RTL
   * - Model gain at 2.44 GHz against the transistors, absolute difference
     - 0.276
     - 0.407
     - 0.543
     - dB
     - at most 1
     - every corner
     - model fitted to the extracted cells
   * - Self-checking bench of the sequencer RTL, failed checks
     - 0
     - 0
     - 0
     - 
     - at most 0
     - tt
     - RTL and routed netlist
   * - Reset test in Icarus, outputs unknown after reset
     - 0
     - 0
     - 0
     - 
     - at most 0
     - tt
     - RTL
   * - Worst setup or hold slack at the slow Liberty corner with a 5% derate, stock OpenROAD flow
     - 0.691
     - 0.691
     - 0.691
     - ns
     - at least 0
     - tt
     - routed sequencer
   * - Worst setup or hold slack at the fast Liberty corner with a 5% derate, stock OpenROAD flow
     - 0.206
     - 0.206
     - 0.206
     - ns
     - at least 0
     - tt
     - routed sequencer
   * - Routing and antenna violations after the stock OpenROAD flow
     - 0
     - 0
     - 0
     - 
     - at most 0
     - tt
     - routed sequencer
   * - Noise figure at 2.44 GHz at typical
     - 4.91
     - 4.91
     - 4.91
     - dB
     - at most 4.5 (stretch)
     - tt
     - extracted cells
   * - IIP3 available at the best code, typical
     - 2.77
     - 2.77
     - 2.77
     - dBm
     - at least -5 (stretch)
     - tt
     - model fitted to the extracted cells
   * - READY rise after the supply current is within 5% of final, time between them
     - 0.309
     - 0.318
     - 0.364
     - us
     - at least 0
     - every corner
     - extracted cells, sequencer RTL
   * - Largest well voltage after clamp falls, inside the 0 to 0.45 V range, well code 15
     - 0.386
     - 
     - 0.429
     - V
     - at most 0.45
     - every corner, codes 15
     - extracted cells, sequencer RTL
   * - Well voltage at code 0, distance from vss, at most half a step
     - 0.0036
     - 0.004
     - 0.0065
     - mV
     - at most 15
     - every corner
     - extracted cells
   * - Well voltage at code 15, inside the 0 to 0.45 V range and spanning most of it
     - 0.386
     - 0.399
     - 0.429
     - V
     - at least 0.36 and at most 0.45
     - every corner
     - extracted cells
   * - Smallest rise of the well between adjacent codes, over all 16 codes
     - 25.49
     - 26.32
     - 28.28
     - mV
     - at least 10
     - every corner
     - extracted cells
   * - Largest distance of the well from code / 15 of the string feed, over all 16 codes
     - 0.175
     - 0.208
     - 0.25
     - mV
     - at most 3
     - every corner
     - extracted cells
   * - Largest rise of the well between adjacent codes, at most one and a half nominal steps
     - 25.99
     - 26.82
     - 28.84
     - mV
     - at most 45
     - every corner
     - extracted cells
   * - Real parts of the differential-mode input and output admittances, 100 MHz to 20 GHz, positive
     - 0.159
     - 0.175
     - 0.214
     - mS
     - at least 0
     - every corner
     - extracted cells
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, with lna_core extracted from its layout and the other blocks as transistors
     - 10.67
     - 12.68
     - 12.68
     - dB
     - at least 9
     - every corner
     - extracted core
   * - From pd falling to supply current within 5% of final, with lna_bias extracted from its layout and the other blocks as transistors, sequencer co-simulated
     - 0.451
     - 0.495
     - 0.506
     - us
     - at most 1
     - every corner
     - extracted bias, sequencer RTL
   * - Well voltage at code 15, inside the 0 to 0.45 V range, with lna_well extracted from its layout and the other blocks as transistors
     - 0.383
     - 0.398
     - 0.431
     - V
     - at most 0.45
     - every corner
     - extracted well
