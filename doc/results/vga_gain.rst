.. Written by benches/plot_vga.tcl from the run below; do not edit.

Gain at the eight settings on transistors
=========================================

Run: ``make sim-vga`` on commit ba5f224, 2026-12-24.

Differential gain at a tenth of the nominal cutoff and the -3 dB frequency, at
the tt corner and code 8, with stage 1 from its extraction and the other
blocks from their schematics.

.. csv-table::
   :header: Setting, Nominal (dB), "100 kHz range, gain (dB)", "cutoff (kHz)", "500 kHz range, gain (dB)", "cutoff (kHz)"

   0, 9, 9.06, 101.0, 9.06, 506.2
   1, 12, 12.06, 101.0, 12.06, 506.2
   2, 15, 15.06, 101.0, 15.06, 506.3
   3, 18, 18.06, 101.0, 18.06, 506.3
   4, 21, 21.06, 101.0, 21.06, 506.2
   5, 24, 24.06, 101.0, 24.06, 506.2
   6, 27, 27.06, 101.0, 27.06, 506.2
   7, 30, 30.06, 101.0, 30.06, 506.2
