.. Written by benches/ci_time.tcl from the run below; do not edit above the kept part.

Simulator time of the sign-off benches
======================================

Run: ``.ci/run`` on commit 2b553e8, 2026-12-25.

No run records its CPU time, so the seconds below are wall time: for each
run, from the first file written in its folder to the last, to the whole
second. A run is one single-threaded ngspice, or a command bench that runs
ngspice in sequence, so where every run has a core of its own this is the
run's CPU time.

.. csv-table::
   :header: Bench, Runs, Seconds, Seconds a run

   vga, 42, 1155, 27.5
   psrr, 72, 1102, 15.3
   thd, 36, 998, 27.7
   trim, 42, 762, 18.1
   model, 6, 328, 54.7
   stab, 9, 312, 34.7
   func, 6, 251, 41.8
   startup, 6, 200, 33.3
   noise, 6, 131, 21.8
   flow, 1, 108, 108.0
   supply, 2, 74, 37.0
   op, 3, 73, 24.3
   ac, 6, 35, 5.8
   logic, 1, 6, 6.0
   Total, 238, 5535,

.. Kept by hand below. benches/ci_time.tcl carries this part over unchanged.

Shortened benches against 2aaa5f4
---------------------------------

The same five benches ran with the same command on the tree of commit
2aaa5f4, in a copy of its own built by ``make netlist model layout
lvs-netlist extract``. Both runs had cores 0 to 3 of an 8-core machine
(under ``taskset -c 0-3``), with nothing else of ours running. The run of
2aaa5f4 took 7916 s by the count above and 7921 s of CPU time (user and
system, over the whole command), and the run of 3a349ec 3469 s and 3484 s.

.. csv-table:: Seconds by bench
   :header: Bench, Runs, 2aaa5f4 (s), 3a349ec (s)

   thd, 36, 1672, 590
   stab, 9, 1646, 194
   vga, 42, 1737, 521
   psrr, 72, 1454, 1156
   trim, 42, 1407, 1008
   Total, 201, 7916, 3469

The table below takes each locked row of these benches at its least-margin
case in the run of 2aaa5f4 (where its figure lies nearest its limit) and
reads the same case in the run of 3a349ec. The margin is the old figure's
distance to the limit. No figure moved by as much as a tenth of its margin,
and the least-margin case of every row stayed the same. Seconds are those of
that case's run folder. The stretch rows psrr_stretch and thd_stretch are
those of psrr and thd against 55 dB and -70 dBc. cutoff_untuned has no limit
and read -16.875% to 25.388% in both runs.

.. csv-table:: Figures at the least-margin case
   :header: Bench, Row, Case, 2aaa5f4, 3a349ec, Margin, 2aaa5f4 (s), 3a349ec (s)

   thd, thd, "fast code=15 range=1", -74.5529 dBc, -74.5524 dBc, 14.55 dB, 47, 15
   thd, thd_stretch, "fast code=15 range=1", -74.5529 dBc, -74.5524 dBc, 4.553 dB, 47, 15
   thd, thd_mismatch, "slow code=0 range=1 sample 6", -64.8686 dBc, -64.8739 dBc, 4.869 dB, 42, 15
   thd, thd_vga, "slow gain=7 range=1", -79.3887 dBc, -79.3809 dBc, 19.39 dB, 46, 16
   stab, pm_dm, "slow range=0", 61.8541 deg, 61.8452 deg, 16.85 deg, 197, 23
   stab, pm_cm, "fast range=1", 81.2638 deg, 81.2641 deg, 36.26 deg, 178, 22
   stab, pm_bias, tt, 67.9244 deg, 67.8883 deg, 22.92 deg, 171, 22
   vga, vga_gain, "slow range=1", 0.452308 dB, 0.452308 dB, 0.04769 dB, 47, 13
   vga, vga_step, "fast range=1 sample 4", 0.0608398 dB, 0.0608398 dB, 0.1392 dB, 43, 13
   vga, vga_cutoff_shift, "fast range=1", 0.031113 %, 0.031113 %, 1.969 %, 47, 13
   vga, vga_loop_gain, "fast range=0", 25.8497, 25.8497, 5.850, 38, 13
   psrr, psrr, "fast range=0 sample 1", 55.4644 dB, 55.4644 dB, 10.46 dB, 23, 16
   psrr, psrr_stretch, "fast range=0 sample 1", 55.4644 dB, 55.4644 dB, 0.4644 dB, 23, 16
   trim, cutoff_trimmed, "fast range=1 sample 2", 5.26432 %, 5.26432 %, 2.736 %, 34, 21
   trim, tune_monotonic, "slow range=0", 2.58638 %, 2.58639 %, 2.486 %, 67, 36
   trim, gain_trimmed_min, "fast range=1", 8.66068 dB, 8.66068 dB, 0.1607 dB, 50, 28
   trim, gain_trimmed_max, "slow range=0", 9.36068 dB, 9.36068 dB, 0.1393 dB, 67, 36

The largest change against its margin is that of pm_bias, 0.036 deg of
22.9 deg. The phase margins moved because stab sweeps ten points a decade
where it swept twenty, and the THD figures because thd steps a tone period
in 250 steps where it took 500. The other figures moved only as far as their operating points,
solved again from a start point, differ within ngspice's tolerances.

CI on a clean clone of 2aaa5f4 (``.ci/run``) took about 133 CPU-minutes, of
which these five benches took 7619 s of simulator time: thd 2054 s, stab
1765 s, vga 1671 s, psrr 1317 s and trim 812 s. Scaled bench by bench with
the ratios of the first table, they come to about 3060 s (thd 725, stab 208,
vga 501, psrr 1047, trim 582), which puts CI near 57 CPU-minutes. That is an
estimate from these two runs, not a run of CI.

