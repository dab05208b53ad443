.. Written by benches/plot_codes.tcl from the run below; do not edit.

Cutoff against code on the model
================================

Run: ``make sweep-codes`` on commit 821315b+changes, 2026-12-25.

Cutoffs of the Verilog-A model over its nominal (500 or 100 kHz), from its
block runs at each corner. Steps are the rise of the cutoff from one code
to the next.

.. csv-table::
   :header: Range, Corner, Code 0, Code 8, Code 15, Smallest step (%), Largest step (%), Monotonic

   500 kHz, tt, 0.802, 1.016, 1.268, 2.84, 3.48, yes
   500 kHz, slow, 0.674, 0.856, 1.070, 2.79, 3.46, yes
   500 kHz, fast, 0.974, 1.231, 1.533, 2.76, 3.37, yes
   100 kHz, tt, 0.800, 1.011, 1.254, 2.78, 3.46, yes
   100 kHz, slow, 0.671, 0.850, 1.056, 2.81, 3.45, yes
   100 kHz, fast, 0.971, 1.225, 1.514, 2.76, 3.37, yes
