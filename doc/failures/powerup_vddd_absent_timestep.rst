Power-up run stopped with vddd absent
=====================================

Seen
  The powerup bench of commit d563bec ramped vdd in 10 us with vddd held at 0 V, or with vddd
  100 us late, and read the outputs and the DAC's code. With the offset DAC
  in place the transient stopped on 'timestep too small' as the supply
  passed 1.3 V (4 us into the ramp). With the DAC replaced by an empty cell
  it ran. The startup bench, with vddd present, ran at every corner.

Cause
  Not found. The stop moves with every change of the numerics: the step
  capped at the print step or a quarter of it, tighter abstol and vntol,
  up to 30, 100 or 300 Newton iterations a step, and half the print step
  with 100 iterations each let some cases through and stopped others, at tt
  or at slow.

Fix
  None. With 100 iterations a step and the step capped at half the print
  step, every case at slow and fast ran (code 0 and the output common mode
  at 1.6426 V and 1.6451 V) and the two at tt stopped. The bench left the
  tree with the calibration cells (failure note on the calibration cells in
  the top), and review M5 stands in signoff/pending.
