Operating point lost at code 0 in the stab bench
================================================

Seen
  After the R3 split was changed, the stab bench at tt lost its operating
  point at code 0 in the 500 kHz range. Gmin stepping, source stepping and
  the transient start all failed, so pm_bias had no value.

Cause
  Every operating point of the filter already warned of a singular matrix
  at nodes of the servo's level string (67 rppd units in series). ngspice had
  recovered by gmin stepping until then, and at code 0 it no longer did.

Fix
  The configuration's spice options add rshunt = 1e12, a 1 TOhm resistor
  from every node to ground. The singular-matrix warnings are gone and the
  stab bench converges at every code. A conductance of 1 pS is far below
  that of any node of the design, so no figure moves by it.
