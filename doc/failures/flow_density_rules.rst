Density rules on the logic block alone
======================================

Seen
  The kit's minimal KLayout deck, run by the stock flow on the routed
  calibration logic, reported 15 items, one for each global density or
  coverage rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2).

Cause
  These rules judge a whole chip after its fill. A block of 120 um a side
  with no fill fails them.

Fix
  The flow fills metal as the platform's example design does (USE_FILL),
  which clears the TopMetal rules. The rest are printed apart by the flow
  script (density_rules_unmet) and not counted as violations of the block.
  Every other rule of the deck is counted and reports nothing.
