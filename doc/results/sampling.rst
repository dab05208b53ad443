.. Written by benches/record_sampling.tcl from the run below; do not edit.

Outputs sampled by a SAR ADC on transistors
===========================================

Run: ``make sampling`` on commit 821315b, 2026-12-25.

The tt corner at code 8. Each output drives a sampling network of 100 Ohm and
2 pF to ground. It tracks for the first 500 ns of every 1 us and is reset to
1.65 V for the rest, and the capacitor is sampled as its switch starts to open.
The plain load is 2 pF per side at all times, sampled at the same instants.
Both records hold 128 samples of a tone scaled for 1.6 Vpp differential on the
plain load, at 23.438 kHz in the 100 kHz range and 101.562 kHz in the 500 kHz range
(an odd number of periods). A sine with its 2nd to 7th harmonics and a
constant is fitted to each record by least squares. The gain is the
fundamental against the differential input, the delay is the ADC's
fundamental behind the plain load's, and the residual is the rms of what the
fit leaves. The VGA's lag is that of the outputs' fundamental behind the one
at the VGA's input (o3p, o3n), in the same run.

.. csv-table::
   :header: Range, Setting, "Gain, plain (dB)", "Gain, ADC (dB)", Delay (ns), "THD, plain (dBc)", "THD, ADC (dBc)", "Residual, plain (uV)", "Residual, ADC (uV)", "VGA lag, plain (ns)", "VGA lag, ADC (ns)"

   100 kHz, 0, 8.943, 8.943, 0.19, -85.6, -85.7, 0.01, 0.10, 22.1, 22.3
   100 kHz, 7, 29.944, 29.944, 0.19, -122.5, -108.3, 0.01, 0.64, 71.1, 71.3
   500 kHz, 0, 8.946, 8.946, 0.14, -88.8, -89.7, 0.00, 1.19, 22.1, 22.3
   500 kHz, 7, 29.943, 29.943, 0.15, -115.7, -103.1, 0.02, 1.25, 71.2, 71.4
