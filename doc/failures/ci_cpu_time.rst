CI over 100 CPU-minutes
=======================

Seen
  ``.ci/run`` on a clean clone of commit 2aaa5f4 took about 133 CPU-minutes
  (1278 s wall on 8 cores). Of that, the simulator spent 2054 s in thd,
  1765 s in stab, 1671 s in vga, 1317 s in psrr and 812 s in trim. CI must
  stay under 100 CPU-minutes, and more VGA devices and analyses are still to
  come.

Cause
  Every analysis of a plain deck found its operating point from scratch, by
  dynamic gmin stepping (some 1780 Newton iterations, 4 to 7 s): 40 times in
  a stab run, 8 times in vga and twice in thd. Each change of a parameter
  also cost a reset, which parses the deck again (1.2 s), and the command
  benches ran one reset for each code of a sweep. thd simulated eight tone
  periods at 500 steps each to read the last four, stab swept 10 Hz to
  2 GHz at 20 points a decade, and psrr swept 1 kHz to 10 MHz to read
  100 kHz. The pm_bias row, which names no range, ran the whole stab deck a
  third time at each corner to read its bias and servo loops.

Fix
  A deck now solves its operating point once, writes it with ``print all``
  and sources itself again through benches/lib/restart.tcl with every node
  as .nodeset, so its later operating points converge in some 20
  iterations. Pins are set through their sources' DC levels with ``alter``
  in place of ``alterparam`` and ``reset``. thd runs five periods at 250
  steps and reads the last two. stab sweeps to 1 GHz at 10 points a decade,
  and runs its bias and servo loops only in the pm_bias run and its other
  loops only in the runs with a range. psrr runs at 100 kHz alone (``make
  sweep-psrr`` still sweeps), and the probes read for a cutoff start 2.5
  decades under it. On the same four cores the five benches took 3484 s of
  CPU time on commit 3a349ec against 7921 s on 2aaa5f4, and the figure of
  each locked row at its least-margin case moved by less than a tenth of its
  margin. Both are recorded in "Simulator time of the sign-off benches",
  section "Shortened benches against 2aaa5f4", with an estimate of about
  57 CPU-minutes for CI.
