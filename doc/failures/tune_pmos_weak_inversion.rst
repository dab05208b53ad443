THD of -58 dBc at code 0
========================

Seen
  The thd bench at tt gave -58.4 dBc at code 0 in both ranges, against
  -90 dBc or better at codes 8 and 15 (``signoff sim`` of thd at tt, first
  cut with 60% of G3 in the rppd part of R3).

Cause
  At code 0 the tune PMOS carried only 4% of G3, with vgs 0.59 V against a
  threshold of 0.68 V. Below threshold its current is exponential in its
  drain voltage, and node x of stages 2 and 3 swings 25 mV to 50 mV per side,
  which is one or two thermal voltages. Run by run, the first stage output
  read -90 dBc, the second -69 dBc and the third -58 dBc. With each tune
  PMOS replaced by a linear resistor of its conductance, the output read
  -86.7 dBc, so the PMOS alone made the distortion.

Attempts
  1. Two tune PMOS in series, each twice as wide, halve the drain voltage of
     each. THD at code 0 improved only to -61 dBc in a thd run at tt in a
     scratch copy, which leaves no margin for the corners.
  2. The rppd part of R3 was cut from 60% to 36% of G3 at mid code, the tune
     PMOS and the servo replica were narrowed to 0.7 of their width, and the
     string taps were lifted by 0.11 V by moving rhigh from the top of the
     string to the bottom. Every code keeps its cutoff, and the PMOS now
     has 0.08 V of overdrive at code 0 and 0.48 V at code 15. THD at code 0
     is -74.0 dBc at tt (``signoff sim`` of thd at tt on this design).

Fix
  Attempt 2 is the design. The figures at every corner are those of the thd
  row in ``signoff run``.
