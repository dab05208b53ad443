Comparator idle current read too early
======================================

Seen
  The first comparator bench read 9 nA from vdd at tt with clk low, close
  to the 10 nA target, averaged from 300 to 490 ns after a falling clock
  edge.

Cause
  The current was not leakage. The tail and the latch tail are left
  floating by the strobe and settle through subthreshold currents, which
  decay roughly as one over time: 67 nA at 100 ns, 7 nA at 500 ns, 1.1 nA at
  4 us and 0.44 nA at 19 us after the edge.

Fix
  The bench reads the idle current from 19 to 20 us after a single strobe.
  This is the state in which the comparator spends its time outside a
  calibration.
