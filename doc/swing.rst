.. Written by measure/swing_record.py (make swing) with doc/swing.txt

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB (dBm)
     - Largest safe input (dBm)
     - Largest device voltage at -10 dBm (V)
     - Mixer gate peak (V)
   * - tt
     - -9.6
     - -6.3
     - 1.82 (m2_vds)
     - 2.65
   * - ss_cold
     - -13.5
     - -5.0 or more
     - 1.44 (m2_vds)
     - 2.17
   * - ss_hot
     - -9.9
     - -5.0 or more
     - 1.48 (m2_vds)
     - 2.26
   * - ff_cold
     - -9.6
     - -9.3
     - 1.94 (m2_vds)
     - 2.78
   * - ff_hot
     - -6.4
     - -7.7
     - 1.82 (m2_vds)
     - 2.73
