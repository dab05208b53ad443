Logic idle inside ngspice
=========================

Seen
  The d_cosim check deck ran to its end with done, latch and every DAC bit
  at 0 and no line from Icarus, although the clock and reset toggled.

Cause
  The compiled design had no timescale, so Icarus counted in seconds and
  ngspice's microseconds never advanced its time.

Fix
  rtl/dcoc.sv and the wrapper carry ```timescale 1ns / 1ps``. A probe
  design that echoes its input vector also showed that ngspice lists a
  vector's bits from the highest, which the wrapper's port order follows.
