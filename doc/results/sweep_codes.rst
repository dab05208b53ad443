.. Written by benches/plot_codes.tcl from the run below; do not edit.

Cutoff against code on the model
================================

Run: ``make sweep-codes`` on commit 54c5791, 2026-12-24.

Cutoffs of the Verilog-A model over its nominal (500 or 100 kHz), from its
block runs at each corner. Steps are the rise of the cutoff from one code
to the next.

.. csv-table::
   :header: Range, Corner, Code 0, Code 8, Code 15, Smallest step (%), Largest step (%), Monotonic

   500 kHz, tt, 0.786, 0.989, 1.242, 2.76, 3.42, yes
   500 kHz, slow, 0.662, 0.834, 1.049, 2.76, 3.43, yes
   500 kHz, fast, 0.957, 1.199, 1.503, 2.71, 3.40, yes
   100 kHz, tt, 0.783, 0.983, 1.232, 2.75, 3.43, yes
   100 kHz, slow, 0.658, 0.827, 1.037, 2.77, 3.43, yes
   100 kHz, fast, 0.954, 1.193, 1.489, 2.68, 3.34, yes
