.. Written by benches/record_offset_dac.tcl from the run below; do not edit.

The offset DAC alone at the corners and with mismatch
=====================================================

Run: ``make offset-dac`` on commit 1e07d2a, 2026-12-25.

The DAC is driven by ideal bit sources through 2 k, with sp and sn held at
1.65 V by voltage sources and vref at 1.2 V. Each run sweeps all 512 codes at
its corner. The input step is the step times a 40.18 k rppd resistor like
the VGA's Rin at the same temperature, and the drift is the spread of that
product over -40, 27 and 85 C and 3.0, 3.3 and 3.6 V at the run's process.
DNL, INL and the steps are in units of the run's own step, from the end
points. The major steps are the 15 codes where the binary bits roll over
into the thermometer elements (c = -1 to 0 among them). The output
impedance figure is the largest change of Idiff when sp or sn moves from
1.4 to 1.9 V at c = -256, 0 and 255, and the settling figure is the error
1 us after the bits move (c = -1 to 0, -256 to 255 and back).

Corners
-------

.. csv-table::
   :header: Corner, Step (nA), Input step (uV), Range (mV), Code 0 (nA), CM max (nA), CM at 1.4 and 1.9 V (nA), Drift (%), Output impedance (LSB), Settling (LSB), vdd (uA), vref (uA)

   tt, 3.4100, 137.83, -35.28 / +35.15, 0.0082, 2.62, 3.21, 0.341, 0.244, 0.0001, 2.39, 0.0000
   slow, 3.1233, 137.53, -35.21 / +35.07, 0.0082, 1.55, 2.18, 0.340, 0.290, 0.0103, 2.16, 0.0000
   fast, 3.7559, 138.17, -35.37 / +35.23, 0.0061, 4.17, 4.95, 0.350, 0.280, 0.0001, 2.65, 0.0000

The reference loop at power-up (vdd and vref rising in 10 us, the code at
c = 255), and after vref steps up 1%. Times are until the current last
leaves 1% of its value, or of the step, from the start of the ramp or the step.

.. csv-table::
   :header: Corner, Power-up (us), Overshoot after the vref step (%), Settling after the vref step (us)

   tt, 24.9, 0.00, 11.4
   slow, 31.4, 0.00, 9.2
   fast, 23.7, 0.00, 13.1

Mismatch samples
----------------

.. csv-table::
   :header: Run, DNL min, DNL max, INL max, Major step min, Major step max, Step c = -1 to 0, Code 0 (nA), CM max (nA), Drift (%)

   tt seed 1, -0.101, 0.232, 0.352, 0.899, 1.232, 1.194, -1.16, 3.04, 0.328
   tt seed 2, -0.404, 0.254, 0.441, 0.596, 1.078, 1.078, -0.13, 0.21, 0.466
   tt seed 3, -0.191, 0.179, 0.384, 0.835, 1.179, 0.960, 0.75, 2.57, 0.304
   tt seed 4, -0.454, 0.090, 0.360, 0.546, 0.946, 0.782, -0.06, 2.78, 0.311
   tt seed 5, -0.304, 0.206, 0.640, 0.696, 1.206, 1.080, -1.23, 2.15, 0.348
   tt seed 6, -0.395, 0.179, 0.579, 0.605, 1.179, 0.947, -0.25, 2.46, 0.349
   slow seed 1, -0.130, 0.298, 0.449, 0.870, 1.298, 1.248, -1.14, 2.02, 0.327
   slow seed 2, -0.520, 0.325, 0.555, 0.480, 1.094, 1.094, -0.16, 1.25, 0.465
   slow seed 3, -0.246, 0.225, 0.491, 0.782, 1.225, 0.945, 0.73, 1.68, 0.302
   slow seed 4, -0.584, 0.115, 0.470, 0.416, 0.936, 0.716, 0.04, 1.82, 0.310
   slow seed 5, -0.394, 0.268, 0.825, 0.606, 1.268, 1.105, -1.46, 1.09, 0.347
   slow seed 6, -0.510, 0.222, 0.743, 0.490, 1.222, 0.929, -0.24, 1.38, 0.348
   fast seed 1, -0.085, 0.193, 0.293, 0.915, 1.193, 1.161, -1.23, 4.58, 0.336
   fast seed 2, -0.336, 0.211, 0.373, 0.664, 1.067, 1.067, -0.11, 1.95, 0.473
   fast seed 3, -0.159, 0.151, 0.320, 0.866, 1.151, 0.968, 0.80, 4.00, 0.312
   fast seed 4, -0.378, 0.074, 0.295, 0.622, 0.950, 0.820, -0.14, 4.25, 0.320
   fast seed 5, -0.251, 0.168, 0.530, 0.749, 1.168, 1.064, -1.12, 3.68, 0.356
   fast seed 6, -0.328, 0.152, 0.481, 0.672, 1.152, 0.955, -0.26, 4.01, 0.356

Worst over every run
--------------------

.. csv-table::
   :header: Figure, Target, Worst, Run, Met

   Smallest major step (LSB), at least 0, 0.4158, slow seed 4, yes
   Largest major step (LSB), at most 2, 1.298, slow seed 1, yes
   DNL, least (LSB), at least -1, -0.5842, slow seed 4, yes
   DNL, most (LSB), at most 1, 0.325, slow seed 2, yes
   INL (LSB), reported, 0.8252, slow seed 5, -
   Common-mode current (nA), at most 20, 4.577, fast seed 1, yes
   Common-mode current at 1.4 and 1.9 V (nA), at most 20, 5.358, fast seed 1, yes
   Drift of step x Rin (%), below 1, 0.4732, fast seed 2, yes
   Output impedance (LSB), below 0.5, 0.2903, slow seed 2, yes
   Settling error after 1 us (LSB), below 0.5, 0.01377, slow seed 4, yes
   Supply current from vdd (uA), at most 20, 2.699, fast seed 1, yes
   Current from vref (uA), at most 5, 2.4e-06, tt, yes

The target takes 24 ngspice runs of one thread each, 663 CPU seconds in all.
