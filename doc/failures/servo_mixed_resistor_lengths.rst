Servo reference built from mixed resistor lengths
=================================================

Seen
  A reference resistor string made of rppd pieces of different lengths
  tracked the biquads' R3 less well over corners than the plan's budget.

Cause
  rppd's end resistance and its width bias do not scale with length, so
  pieces of unequal length have different ratios at each corner.

Fix
  The tune servo's reference and the DAC string are built from identical
  units, repeated as separate instances (not m, which shares one mismatch
  draw), so the ratios hold over process and temperature.

Check
  trim at every corner: cutoff_trimmed and tune_monotonic.
