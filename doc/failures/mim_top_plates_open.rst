MIM top plates left open at the channel
=======================================

Seen
  After the MIM array was wired, LVS found 52 MIM units where the schematic
  has 12 groups, with the top plates of each column on a net of its own.

Cause
  Each TopMetal2 track drops to its M3 bus through a via stack. The TopVia2
  field was drawn 0.6 um inside the 2.5 um bus on each side, which left
  1.3 um, and a TopVia2 cut needs 0.9 um plus 0.5 um of metal around it. No
  cut was written, so no top plate reached its bus.

Fix
  The TopVia2 field takes the whole crossing, since the cut keeps its own
  0.5 um inside it, and every bus that a TopMetal2 track lands on is at
  least 2.5 um wide.

Check
  lvs of signoff/biquad_q1932.toml.
