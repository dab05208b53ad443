Comparator idle current from a metastable latch
===============================================

Seen
  A comparator run with clk held low from the start drew 0.6 mA from vdd,
  where the runs with a strobe drew under 1 nA with clk low.

Cause
  The operating point solved the set-reset latch after the regenerative
  stage at its metastable point, both NAND outputs near half of vdd and
  both gates conducting. The circuit is exactly symmetric and a transient
  has no noise, so nothing moved it off that point.

Fix
  Every run strobes the comparator before it reads q or the current. The
  idle run strobes once and then holds clk low for 19 us, and the offset
  search reads q 200 ns after its strobe. On silicon, mismatch and noise
  settle the latch at power-up, and its state then is of no consequence.
