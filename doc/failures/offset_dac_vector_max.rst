Offset DAC bench: max and min of a vector rejected
==================================================

Seen
  The first run of the offset DAC's bench printed "no such function as
  max" and left dnl_max_lsb, inl_max_lsb, icm_max_na and the supply currents
  empty, while the figures from plain arithmetic came out.

Cause
  The kit's model files define two-argument .func max and min. In the
  control section those hide ngspice's own functions of one vector.

Fix
  The bench takes vecmax and vecmin, which nothing in the kit redefines. A
  figure left empty is not a number, so gazalf::log_figures stops the record
  on it.
