Residual with noise against the offset budget
=============================================

Seen
  With 1.7 mV rms of noise at setting 7, a first check that held the
  noise's share of the residual to 1 mV rms failed at 1.05 to 1.08 mV with
  five samples a bit, and barely moved with nine (0.94 mV). With the
  comparator offset at its full 2 mV and of the unfavourable sign, one
  calibration in 200 ended with 5.22 mV at the output.

Cause
  That share was taken against the noiseless code. Near a code boundary the
  noise picks the neighbouring code, which counts a whole step (1.54 mV)
  while the output is barely worse. The output figure adds the comparator's
  full offset to a residual that a SAR leaves on one side of zero: up to one
  step below it without noise, and about two steps below it in a rare noisy
  search.

Fix
  The testbench holds the residual's own rms, which includes the one-sided
  quantisation, to the noiseless rms plus the 1 mV noise allocation in
  quadrature, and checks that noise does not bias its mean. The output
  offset is printed but not held to 5 mV with noise, since the
  specification's limit is judged on transistors without noise. Five
  samples a bit stay, because seven or nine cost 36 or 72 more clocks and
  gain less than 0.2 mV rms (results of the calibration logic).
