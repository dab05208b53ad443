Calibration read as finished one clock after cal
================================================

Seen
  Every second calibration of the noiseless sweep failed with 0 comparator
  strobes and a code left from the calibration before.

Cause
  done falls only when the synchronised cal starts the search, about three
  clocks after cal rises. The testbench took the done still high from the
  previous calibration as the end of the new one.

Fix
  The testbench checks that done is low three clocks after cal rises and
  waits for it to rise again from then on. It counts strobes from the same
  clock, so a search restarted by cal is not charged the old search's last
  strobe.
