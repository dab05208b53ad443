Calibration transient slowed by its clock source
================================================

Seen
  A 150 us transient of the whole filter with the logic's view in place took
  4291 time points and about 27 s, the same with the calibration running and
  with every calibration pin held at 0 V. The fixture's 1 MHz PULSE source
  on clk was there in both.

Cause
  Each edge of a PULSE source is a breakpoint, and ngspice restarts from a
  step of a tenth of the edge after each one, so every edge cost some fourteen
  time points, three quarters of the run, whether or not anything followed
  it. Slower edges through the adc_bridge made it worse (16,000 points): the
  bridge's threshold then falls between time points and the steps are
  rejected.

Fix
  In the calibration bench of commit d563bec the fixture held clk at 0 V as
  a plain source, and the calibration bench drove clk with a digital
  oscillator (d_osc), so the clock's edges were events of the logic alone.
  The same transient with no calibration then took 507 points. The bench
  left the tree with the calibration cells (failure note on the calibration
  cells in the top).
