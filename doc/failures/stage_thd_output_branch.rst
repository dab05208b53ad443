Distortion of stages 2 and 3 at 1.6 Vpp
=======================================

Seen
  With the first output branch, stages 2 and 3 distorted more than stage 1
  at 1.6 Vpp differential output in the thd bench.

Cause
  Those stages drive the largest resistive feedback load at full swing, and
  the output branch current was too small for the slewing current of the
  load at the tone.

Fix
  The output branch of the ota was raised to 6.5 ib per side, with the fold
  sources at 26 ib to carry it.

Check
  thd at codes 0, 8 and 15 in both ranges at every corner.
