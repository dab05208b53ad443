THD input amplitude from a complex gain
=======================================

Seen
  The thd bench printed no figure: alterparam got the complex result of the
  small-signal run, which ngspice does not take.

Cause
  The gain at fc/5 was a complex vector; the amplitude must be a real scalar.

Fix
  The bench takes the magnitude of the differential gain and scales the input
  to 0.8 V peak differential at the output, then prints vout_vpp from the
  transient (design review R4).
