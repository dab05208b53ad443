Unknown outputs reported where none were
========================================

Seen
  The first run of the calibration logic's testbench flagged an unknown
  output at every clock, while done, latch and every DAC bit printed as 0
  or 1 at those instants.

Cause
  Icarus 13 returns true for ``$isunknown({latch, done, dac})`` with every
  bit known. ``$isunknown`` of each signal alone is right.

Fix
  The testbench and the reset test count unknown bits one at a time with
  ``!==`` against 0 and 1. The reset test, run on a copy of the logic with
  done left out of its reset, counts 44 unknown bits, so the check still
  sees a real unknown.
