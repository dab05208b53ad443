Operating point of a mismatch sample failed
===========================================

Seen
  One psrr mismatch sample at the typical corner stopped with a failed
  operating point, which voids the run.

Cause
  With gmin at its default, the high-impedance fold and cascode nodes of an
  ota with mismatch gave the operating-point search no path to converge.

Fix
  The configuration's spice options set gmin = 1e-10 for every bench. This
  conductance is added across device junctions, where it is small against
  every conductance of the design.
