OTA gain in place below 120
===========================

Seen
  With the true DC load of stage 1 (R2, the next R1 and the CMFB sense in
  parallel), the first ota reached less than the gain in place of 120 that
  the plan asks of stage 1 (Architecture, Budgets).

Cause
  The fold node resistance was set by the input pair's output resistance in
  parallel with the fold sources, so the folded cascode lost gain there.

Fix
  A cascode on the input pair (MXP, MXN) lifts the fold node resistance. The
  block run of the first cut gave at least 122.8, 62.5 and 91.5 in stages 1, 2
  and 3 over the three corners; that deck was not kept, and the figures that
  stand are those of ac, trim and stab in ``signoff run``.