With the two-stage VGA
----------------------

That estimate did not hold. It scaled only the five benches above, and the
two-stage VGA's operating points cost more in every deck (failure note on
CI over 100 CPU-minutes with the repaired VGA). ``.ci/run`` on commit
5a92a7c, the first with the two-stage VGA, printed its own CPU time, 6731 s
(112 minutes), and its wall time, 1019 s, on 8 cores, over the 100
CPU-minutes that CI aims at.

Shortened on the two-stage VGA
------------------------------

Commit d90df2e changed how the benches reach their operating points and how
many times they parse a deck, and nothing in the circuits:

- A start point leaves out the nodes that Newton needs no start for: nodes
  at exactly 0 V (held by a source, or floating but for ngspice's rshunt,
  such as the extraction's unconnected metal and the resistors' thermal
  nodes) and node 1 of each cap_cmim, which follows its terminal through
  55 mOhm. ngspice walks every node of the circuit for each .nodeset at every
  iteration in which the nodesets hold, so these had cost about half of
  every analysis's operating point.
- The VGA decoder's inner nodes that sit a threshold under their stack's
  output start at that level as the start point itself shows it, where a
  fixed 0.81 of the supply had put Newton into gmin stepping at 3 of the 8
  settings at the slow corner.
- trim, psrr and noise run their trim search, and trim its runs at -40, 27
  and 85 C and psrr its setting-0 runs, in one ngspice session on one parsed
  deck (ngspice in pipe mode, driven by benches/lib/bench.tcl); noise starts
  from a start point and runs setting 7 from one with the decoder set, where
  every one of its probes and its setting-7 run had been gmin stepping.
- func and startup cap their step at the print step, where a quarter of it
  had taken three times as long (failure note on the start-up run stopped
  at the slow corner).

``.ci/run`` on a clean clone of d90df2e printed a CPU time of 4408 s (73
minutes) and a wall time of 715 s on 8 cores; on a machine of 2 cores that
comes to about 37 minutes.

.. csv-table:: Seconds by bench, CI runs of 5a92a7c and d90df2e
   :header: Bench, Runs, 5a92a7c (s), d90df2e (s)

   psrr, 72, 1407, 852
   vga, 42, 1132, 800
   trim, 42, 1172, 664
   thd, 36, 633, 617
   stab, 9, 265, 231
   model, 6, 296, 225
   func, 6, 452, 138
   startup, 6, 337, 115
   noise, 6, 243, 81
   op, 3, 46, 51
   ac, 6, 35, 40
   supply, 2, 40, 36
   Total, 236, 6058, 3850

Every row of signoff/gazalf.toml was read at every case of the two CI runs.
Its least-margin case is the same in both, with the same figure to the digits
printed, except in the rows below; no figure of any case moved by as much as
a hundredth of its row's margin (the margin being the distance of the row's
worst figure in the run of 5a92a7c to its limit).

.. csv-table:: Rows with a figure that moved
   :header: Row, Case of the largest change, 5a92a7c, d90df2e, Margin

   function, "fast range=1", 8.7139 dB, 8.71349 dB, 0.2093 dB
   function_typical, "tt range=0", 8.9456 dB, 8.94543 dB, 0.4456 dB
   thd_vga, "slow gain=7 range=0", -123.227 dBc, -123.106 dBc, 48.82 dB
   thd, "fast code=0 range=0", change of 0.0002 dB, , 15.92 dB
   thd_mismatch, "slow code=0 range=1 sample 3", change of 0.0001 dB, , 4.824 dB
   pm_bias, tt, 67.8886 deg, 67.8885 deg, 22.89 deg
   model_cutoff, "slow range=1", change of 1e-06 %, , 2.559 %
   vga_cutoff_shift, "slow range=1", change of 1e-06 %, , 1.693 %

The func and startup figures moved with the step cap; the THD figures and
pm_bias because their operating points, solved again from a start point
with fewer nodesets, differ within ngspice's tolerances. The comparison was
made by a script outside the project on the two runs' report.json and
values.csv.

With the calibration logic
--------------------------

The table at the top is the CI run of commit 2b553e8, which adds the
calibration logic's testbench and reset test (logic) and its flow (flow) to
the sign-off and leaves every circuit as in d90df2e. Its ``.ci/run`` printed
6354 s of CPU time (106 minutes) and 1079 s of wall time on 8 cores, over
the 100 CPU-minutes that CI aims at, and about 53 minutes on 2 cores.

The machine was slower in that run than in the run of d90df2e. The
operating point of one psrr start deck (slow, 100 kHz, sample 1 of the run
of 5a92a7c, ngspice alone on one core) took 5.37 s of user time before the
run of d90df2e and 8.11 s just after the run of 2b553e8, and the func bench
at fast, run alone on two cores just after it, took 48.0 s a case on the
tree of d90df2e and 46.1 s on 2b553e8, against 28.7 s in the morning. At
the morning's speed the benches above would come to some 3,700 s and the
run to about 73 CPU-minutes, as in d90df2e with the logic's 114 s and its
flow's 154 s of CPU time added. That is an estimate, not a run.

The offset calibration's cells, put into the top in commit d563bec, made
every whole-filter run some 3.4 times as long (13,210 s of benches in its CI
run, stopped before the faults check), and left the top again (failure note
on the calibration cells in the top).
