.. Written by benches/plot_vga.tcl from the run below; do not edit.

Gain at the eight settings on transistors
=========================================

Run: ``make sim-vga`` on commit 821315b, 2026-12-25.

Differential gain at a tenth of the nominal cutoff and the -3 dB frequency, at
the tt corner and code 8, with stage 1 from its extraction and the other
blocks from their schematics.

.. csv-table::
   :header: Setting, Nominal (dB), "100 kHz range, gain (dB)", "cutoff (kHz)", "500 kHz range, gain (dB)", "cutoff (kHz)"

   0, 9, 8.95, 101.0, 8.95, 506.2
   1, 12, 11.95, 101.0, 11.95, 506.2
   2, 15, 14.95, 101.0, 14.95, 506.2
   3, 18, 17.95, 101.0, 17.95, 506.1
   4, 21, 20.95, 101.0, 20.95, 506.1
   5, 24, 23.94, 101.0, 23.95, 505.9
   6, 27, 26.94, 101.0, 26.94, 505.5
   7, 30, 29.94, 101.0, 29.94, 504.7
