OTA transconductance short of the plan
======================================

Seen
  In a block run of the ota at the fast corner during the first cut, the input
  pair in moderate inversion gave less transconductance than the plan's
  budget once hot, so the stage 1 loop lost gain in place.

Cause
  At 85 C and fast process the pair's gm/Id falls; a pair sized at tt for
  the budget has no margin left.

Fix
  The pair was widened (MIP and MIN, w = 4320u) to sit in weak inversion,
  where gm/Id changes least with temperature and process. The ota schematic
  carries the reason beside the devices.

Check
  ac and stab at every corner in ``signoff run`` (gain_min, gain_max, pm_dm).
