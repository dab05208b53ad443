.. Written by benches/record_vga_alone.tcl from the run below; do not edit.

The VGA alone over corners, temperature and supply
==================================================

Run: ``make vga-alone`` on commit 821315b+changes, 2026-12-25.

The VGA with the bias cell, its inputs driven at the common mode, 2 pF on
each output, AC at 1 kHz. The share is the switch's drop over its
resistor's: the switch of Rf(0) and Rf(7), and the always-on switch in
series with Rin. The gain at setting 0 is -0.125 dB by design, because Rin
is 1.44% above Rf(0) to centre the whole at 9 dB.

.. csv-table::
   :header: Corner, Gain setting 0 (dB), Gain setting 7 (dB), Share of Rin (%), Share of Rf(0) (%), Share of Rf(7) (%)

   tt, -0.1414, 20.8560, 0.354, 0.354, 0.344
   slow, -0.1407, 20.8515, 0.475, 0.477, 0.403
   fast, -0.1426, 20.8551, 0.336, 0.336, 0.339
   ss_3v0_hot, -0.1417, 20.8563, 0.625, 0.626, 0.597
   ff_3v6_cold, -0.1412, 20.8539, 0.220, 0.220, 0.214

Over these corners the gain moves 0.0018 dB at setting 0 and 0.0048 dB at
setting 7, while the share of Rf(0) moves 0.405 percentage points.
