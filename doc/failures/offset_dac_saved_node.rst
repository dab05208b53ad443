Offset DAC bench: corner supply read from a node that was not saved
===================================================================

Seen
  After the drift loop the bench could not put vdd back to the corner's
  value ("vdd_corner: no such variable"), and the output impedance and
  common-mode checks after it ran at 3.6 V.

Cause
  The save line held only the source currents, so v(vdd) did not exist in
  the sweep's plot from which the corner supply was read.

Fix
  vdd is saved with the currents. The supply and temperature are restored
  from variables that the bench sets before it changes them.
