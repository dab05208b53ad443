Calibration cells in the top: slower runs and lower PSRR
========================================================

Seen
  Commit d563bec put the offset DAC, the comparator and eleven level
  shifters into the top cell, with the logic held in reset, so that every
  bench ran with the DAC at zero correction. Its CI run (stopped before the
  faults check) gave:

  - Every whole-filter run some 3.4 times as long: the sign-off benches
    took 13,210 s against 3,850 s in the CI run of d90df2e (psrr 39.0 s a
    case against 11.8, vga 58.6 against 19.0, func 84.2 against 23.0).
  - psrr_with_vga missed: 64.07 dB against 65 dB at slow, 100 kHz, sample
    1 (65.25 dB without the cells).
  - The model bench stopped at every corner: a crossing it reads was no
    longer found.
  - The power-up runs with vddd absent or late stopped at tt (failure note
    on the power-up run stopped with vddd absent).

Cause
  The DAC adds 218 devices and the shifters 180 to a circuit of some 1,000,
  and a start point twice as many nodesets, whose cost grows with the nodes
  of the whole circuit. The DAC's current sources sit on the VGA's summing
  nodes, where any supply ripple they carry is amplified like the signal;
  that path was not analysed. The model bench's failure was not analysed.

Fix
  None yet. The cells left the top again; each is built and signed off on
  its own bench (make cells, make offset-dac, make comparator), and the
  logic's testbench, reset test and flow run in CI. Putting them back needs
  the DAC's supply rejection at the summing nodes found and mended, and CI
  time found for the bigger circuit.
