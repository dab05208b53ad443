Two-stage VGA without an operating point
========================================

Seen
  The first two-stage VGA ran its output common-mode loop through both
  stages: the CMFB amplifier set the first stage's sinks, and the second
  stage's loads were fixed. On the VGA alone (bias from a current source,
  inputs at 1.65 V) ngspice's operating point failed in dynamic gmin
  stepping, true gmin stepping and source stepping, and only the transient
  operating point found the solution, after some 4300 iterations and 15 s.
  The whole filter did the same in every deck (``signoff sim
  signoff/gazalf.toml vga --corner tt --samples 0`` took 150 s a run
  against 55 s before). Given the node voltages of that solution as
  .nodeset, Newton converged in 16 iterations, so the solution was sound.

Cause
  With both feedback loops closed, the output common mode reaches the
  pair's inputs through Rf, and when the tail leaves saturation a higher
  input common mode gives more pair current, a lower first-stage output and,
  through the inverting second stage, a higher output: a positive
  common-mode path beside the CMFB loop. At the operating point it is
  negligible, but along the gmin and source steps it bent the solution path
  back on itself. With the DM feedback replaced by sources that carry only
  the differential output, or with the CM loop opened, the operating point
  converged in 200 to 1300 iterations. The same path could hold a part at
  power-up with its pair cut off, because the sinks could take less than a
  whole fold source.

Fix
  The first stage got a common-mode loop of its own: M4P and M4N copy the
  second stage's current at an eighth, and the fold sources follow that copy
  (MXS, MXM, MPF), so the first stage's output common mode is held inside
  the stage. The output's CMFB now sets the second stage's loads alone. The
  operating point converges in dynamic gmin stepping (about 1000 iterations
  on the VGA alone), and the vga bench at tt is back to about 70 s a run.
  The first stage's loop leaves the cell at cmo1/cmi1, so stab opens it in
  place.
