Model cutoff 15% above the transistors
======================================

Seen
  The first model bench at tt put the model's cutoff at code 8 15.1% above
  the transistors' in the 500 kHz range and 14.7% in the 100 kHz range, in
  every stage alike. With the kit's tune PMOS put back into the model
  stages, the error fell to 0.3%.

Cause
  The block run of the tune PMOS held its drain 1 mV either side of the
  source with voltage-controlled sources of gain 0.001, written against
  vcm. They gave 1.65 mV, so the conductance read from the 2 mV span was
  1.65 times too high. An AC check of one device, Verilog-A against the
  kit's PMOS at the same gate voltage, showed the same factor.

Fix
  Independent 1 mV sources set the drain. The model's cutoff then lies
  within 0.5% of the transistors' at tt, slow and fast in both ranges.

Check
  model (model_cutoff), and the fit tests of tests/fit.test.
