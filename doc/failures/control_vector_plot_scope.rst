Sweep end lost after the first analysis
=======================================

Seen
  A first version of the shortened vga deck logged "&fstop: no such
  variable" at every setting after the first, and ngspice ran those sweeps
  with its default parameters.

Cause
  ``let`` makes a vector of the current plot. The deck computed the sweep's
  end once before its loop, and the first ``ac`` made a new plot current,
  in which the vector was not found.

Fix
  The sweep ends at a fixed 1 MHz. A vector that a loop reads after an
  analysis must be made inside the loop, or be a .csparam, which lives in
  the constants plot.
