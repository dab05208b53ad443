Offset DAC supply current above its allocation
==============================================

Seen
  The first offset DAC drew 5.5 uA from vdd at tt, against the 2 uA that
  the architecture's budget of the modes gives the DAC.

Cause
  The reference amplifier's bias came from one always-on hv PMOS of 1/60 um
  with its gate on vss. It carried about 1.4 uA, and the tail took twice
  that, while the array and the feeder need only 1.3 uA.

Fix
  Four such PMOS in series (about 0.35 uA). The DAC now draws 2.1 to 2.7 uA
  over the corners. The array and its feeder alone take 1.3 uA, so 2 uA
  cannot be reached with this bias and the figure stands above the
  allocation, well inside the DAC's own limit of 20 uA.
