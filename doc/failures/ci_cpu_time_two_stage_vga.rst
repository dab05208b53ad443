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
  gazalf::gain_nodesets sets the start point's decoder for the setting a
  deck runs, and the vga bench, the psrr bench (one deck a setting) and the
  model bench's filter deck use it. That alone left CI at 112 CPU-minutes
  (CI run of 5a92a7c). Then, with no circuit changed (commit d90df2e): a
  start point leaves out the nodes that need no start (at exactly 0 V, and
  node 1 of each cap_cmim), since ngspice walks every node for each
  .nodeset at every iteration while they hold; the decoder's inner nodes
  start at the level the start point itself shows, where 0.81 of the supply
  had sent 3 of 8 settings into gmin stepping at the slow corner; trim, psrr
  and noise run their trim search, and trim and psrr their runs that share
  its start point, in one ngspice session; noise starts from a start point;
  and func and startup step at their print step. CI took 4408 s (73
  CPU-minutes) and 715 s on 8 cores (CI run of d90df2e), every figure within
  a hundredth of its margin of the run before (doc/results/ci_time.rst).
