.. Written by benches/plot_psrr.tcl from the run below; do not edit.

PSRR against frequency on transistors
=====================================

Run: ``make sweep-psrr`` on commit ba5f224, 2026-12-24.

Differential PSRR at the tt corner and the code trimmed at 27 C, mismatch
sample 1, with stage 1 from its extraction and the other blocks from their
schematics.

.. csv-table::
   :header: Range, 1 kHz (dB), 10 kHz (dB), 100 kHz (dB), 1 MHz (dB), 10 MHz (dB)

   500 kHz, 61.6, 61.6, 61.7, 22.3, -106.4
   100 kHz, 61.6, 61.7, 55.9, -61.4, -123.6
