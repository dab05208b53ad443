CI over 100 CPU-minutes with the repaired VGA
=============================================

Seen
  The shortened benches were measured on the first VGA, and the estimate of
  about 57 CPU-minutes for CI scaled only the five largest benches of the
  run of 2aaa5f4. With the two-stage VGA, ``.ci/run`` on a clean clone of
  5a92a7c took 6731 s of CPU time (112 minutes) and 1019 s of wall
  time on 8 cores. Its sign-off benches of signoff/gazalf.toml ran for
  6058 s (``make ci-time``, doc/results/ci_time.rst), with psrr, vga and
  trim the largest, and func, model, startup and noise, which the estimate
  left out, another 1328 s.

Cause
  Every operating point of the two-stage VGA from scratch needs dynamic gmin
  stepping, and one taken at one gain setting and given at another held the
  new decoder in the old state, so Newton fell back to gmin stepping at
  most settings of a mismatch sample (about 2000 iterations, 5 to 7 s each).
  func and startup are transients from a supply ramp (90 and 70 s a run) and
  were never counted in the budget.

Fix
  Partial. gazalf::gain_nodesets sets the start point's decoder for the
  setting a deck runs, and the vga bench, the psrr bench (one deck a
  setting) and the model bench's filter deck use it, which took the gmin
  steppings of a vga run with mismatch from 3 or 4 to at most one beyond
  its first operating point. CI still misses the 100 CPU-minutes it aims
  at. What is left to try: a cheaper first operating point, which still
  costs 5 to 7 s of gmin stepping in every run; the vga bench's eight
  restarts, each of which parses the whole deck again; and the transient
  steps of func and startup, whose caps were set for the 100 kHz range's
  ramp and hold in both ranges.
