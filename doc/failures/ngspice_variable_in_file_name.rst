Loop variable swallowed by a file name
======================================

Seen
  The first vga bench wrote no raw file, and ngspice logged "setting.raw:
  no such variable" at each setting.

Cause
  In a control block, ngspice reads ``$setting.raw`` as a variable named
  ``setting.raw``. The bench also saved stage 3's outputs under the core's
  path, where they are ports of gazalf_open and have the wrapper's names
  (xdut.o3p).

Fix
  The file name is written ``vga_g{$setting}.raw``, and the nodes are saved
  as xdut.o3p and xdut.o3n.
