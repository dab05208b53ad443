outp and outn shorted through the MIM tracks
============================================

Seen
  The first LVS of the whole block found the ports outp and outn shorted.

Cause
  The small CMFB capacitor sat in the middle of its slot, and both of its
  tracks ran there: the TopMetal2 track of outp and the M4 track of vmid.
  Where the TopMetal2 track drops to its M3 bus it leaves a pad on M4, and
  the vmid track, on its way down to the lower vmid bus, ran through that
  pad. Both halves did the same, so outp, vmid and outn became one net.

Fix
  The small unit's TopMetal2 track moved 3 um off the middle and its bottom
  plate takes the column's first M4 track. The script now refuses any M4 or
  M2 metal, pads of via stacks included, that comes within 0.6 um of another
  net's vertical metal (2 um on TopMetal2).

Check
  make layout stops with the two nets named when vertical metal collides;
  lvs of signoff/biquad_q1932.toml.
