.. Written by benches/plot_psrr.tcl from the run below; do not edit.

PSRR against frequency on transistors
=====================================

Run: ``make sweep-psrr`` on commit 821315b+changes, 2026-12-25.

Differential PSRR at the tt corner and the code trimmed at 27 C, mismatch
sample 1, with stage 1 from its extraction and the other blocks from their
schematics.

.. csv-table::
   :header: Range, 1 kHz (dB), 10 kHz (dB), 100 kHz (dB), 1 MHz (dB), 10 MHz (dB)

   500 kHz, 104.1, 104.1, 121.0, 29.3, -100.0
   100 kHz, 104.0, 97.6, 65.7, -55.1, -124.7
