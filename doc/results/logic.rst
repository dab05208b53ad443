Calibration logic
=================

Runs on commit 57a81c6, 2026-12-25.

dcoc (rtl/dcoc.sv) finds the offset DAC code that brings the VGA output to
zero. A rising edge of cal starts a successive-approximation search from
the MSB. Each trial code is held for two clocks while the VGA settles, then
the comparator is strobed five times, two clocks apart, and the bit is kept
when most of the five decisions find the output negative (cmp low). After
bit 0, done rises and the code is held until the next cal or rst_n. The
search runs in offset binary and the DAC receives two's complement, so the
reset code, all bits low, is zero correction.

Ports
-----

Every port is on the 1.2 V supply vddd.

.. csv-table::
   :header: Port, Dir, Use

   clk, in, "1 MHz calibration clock"
   rst_n, in, "reset, asserted at once and released on clk through two flip-flops"
   cal, in, "a rising edge starts a calibration, through a two-stage synchroniser"
   cmp, in, "comparator decision, 1 when outp > outn, sampled at the clock edge that ends the latch-high clock"
   latch, out, "comparator latch clock, high for one clock a strobe, low whenever no calibration runs"
   done, out, "high from the end of a calibration until the next cal or reset"
   "dac[8:0]", out, "correction code in two's complement, 0 = zero correction, a larger code moves the output more positive"

.. csv-table::
   :header: Parameter, Value, Meaning

   SETTLE, 2, "clocks from a code change to the first strobe"
   SAMPLES, 5, "strobes a bit (odd), decided by majority"
   SPACING, 2, "clocks from one strobe to the next (at least 2, so the latch resets between strobes)"

A bit takes SETTLE + (SAMPLES - 1) x SPACING + 1 = 11 clocks, so done rises
at most 3 + 9 x 11 = 102 clocks after cal rises (two clocks of synchroniser
and one to start). A cal edge during a search starts it over. A cal held
high while rst_n is released is not an edge, because the synchroniser
resets high. The netlist holds 40 flip-flops, no latch and no
combinational loop (Yosys check: 0 problems).

Results
-------

.. csv-table::
   :header: Figure, Value, Command, CPU seconds

   failed checks of the testbench, 0, make logic, 3.7
   unknown outputs in the reset test, 0, make logic, (in the above)
   clocks from cal to done, 102 (bound 102), make logic,
   residual rms with noise (worst case of five), 1.327 mV, make logic,
   residual worst with noise (1000 calibrations), 3.266 mV, make logic,
   calibration inside ngspice (d_cosim), "codes -206 and 109, as expected", make cosim-check, 0.4
   Verilator lint -Wall, clean, make logic-lint, 0.2
   "violations (router DRC, KLayout rules, antenna, unrouted nets)", 0, make flow, 87
   worst setup slack (slow 78.836 ns; fast 79.525 ns), 78.836 ns, make flow,
   worst hold slack (slow 0.295 ns; fast 0.125 ns), 0.125 ns, make flow,
   "core area (die 123.08 um square, 15147.5 um2)", 7264.9 um2, make flow,
   standard cell area, 3639.7 um2, make flow,
   report readers' unit tests, 11 passed, tclsh tests/flow.test, 0.03

CPU seconds are user plus system of the whole command on two cores. The
flow's wall time was 74 s. make cosim-check runs one ngspice run.

The testbench
-------------

benches/logic/tb_dcoc.sv wraps dcoc in a behavioural VGA, DAC and
comparator. The output is gain x (offset + code x 0.137 mV), with the
offset referred to the VGA input and a gain of 1 at setting 0 and 11.22 at
setting 7 (one step is 1.54 mV at the output there). After a code change
the output settles with a first-order time constant of 100 ns. The
comparator decides at the rising edge of latch on the output plus its own
offset plus Gaussian noise (1.7 mV rms at setting 7, 0.2 mV at setting 0),
drawn once a strobe, since strobes are 2 us apart. Its output is unknown
for 150 ns after that edge, so a sample taken too early shows up as an
unknown. Seeds are fixed.

.. csv-table::
   :header: Case, What is checked

   "offsets -50 to +50 mV in 1 mV steps at settings 0 and 7, comparator offsets of -6 to +2 mV, no noise", "the exact code that a SAR must reach (the largest code leaving the comparator input at or below zero), so within one step below zero; the end code beyond the ±35 mV range; done within 102 clocks; 45 strobes"
   "settling time constant of 300 ns, offsets -35 to +35 mV", "the same"
   "cal raised again after done, and during a search", "done falls, code held while done is high, the new search ends right"
   "rst_n during a search", "zero correction, latch low and done low at once; nothing moves after release"
   "cal held high through reset", "no search starts"
   "200 searches with noise, each at settings 0 and 7 with ±28.2 mV (10 mV at the filter's input) and ±2 mV of comparator offset, and one at 3 mV", "mean residual inside the noiseless window; residual rms at most the noiseless rms plus 1 mV in quadrature"
   "always", "no unknown output at any clock, latch low whenever no calibration runs"

