.. Written by benches/plot_psrr.tcl from the run below; do not edit.

PSRR against frequency on transistors
=====================================

Run: ``make sweep-psrr`` on commit ee4039d, 2026-12-24.

Differential PSRR at the tt corner and the code trimmed at 27 C, mismatch
sample 1, with stage 1 from its extraction and the other blocks from their
schematics.

.. csv-table::
   :header: Range, 1 kHz (dB), 10 kHz (dB), 100 kHz (dB), 1 MHz (dB), 10 MHz (dB)

   500 kHz, 83.0, 83.0, 82.4, 35.0, -74.2
   100 kHz, 83.0, 82.7, 72.2, -36.7, -105.6
