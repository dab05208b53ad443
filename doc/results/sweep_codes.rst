.. Written by benches/plot_codes.tcl from the run below; do not edit.

Cutoff against code on the model
================================

Run: ``make sweep-codes`` on commit ee4039d, 2026-12-24.

Cutoffs of the Verilog-A model over its nominal (500 or 100 kHz), from its
block runs at each corner. Steps are the rise of the cutoff from one code
to the next.

.. csv-table::
   :header: Range, Corner, Code 0, Code 8, Code 15, Smallest step (%), Largest step (%), Monotonic

   500 kHz, tt, 0.805, 1.020, 1.277, 2.88, 3.47, yes
   500 kHz, slow, 0.677, 0.860, 1.077, 2.86, 3.45, yes
   500 kHz, fast, 0.977, 1.236, 1.543, 2.73, 3.42, yes
   100 kHz, tt, 0.802, 1.015, 1.265, 2.86, 3.48, yes
   100 kHz, slow, 0.673, 0.853, 1.064, 2.82, 3.48, yes
   100 kHz, fast, 0.974, 1.230, 1.526, 2.75, 3.37, yes
