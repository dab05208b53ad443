Code one step low at an exact threshold
=======================================

Seen
  One case of the slow-settling sweep (offset 0 at setting 7) ended one
  code below the expected one.

Cause
  The offset put the comparator input exactly at zero for code 0. The
  settling tail from the previous code left it a few microvolts positive at
  every strobe, so the search cleared the bit, while the expected code was
  computed from the settled output. Both answers are right for a tie.

Fix
  The sweep's offsets are moved 0.037 mV off the steps, so no case sits on
  a threshold.
