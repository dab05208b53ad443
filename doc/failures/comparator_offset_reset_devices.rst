Comparator offset close to its limit
====================================

Seen
  The first full comparator bench gave an input-referred offset sigma of
  0.643 mV over the 30 tt samples, against the 0.7 mV of the offset budget,
  with a worst sample of 1.49 mV.

Cause
  Runs with the mismatch of a single group of devices left on (mm_ok=0 on
  the others, ten tt samples each) gave 0.46 mV for the input pair, 0.31 mV
  for the latch's reset devices MRP and MRN (4 um by 1 um) and 0.17 mV for
  the cross-coupled pairs (2 and 4 um by 1 um). The preamplifier's gain up
  to the instant its outputs release the latch is only about 16, so the
  reset devices' threshold mismatch of about 5 mV reaches the input as
  0.3 mV.

Fix
  MRP and MRN are 8 um by 4 um, and the cross-coupled devices 8 and 4 um by
  2 um, which leaves the input pair as the main contributor. The pair grew
  from 480 to 640 um2 a side. The recorded run of the comparator bench
  (make comparator) gives a sigma of 0.476 mV over the 30 tt samples, with
  a worst sample of 1.22 mV.
