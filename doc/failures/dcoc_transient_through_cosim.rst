Calibration transient through d_cosim too slow for CI
=====================================================

Seen
  The dcoc bench runs one calibration of the whole filter on transistors,
  with stage 1 extracted and the logic's RTL inside ngspice through d_cosim,
  then reads the residual output offset. Three attempts, all at tt with
  nominal devices, setting 7 and 10 mV of input offset:

  - A 1 MHz PULSE clock on clk and 1 ns output edges from the logic's
    dac_bridge: the run stopped on a time step too small at the latch
    clock's level shifter, 11 us in.
  - A digital clock (d_osc) and 10 ns output edges: Icarus printed "time
    reversal ... in Icarus Shim VPI" at most clock edges and the case ran
    for over 4 minutes; the log's errors void the run.
  - The same design built with Verilator (ngspice's vlnggen): the run
    completed in 866 s with 41,422 time points, 10,888 of them rejected.
    The search ended at code -206, as the behavioural model gives for
    28.2 mV at the VGA's input, done rose 102 us after cal, and the
    residual was 0.27 mV at the output.

Cause
  Every change of the logic's outputs moves the DAC switches, the level
  shifters' latches and the comparator within nanoseconds, and ngspice
  rejects time steps around each one. d_cosim hands the logic's time
  forward before the analog step is accepted, so a rejected step puts the
  analog behind the logic: Icarus stops on it, and Verilator only warns.

Fix
  None within CI's budget: 72 cases at some 866 s each is about 17
  CPU-hours. The bench (benches/dcoc.tcl of commit d563bec) left the tree
  with the calibration cells, the dcoc_residual row stands in
  signoff/pending, and the logic's own testbench checks the search against
  a behavioural model in CI.