The residual is taken at the comparator's threshold (output offset plus
comparator offset), where a noiseless SAR leaves it between one step below
zero and zero. With noise, at setting 7:

.. csv-table::
   :header: Offset (mV), Comparator offset (mV), Mean (mV), Rms (mV), Worst (mV), Noiseless rms (mV), Output offset worst (mV)

   28.2, 2, -0.759, 1.206, 3.222, 0.890, 5.222
   -28.2, -2, -0.920, 1.327, 3.211, 0.911, 3.635
   3.0, 0, -0.809, 1.227, 3.266, 0.886, 3.266

At setting 0 the residual stays within 0.34 mV. The output offset is the
residual less the comparator offset, so the comparator's full 2 mV of the
unfavourable sign put one search in 200 at 5.22 mV, over the 5 mV limit
that the transistor-level bench applies without noise (failure note on the
residual with noise).

The reset test (benches/logic/tb_dcoc_reset.sv) drives every input to X,
then each of the eight values of clk, cal and cmp, asserts rst_n with no
clock edge and counts unknown output bits, again after three clocks in
reset and four after release, and over 20 clocks after a release from an
unknown state. It also counts outputs not at zero correction as failures.

Samples and settling
--------------------

``make logic-samples`` (26 CPU seconds) runs the same testbench with other
counts. At setting 7, worst of the three noise cases:

.. csv-table::
   :header: Settle, Samples, Clocks, Residual rms (mV), Residual worst (mV), Failed checks

   2, 1, 30, 1.882, 5.385, 3
   2, 3, 66, 1.423, 4.977, 1
   2, 5, 102, 1.327, 3.266, 0
   2, 7, 138, 1.177, 3.259, 0
   2, 9, 174, 1.140, 3.453, 0
   1, 5, 93, 1.265, 3.373, 0
   1, 7, 129, 1.219, 3.912, 0

Five samples are the fewest that keep noise within its 1 mV allocation, and
seven or nine add 36 or 72 clocks for less than 0.2 mV of rms. Two clocks
of settling leave e^-6.7, under 0.5 mV of the largest step (the MSB, 394 mV
at setting 7), at the first strobe for a time constant up to 300 ns, which
covers the VGA's closed-loop pole (7 fc at setting 7, about 45 ns) with the
shifters and the DAC in front of it. One clock also passed here, because
the majority outvotes a first strobe taken before settling, but it keeps no
margin for a slower DAC.

Inside ngspice
--------------

rtl/dcoc_cosim.sv gives d_cosim one input and one output vector:
``in = {clk, rst_n, cal, cmp}`` and ``out = {done, latch, dac[8:0]}``. ngspice
lists a vector's bits from the highest, so an instance reads
``adut [clk rst_n cal cmp] [done latch d8 ... d0] dut`` with
``.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dcoc"]``.
``make cosim`` compiles it. benches/dcoc_cosim_check.sp runs the logic through
adc_bridge and dac_bridge at vddd levels against a B-source VGA (setting 7,
100 ns settling) and a d_dff comparator clocked by latch. Offsets of +28.2
and then -15 mV give codes -206 and 109, the floor of -offset / step, in
0.4 s of CPU.

The flow
--------

flow/run.sh (``make flow``) runs rtl/dcoc.sv through the stock flow under
build/flow with flow/config.mk: read_slang, CORNERS = slow fast with the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 10 MHz clock,
20% of the period as input and output delay, set_timing_derate -early 0.95
-late 1.05, setup and hold margins of 0.1 ns, CTS_CLUSTER_SIZE 8,
CTS_BUF_DISTANCE 100, tracks of 0.48 x 0.42 um on Metal1 to Metal5 with a
layer adjustment of 0.3, fill cells without decaps, metal density fill,
and 45% core utilisation. After the flow it runs the kit's minimal KLayout
deck, reads slack at each corner with openroad from the final database and
its SPEF, and counts violations from the router's DRC report, the KLayout
report, check_antennas and nets without wires. A missing or unreadable
report stops it. The KLayout deck's 13 global density and coverage rules,
which judge a whole chip after fill, are printed as density_rules_unmet and
not counted (failure note on density rules).

Planted fault
-------------

tests/faults/dcoc_stops_early.patch ends the search after bit 1. Applied to
a copy of the commit, ``tclsh benches/logic.tcl`` reports failures = 1395 (wrong codes and
40 strobes a calibration instead of 45), with reset_unknowns = 0.

For integration
---------------

- A permanent half-unit current does not centre the residual. A search
  that nulls the output ends with it between one step below zero and zero
  whatever constant the DAC adds. Switching a half-unit current in the
  positive direction on with done, so that it is off during the search and
  on while the code is held, would move the residual to within half a step
  either side of zero.
- The architecture asks dcoc to ignore cal and hold done low while pd is
  high (design review P4). dcoc has no pd port yet.
- A cal that is already high when rst_n is released starts nothing. It must
  fall and rise again.
