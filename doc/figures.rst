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
     - 12.81
     - 12.81
     - 12.81
     - dB
     - at least 9
     - tt
     - extracted cells
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - 10.72
     - 12.81
     - 12.81
     - dB
     - at least 9
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Voltage gain over the band, 10 fixed-seed mismatch samples at every corner
     - 10.53
     - 
     - 12.95
     - dB
     - at least 9
     - 10 mismatch samples a corner
     - extracted cells
   * - Noise figure at 2.44 GHz from .noise, well codes 0, 8 and 15
     - 3.99
     - 4.95
     - 5.92
     - dB
     - at most 6
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Differential S11 against 200 ohm, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - -11.58
     - -10.86
     - -9.53
     - dB
     - at most -8
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Differential-mode K, 100 MHz to 20 GHz, well codes 0, 8 and 15
     - 3.72
     - 6.52
     - 9.13
     - 
     - at least 1
     - every corner, codes 0, 8, 15
     - extracted cells
   * - Differential-mode K, 100 MHz to 20 GHz, 10 fixed-seed mismatch samples at every corner
     - 3.64
     - 
     - 9.64
     - 
     - at least 1
     - 10 mismatch samples a corner
     - extracted cells
   * - Common-mode input conductance, 100 MHz to 20 GHz, positive, well codes 0, 8 and 15
     - 0.687
     - 1.03
     - 1.51
     - mS
     - at least 0
     - every corner, codes 0, 8, 15
     - extracted cells
   * - IIP3 available, tones at 2.42 and 2.46 GHz, default code before trim
     - -1.51
     - 2.63
     - 5.19
     - dBm
     - at least -10
     - every corner
     - model fitted to the extracted cells
   * - Power-down current from vdd
     - 0.00067
     - 0.0014
     - 0.0621
     - uA
     - at most 1
     - every corner
     - extracted cells, routed sequencer
   * - From pd falling to supply current within 5% of final
     - 0.455
     - 0.501
     - 0.501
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
     - 1.64
     - 2.73
     - 4.61
     - mA
     - at least 1
     - every corner
     - extracted cells, sequencer RTL
   * - Supply power at typical
     - 4.92
     - 4.92
     - 4.92
     - mW
     - at most 8
     - tt
     - extracted cells, sequencer RTL
   * - Model gain at 2.44 GHz against the transistors, absolute difference
     - 0.274
     - 0.405
     - 0.538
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
     - 4.95
     - 4.95
     - 4.95
     - dB
     - at most 4.5 (stretch)
     - tt
     - extracted cells
   * - IIP3 available at the best code, typical
     - 2.72
     - 2.72
     - 2.72
     - dBm
     - at least -5 (stretch)
     - tt
     - model fitted to the extracted cells
   * - READY rise after the supply current is within 5% of final, time between them
     - 0.311
     - 0.311
     - 0.357
     - us
     - at least 0
     - every corner
     - extracted cells, sequencer RTL
   * - Largest well voltage after clamp falls, inside the 0 to 0.45 V range, well code 15
     - 0.387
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
     - 0.387
     - 0.399
     - 0.429
     - V
     - at least 0.36 and at most 0.45
     - every corner
     - extracted cells
   * - Smallest rise of the well between adjacent codes, over all 16 codes
     - 25.50
     - 26.33
     - 28.29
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
     - 26.00
     - 26.83
     - 28.85
     - mV
     - at most 45
     - every corner
     - extracted cells
   * - Real parts of the differential-mode input and output admittances, 100 MHz to 20 GHz, positive
     - 0.16
     - 0.174
     - 0.212
     - mS
     - at least 0
     - every corner
     - extracted cells
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, with lna_core extracted from its layout and the other blocks as transistors
     - 10.69
     - 12.66
     - 12.66
     - dB
     - at least 9
     - every corner
     - extracted core
   * - From pd falling to supply current within 5% of final, with lna_bias extracted from its layout and the other blocks as transistors, sequencer co-simulated
     - 0.457
     - 0.503
     - 0.503
     - us
     - at most 1
     - every corner
     - extracted bias, sequencer RTL
   * - Well voltage at code 15, inside the 0 to 0.45 V range, with lna_well extracted from its layout and the other blocks as transistors
     - 0.381
     - 0.398
     - 0.432
     - V
     - at most 0.45
     - every corner
     - extracted well
   * - Noise figure at 2.44 GHz from .noise, well codes 0, 8 and 15
     - 4.14
     - 
     - 5.96
     - dB
     - at most 6
     - every corner, codes 0, 8, 15
     - extracted cells at the four process and passives crossings
   * - Noise figure at 2.44 GHz, well codes 0, 8 and 15, with 0.1 dB of margin under the row
     - 4.14
     - 
     - 5.96
     - dB
     - at most 5.9 (stretch)
     - every corner, codes 0, 8, 15
     - extracted cells at the four process and passives crossings
   * - Differential S11 against 200 ohm, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - -11.03
     - 
     - -9.29
     - dB
     - at most -8
     - every corner, codes 0, 8, 15
     - extracted cells at the four process and passives crossings
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - 9.92
     - 
     - 11.24
     - dB
     - at least 9
     - every corner, codes 0, 8, 15
     - extracted cells at the four process and passives crossings
