.. Written by measure/iip3_record.py (make two-tone-extracted) with doc/iip3_extracted.txt

.. list-table::
   :header-rows: 1

   * - Code at tt
     - Transistors, extracted cells (dBm)
     - Model (dBm)
     - Model minus transistors (dB)
   * - 0
     - +1.33
     - +2.72
     - 1.39
   * - 8
     - +1.11
     - +2.63
     - 1.52
