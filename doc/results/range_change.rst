.. Written by benches/record_range_change.tcl from the run below; do not edit.

Settling after a range change on transistors
============================================

Run: ``make range-change`` on commit ba5f224, 2026-12-24.

The tt corner at code 8 and gain setting 0, with a 10 kHz tone of
0.81 Vpp differential at the output. The range pin steps from the 500 kHz range
to the 100 kHz range and back 100 us later, each switch on a rising zero
crossing of the input tone. The error is the differential output against a
run held at the new range, and settling is counted from the switch to the
last time the error leaves the band of 1% or 0.1% of 1.6 V.
The common mode is taken against its mean over the 10 us before the switch.

.. csv-table::
   :header: Switch, Largest error (mV), Settling to 1% (us), Settling to 0.1% (us), Common-mode excursion (mV)

   500 kHz to 100 kHz, 144.9, 5.9, 16.1, 0.28
   100 kHz to 500 kHz, 119.9, 1.2, 3.2, 0.29
