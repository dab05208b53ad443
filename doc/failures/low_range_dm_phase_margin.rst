Differential phase margin in the low range
==========================================

Seen
  With the low-range banks switched in, the differential loops of the
  biquads, opened at the fb break ports, lost phase margin.

Cause
  In the low range, the larger C1 and C2 change the feedback factor at high
  frequency, so the ota's unity-gain frequency came too close to its fold
  pole.

Fix
  Load capacitors of 28 p, 14 p and 9 p per side at the outputs of stages
  1, 2 and 3 put the ota's unity-gain frequency below its fold pole in both
  ranges.

Check
  stab prints pm_dm_deg for each stage at every corner and in both ranges.
