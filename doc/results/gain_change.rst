.. Written by benches/record_gain_change.tcl from the run below; do not edit.

Settling after a gain change on transistors
===========================================

Run: ``make gain-change`` on commit 821315b, 2026-12-25.

The tt corner at code 8, with a tone at a fifth of the nominal cutoff of
1.20 Vpp differential at setting 7 and 0.107 Vpp at setting 0 (500 kHz range).
The three gain pins step together between setting 0 and setting 7, from one
source through 1 kOhm per pin with 1 ns edges. Each change is made once at a
rising zero crossing of the output and once at its positive peak. The error is
the differential output against a sine with its 2nd to 5th harmonics fitted
over the last tone period before the next change, and settling is counted
from the pin edge to the last time the error leaves 1% of that sine's
amplitude. The glitch is the largest error after a change at the zero
crossing, where the ideal output does not jump. The common-mode excursion is
taken against the mean over a tenth of a period before the change, and
settles when it stays within 1 mV. Both are the larger of the two changes in
each direction.

.. csv-table::
   :header: Range, Change, "Settling to 1%, zero crossing (ns)", "Settling to 1%, peak (ns)", Largest glitch (mV), Common-mode excursion (mV), Common-mode settling to 1 mV (ns)

   100 kHz, 0 to 7, 0, 202, 0.75, 6.4, 244
   100 kHz, 7 to 0, 0, 161, 0.30, 41.1, 238
   500 kHz, 0 to 7, 0, 204, 3.74, 6.4, 240
   500 kHz, 7 to 0, 8, 159, 1.48, 41.1, 238
