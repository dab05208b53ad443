.. Written by benches/comparator.tcl from the run below; do not edit.

The comparator alone
====================

The comparator reads the sign of outp - outn during an offset calibration.
It is a double-tail latch: a dynamic preamplifier (input pair M1P/M1N on a
weak tail switch, fp and fn precharged to vdd) drives a cross-coupled latch
through the reset devices MRP/MRN, and a NAND set-reset latch holds q from
one rising clock edge to the next. While clk is low, fp and fn sit at vdd,
outp and outn at vss, and both tails are off, so the comparator draws only
leakage and puts no charge on the filter's outputs. Every device is
sg13_hv. The devices and the reason for each size are in the table of
xschem/comparator.tcl.

.. csv-table:: Ports
   :header: Port, Level, Meaning

   "inp, inn", "1.5 to 1.8 V", "the filter's outputs outp and outn"
   clk, 0 / vdd, "latch clock: low resets and idles, a rising edge decides"
   q, 0 / vdd, "high when inp > inn at the last rising edge, held until the next"
   "vdd, vss", "3.3 V, 0 V", supply

Run: ``make comparator`` on commit 928192d, 2026-12-25:
45 ngspice runs (546 strobes in the offset sessions), 297 CPU seconds.

Each input is driven through 1 kOhm and 2 pF, clk through 1 kOhm with 1 ns
edges at 1 MHz, and q drives 10 fF. The decision and delay are taken on
nominal devices with 0.1 mV of input after a strobe on 100 mV of the other
sign, at input common modes of 1.5 and 1.8 V. Kickback is the differential
voltage across the inputs less that of the sources, over the strobe and the
half period after each clock edge. The idle current is read 19 us after the
last strobe, and the average over one whole period at 1 MHz. The clock's
current is what its driver supplies at 1 MHz. The input capacitance is
that of one input at 1 MHz with clk low, as the filter's output sees it in
use, on top of its 2 pF load.

.. csv-table:: Nominal devices, worst of the four cases
   :header: Corner, Wrong decisions, Delay (ns), Kickback peak (mV), Kickback after 100 ns (mV), Kickback with clk low (uV), fp over vdd (mV), Idle (nA), Average at 1 MHz (uA), Clock driver (uA), Input capacitance (pF)

   tt, 0, 44.2, 1.310, 3.50e-03, 2.50e-04, 99, 0.48, 24.69, 0.192, 0.614
   slow, 0, 39.9, 0.927, 3.63e-04, 2.63e-04, 84, 0.41, 19.74, 0.173, 0.609
   fast, 0, 45.6, 1.722, 4.25e-03, 2.56e-04, 120, 1.06, 29.48, 0.211, 0.619

The offset is the differential input at which q turns high, found by
bisection from plus and minus 10 mV in 11 steps (10 uV) at 1.65 V of common
mode. A memory check follows on each sample: 0.1 mV beyond its offset after
100 mV of the other sign, both ways. The kickback of those strobes is the
worst of the samples, with their own mismatch.

.. csv-table:: Input-referred offset with mismatch, seeds 1 up to the sample count
   :header: Corner, Samples, Mean (mV), Sigma (mV), Worst (mV), Memory checks failed, Kickback peak (mV), Kickback after 100 ns (mV)

   tt, 30, -0.136, 0.476, 1.216, 0, 1.561, 3.68e-02
   slow, 6, 0.036, 0.384, 0.542, 0, 1.055, 9.58e-03
   fast, 6, 0.005, 0.377, 0.542, 0, 1.967, 1.43e-02

Offsets at tt by seed (mV): -0.3662, -0.2490, 0.4248, -0.2002, -0.0342, 0.5322, -0.2197, -0.8447, -1.2158, 0.1611, 0.4541, 0.4834, 0.3564, 0.3369, 0.2295, -0.6689, 0.1416, -0.6396, 0.0928, -0.1221, 0.0928, -0.7666, -0.0732, -1.1670, -0.2979, -0.3857, -0.3271, 0.4150, -0.2002, -0.0146.

Every target was met: no wrong decision or memory, delay at most 200 ns,
kickback under 0.5 mV from 100 ns after each clock edge (with and without
mismatch) and under 1 uV with clk low, idle current at most 10 nA and
offset sigma at most 0.7 mV at tt.
