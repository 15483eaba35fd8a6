.. Written by measure/iip3_record.py (make iip3-model) with doc/iip3_model.txt

.. list-table::
   :header-rows: 1

   * - Code
     - Well at tt (V)
     - IIP3 at tt (dBm)
     - Lowest IIP3 (dBm)
     - At
   * - 0
     - 0.000
     - +2.96
     - -1.73
     - ss_cold
   * - 1
     - 0.027
     - +2.95
     - -1.74
     - ss_cold
   * - 2
     - 0.053
     - +2.94
     - -1.74
     - ss_cold
   * - 3
     - 0.080
     - +2.93
     - -1.75
     - ss_cold
   * - 4
     - 0.106
     - +2.93
     - -1.76
     - ss_cold
   * - 5
     - 0.133
     - +2.92
     - -1.77
     - ss_cold
   * - 6
     - 0.159
     - +2.91
     - -1.77
     - ss_cold
   * - 7
     - 0.186
     - +2.90
     - -1.78
     - ss_cold
   * - 8
     - 0.213
     - +2.89
     - -1.79
     - ss_cold
   * - 9
     - 0.239
     - +2.88
     - -1.79
     - ss_cold
   * - 10
     - 0.266
     - +2.87
     - -1.80
     - ss_cold
   * - 11
     - 0.292
     - +2.86
     - -1.81
     - ss_cold
   * - 12
     - 0.319
     - +2.85
     - -1.81
     - ss_cold
   * - 13
     - 0.346
     - +2.84
     - -1.82
     - ss_cold
   * - 14
     - 0.372
     - +2.83
     - -1.83
     - ss_cold
   * - 15
     - 0.399
     - +2.82
     - -1.83
     - ss_cold
