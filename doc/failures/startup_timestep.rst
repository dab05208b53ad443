Start-up run stopped at the slow corner
=======================================

Seen
  The startup bench with the 1 ms supply ramp at the slow corner stopped on
  'timestep too small' at 0.32 ms, with about 0.96 V of supply, and gave
  no figure. The 10 us ramp and the other corners ran.

Cause
  A numerical stall of the transient while the supply passes the
  thresholds of the hv devices. The run's largest step was the print step,
  0.6 us.

Fix
  The deck caps the step at a quarter of the print step. The same run then
  completes and gives vcm = 1.648 V. A run with abstol = 1e-11 and vntol =
  1e-7 instead also completed with the same figure, but would have changed
  the tolerances of every bench.

Later
  With the two-stage VGA the cap cost more than half of the start-up and
  function benches' time in a CI run over its CPU aim, and every corner and
  ramp of the startup bench, and every corner and range of the func bench,
  ran to the end with the step capped at the print step alone, with the
  same vcm and gains within 0.0005 dB. The cap went back to the print step
  (simulator time of the sign-off benches, in doc/results). If the stall
  comes back, a quarter of the print step is the fix that held.
