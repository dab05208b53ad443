.. Written by benches/comparator.tcl from the run below; do not edit.

The comparator alone at the crossings of the corners
====================================================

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

Run: ``make comparator-crossings`` on commit 928192d, 2026-12-25:
5 ngspice runs (0 strobes in the offset sessions), 37 CPU seconds.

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

   ff_3v0_hot, 0, 45.3, 1.755, 3.98e-03, 2.62e-04, 95, 0.88, 21.86, 0.173, 0.621
   ss_3v0_cold_fast_passives, 0, 37.2, 1.022, 1.97e-04, 2.60e-04, 93, 0.41, 18.54, 0.161, 0.605
   ff_3v6_hot_slow_passives, 0, 49.0, 1.596, 4.25e-03, 2.60e-04, 108, 1.06, 31.46, 0.225, 0.623
   sf, 0, 44.9, 1.118, 3.63e-03, 2.50e-04, 101, 0.49, 25.58, 0.192, 0.613
   fs, 0, 43.2, 1.549, 3.76e-03, 2.56e-04, 96, 0.48, 23.71, 0.192, 0.616

Every target was met: no wrong decision or memory, delay at most 200 ns,
kickback under 0.5 mV from 100 ns after each clock edge and under 1 uV
with clk low.
