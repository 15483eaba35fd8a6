.. Written by measure/datasheet_figures.py from the values.csv of the last
   signoff run of signoff/anslo.toml and signoff/anslo_core.toml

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
     - 13.23
     - 13.23
     - 13.23
     - dB
     - at least 9
     - tt
     - extracted core
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - 11.27
     - 13.23
     - 13.23
     - dB
     - at least 9
     - every corner, codes 0, 8, 15
     - extracted core
   * - Voltage gain over the band, 10 fixed-seed mismatch samples at every corner
     - 10.94
     - 
     - 13.32
     - dB
     - at least 9
     - 10 mismatch samples a corner
     - extracted core
   * - Noise figure at 2.44 GHz from .noise, well codes 0, 8 and 15
     - 3.89
     - 4.72
     - 5.58
     - dB
     - at most 6
     - every corner, codes 0, 8, 15
     - extracted core
   * - Differential S11 against 200 ohm, 2.40 to 2.48 GHz, well codes 0, 8 and 15
     - -11.14
     - -10.44
     - -9.52
     - dB
     - at most -8
     - every corner, codes 0, 8, 15
     - extracted core
   * - Differential-mode K, 100 MHz to 20 GHz, well codes 0, 8 and 15
     - 3.32
     - 6.70
     - 10.02
     - 
     - at least 1
     - every corner, codes 0, 8, 15
     - extracted core
   * - Differential-mode K, 100 MHz to 20 GHz, 10 fixed-seed mismatch samples at every corner
     - 3.20
     - 
     - 11.01
     - 
     - at least 1
     - 10 mismatch samples a corner
     - extracted core
   * - Common-mode input conductance, 100 MHz to 20 GHz, positive, well codes 0, 8 and 15
     - 0.65
     - 0.937
     - 1.42
     - mS
     - at least 0
     - every corner, codes 0, 8, 15
     - extracted core
   * - IIP3 available, tones at 2.42 and 2.46 GHz, default code before trim
     - -1.79
     - 2.89
     - 6.09
     - dBm
     - at least -10
     - every corner
     - model fitted to the extracted core
   * - Power-down current from vdd
     - 0.0039
     - 0.0055
     - 0.0557
     - uA
     - at most 1
     - every corner
     - extracted core, routed sequencer
   * - From pd falling to supply current within 5% of final
     - 0.46
     - 0.513
     - 0.575
     - us
     - at most 1
     - every corner
     - extracted core, sequencer RTL
   * - From pd falling to READY high
     - 0.812
     - 0.812
     - 0.812
     - us
     - at most 1
     - every corner
     - extracted core, sequencer RTL
   * - Bias start-up: supply current after wake from the clamped state
     - 1.54
     - 2.71
     - 4.69
     - mA
     - at least 1
     - every corner
     - extracted core, sequencer RTL
   * - Supply power at typical
     - 4.88
     - 4.88
     - 4.88
     - mW
     - at most 8
     - tt
     - extracted core, sequencer RTL
   * - Model gain at 2.44 GHz against the transistors, absolute difference
     - 0.245
     - 0.395
     - 0.632
     - dB
     - at most 1
     - every corner
     - model fitted to the extracted core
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
     - 4.72
     - 4.72
     - 4.72
     - dB
     - at most 4.5 (stretch)
     - tt
     - extracted core
   * - IIP3 available at the best code, typical
     - 2.96
     - 2.96
     - 2.96
     - dBm
     - at least -5 (stretch)
     - tt
     - model fitted to the extracted core
   * - READY rise after the supply current is within 5% of final, time between them
     - 0.237
     - 0.299
     - 0.352
     - us
     - at least 0
     - every corner
     - extracted core, sequencer RTL
   * - Well voltage at code 0, distance from vss, at most half a step
     - 5.6e-05
     - 8.1e-05
     - 0.00036
     - mV
     - at most 15
     - every corner
     - extracted core
   * - Well voltage at code 15, inside the 0 to 0.45 V range and spanning most of it
     - 0.382
     - 0.399
     - 0.433
     - V
     - at least 0.36 and at most 0.45
     - every corner
     - extracted core
   * - Smallest rise of the well between adjacent codes, over all 16 codes
     - 25.39
     - 26.53
     - 28.78
     - mV
     - at least 10
     - every corner
     - extracted core
   * - Largest distance of the well from code / 15 of the string feed, over all 16 codes
     - 0.00013
     - 0.00017
     - 0.00067
     - mV
     - at most 3
     - every corner
     - extracted core
   * - Largest rise of the well between adjacent codes, at most one and a half nominal steps
     - 25.58
     - 26.69
     - 28.92
     - mV
     - at most 45
     - every corner
     - extracted core
   * - Real parts of the differential-mode input and output admittances, 100 MHz to 20 GHz, positive
     - 0.156
     - 0.17
     - 0.218
     - mS
     - at least 0
     - every corner
     - extracted core
   * - Voltage gain, source EMF to mixer gates, 2.40 to 2.48 GHz, with lna_core extracted from its layout and the other blocks as transistors
     - 11.33
     - 13.23
     - 13.23
     - dB
     - at least 9
     - every corner
     - extracted core
