Comparator strobe stopped on a time step
========================================

Seen
  The first full comparator bench stopped in the offset search of the
  first tt sample, on 'timestep too small' 23 ns after a rising clock edge,
  with ngspice naming the node clk. The strobe was one of the bisection's
  last, on an input within 0.3 mV of the sample's threshold.

Cause
  The offset strobes ran with a largest step of 2 ns, to save time. Near
  its threshold the latch regenerates slowly from a small imbalance, and the
  step control failed there. The same strobe completed with a largest step
  of 1 ns or 0.5 ns, and with 2 ns when any one tolerance was changed, so
  the failure is numerical. The node named in the message is not involved.

Fix
  The offset strobes run with a largest step of 1 ns. Every strobe of the
  45 runs of the full bench then completed. Between 1 ns and 0.5 ns the
  thresholds of the 30 tt samples moved by 20 uV at most and the sigma by
  0.017 mV, against a bisection step of 10 uV, so 1 ns is kept for its
  time (220 against 360 CPU seconds).
