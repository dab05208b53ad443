Cutoff steps read from too coarse a sweep
=========================================

Seen
  After the taps were respaced for equal steps, the trim bench read steps
  from 2.38% to 4.19% at tt, although the sweep behind the taps was smooth
  to 0.2%.

Cause
  The command benches ran their AC sweeps at 25 points a decade, 9.6%
  apart. The -3 dB crossing was interpolated linearly between points, which
  is off by up to about 0.4% depending on where the points fall, and a step
  is the difference of two such readings.

Fix
  100 points a decade in every command bench's AC run, which costs no
  measurable time. The steps then read 2.84% to 3.42%.

Check
  trim (tune_monotonic, and step_max_pct in its log).
