Sweep points moved by an end off a decade
=========================================

Seen
  With the sweeps of trim and vga ending at four times the nominal cutoff
  (2 MHz or 400 kHz), the cutoff of a hold run moved by 0.002% and the VGA's
  gain error by 0.0005 dB against the runs of commit 2aaa5f4, although the
  points below the cutoff were meant to stay the same.

Cause
  ngspice 45 spreads a decade sweep's points evenly between its two ends,
  with a whole number of steps, so an end that is not a whole number of
  steps from the start moves every point.

Fix
  Every shortened sweep starts and ends on a decade (10 Hz, 100 Hz or 1 kHz
  to 1 MHz, or 1 GHz for stab), so its points are a subset of those of the
  sweep it replaces.
