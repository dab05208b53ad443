.. Written by benches/ci_time.tcl from the run below; do not edit above the kept part.

Simulator time of the sign-off benches
======================================

Run: ``.ci/run`` on commit 5a92a7c, 2026-12-25.

No run records its CPU time, so the seconds below are wall time: for each
run, from the first file written in its folder to the last, to the whole
second. A run is one single-threaded ngspice, or a command bench that runs
ngspice in sequence, so where every run has a core of its own this is the
run's CPU time.

.. csv-table::
   :header: Bench, Runs, Seconds, Seconds a run

   psrr, 72, 1407, 19.5
   trim, 42, 1172, 27.9
   vga, 42, 1132, 27.0
   thd, 36, 633, 17.6
   func, 6, 452, 75.3
   startup, 6, 337, 56.2
   model, 6, 296, 49.3
   stab, 9, 265, 29.4
   noise, 6, 243, 40.5
   op, 3, 46, 15.3
   supply, 2, 40, 20.0
   ac, 6, 35, 5.8
   Total, 236, 6058,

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
CI over 100 CPU-minutes with the repaired VGA). The table at the top of
this file is the CI run with the two-stage VGA; ``.ci/run`` printed its
own CPU time, 6731 s, and its wall time, 1019 s, on 8 cores, over
the 100 CPU-minutes that CI aims at. On a machine of 2 cores that comes to
about 56 minutes, within the 120 that a run may take.
