VGA phase margin of 28 degrees at setting 0
===========================================

Seen
  ``signoff sim signoff/gazalf.toml stab --corner tt --samples 0`` with the
  first two-stage VGA gave its differential loop 28.2 degrees at setting 0
  (unity loop gain at 10.2 MHz) and 69.6 degrees at setting 7.

Cause
  The nulling resistor in series with the Miller capacitor was 1.5 k, below
  1/gm2 of the second stage (about 2 k at 38 uA), so the compensation zero
  stayed in the right half plane, below the output pole.

Fix
  RZP and RZN are 6 k, which puts the zero in the left half plane near the
  output pole. The VGA's loops, opened at tt, slow and fast, then give 82.3,
  92.0 and 71.8 degrees at setting 0 and 83.7, 87.2 and 80.5 degrees at
  setting 7 (the stab deck's VGA loops alone, 500 kHz range).
