Sign-off run over its 30-minute aim with the VGA
================================================

Seen
  With the VGA in, the sign-off rows of signoff/gazalf.toml took 2031 s in a
  full ``make test`` on the tree of commit 9c0c59a, which put the whole of CI
  near 38 minutes on 8 cores against its aim of 30. The trim bench alone
  took about 5700 core-seconds and psrr about 3100.

Cause
  Every ngspice run found its operating point from scratch: direct Newton
  fails on the whole filter, and dynamic gmin stepping takes some 1700
  iterations, about 3 s of a probe run's 5 s. The trim bench also swept all
  16 codes in every mismatch sample, though a sample is read only for the
  trimmed cutoff, and psrr and trim find their codes by runs of their own.

Fix
  The command benches trim and psrr first solve each case's operating point
  once (bench::start_point, at the first probe's range, code and 27 C) and
  give it to every later deck of the case as .nodeset; those operating
  points then converge in some 20 iterations to the same solution (node
  voltages within 0.2 uV of a run from scratch at codes 0 and 15, tt). A
  mismatch sample of trim finds its code by bisection alone and sweeps no
  range. The figures of a tt run with two samples and of a slow psrr run
  with two samples matched those before to the last printed digit or
  within 1e-5 relative, and a trim case took 30 to 70 s in place of 46 to
  133 s. In the CI run of c9541f4 the sign-off rows took 1253 s and CI
  1554 s. No row, corner or sample count changed.
