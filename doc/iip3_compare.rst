.. Written by measure/iip3_record.py (make two-tone-extracted) with doc/iip3_extracted.txt

.. list-table::
   :header-rows: 1

   * - Code at tt
     - Transistors, extracted core (dBm)
     - Model (dBm)
     - Model minus transistors (dB)
   * - 0
     - +1.42
     - +2.96
     - 1.54
   * - 8
     - +1.26
     - +2.89
     - 1.63
