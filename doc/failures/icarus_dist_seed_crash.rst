Testbench crashed in vvp
========================

Seen
  vvp stopped with a segmentation fault inside ``$dist_uniform`` on the
  first search with noise, with no line printed.

Cause
  The seed passed to ``$dist_uniform`` was a variable of an automatic task.
  Icarus 13 writes the seed back through a handle that it cannot resolve
  for an automatic variable.

Fix
  Every seed of the testbench is a module-level integer.
