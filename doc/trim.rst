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
     - +2.72
     - -1.45
     - ss_cold
   * - 1
     - 0.026
     - +2.71
     - -1.45
     - ss_cold
   * - 2
     - 0.053
     - +2.70
     - -1.46
     - ss_cold
   * - 3
     - 0.079
     - +2.69
     - -1.47
     - ss_cold
   * - 4
     - 0.106
     - +2.68
     - -1.48
     - ss_cold
   * - 5
     - 0.133
     - +2.66
     - -1.49
     - ss_cold
   * - 6
     - 0.159
     - +2.65
     - -1.49
     - ss_cold
   * - 7
     - 0.186
     - +2.64
     - -1.50
     - ss_cold
   * - 8
     - 0.213
     - +2.63
     - -1.51
     - ss_cold
   * - 9
     - 0.239
     - +2.61
     - -1.52
     - ss_cold
   * - 10
     - 0.266
     - +2.60
     - -1.53
     - ss_cold
   * - 11
     - 0.292
     - +2.59
     - -1.54
     - ss_cold
   * - 12
     - 0.319
     - +2.57
     - -1.55
     - ss_cold
   * - 13
     - 0.346
     - +2.56
     - -1.56
     - ss_cold
   * - 14
     - 0.372
     - +2.54
     - -1.57
     - ss_cold
   * - 15
     - 0.399
     - +2.52
     - -1.57
     - ss_cold
