Gazalf datasheet
================

Gazalf is a fully differential sixth-order Butterworth lowpass filter with
9 dB of gain, for the readout channels of a sensor chip on IHP SG13G2. It
sits between the front end and a SAR ADC and limits the signal band before
sampling. The range pin selects a cutoff of 100 kHz or 500 kHz, and a 4-bit
code trims the cutoff once at 27 C for the part's process and supply.

The filter is three multiple-feedback biquads in cascade, with Qs of 1.932,
0.707 and 0.518 and 3 dB of gain each. The highest-Q stage comes first.
Every stage uses rppd resistors, cap_cmim capacitor arrays and a folded
cascode OTA with resistive common-mode feedback. For the 100 kHz range,
transmission gates add four times each capacitor. Every resistor is
kept, so the gain is the same in both ranges.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Kind
     - Function
   * - inp, inn
     - input
     - Differential input at a 1.65 V common mode, through 1 kOhm per side.
       The source resistance is part of the first stage's R1.
   * - outp, outn
     - output
     - Differential output at 1.65 V common mode, for up to 2 pF per side
   * - vref
     - input
     - 1.2 V reference. It sets the bias currents, the output common mode
       (vref x 11/8) and the tune.
   * - range
     - digital
     - High selects the 500 kHz cutoff, low the 100 kHz cutoff
   * - code3 to code0
     - digital
     - Tune code, code 0 gives the lowest cutoff and code 15 the highest
   * - vdd, vss
     - supply
     - 3.3 V (3.0 V to 3.6 V) and ground

The digital pins take 3.3 V CMOS levels. Nothing in the filter is clocked.

Tuning
------

The code moves the cutoff from about 0.79 to 1.20 of its code 8 value, in
steps of 2.0% to 3.6%. The code is chosen once at 27 C, in the 500 kHz range,
as the one whose cutoff is nearest the nominal, and the same code then serves
both ranges. Each R3 is an rppd resistor in parallel with an sg13_hv PMOS in
triode, and at code 8 the PMOS carries 64% of the conductance. A servo
holds a replica PMOS, at the output common mode and 25 mV of drain voltage,
at the current that the DAC tap sets in an rppd resistor. Its output drives
the gates of all six tune PMOS, so their conductance tracks rppd over process
and temperature.

Characteristics
---------------

CHARACTERISTICS

Curves
------

.. figure:: plots/response.png

   Differential gain at the typical corner, code 8, in both ranges
   (``make sim-tt``).

.. figure:: plots/psrr.png

   Differential PSRR at the typical corner, at the trimmed code, mismatch
   sample 1 (``make sweep-psrr``).

Not yet characterised
---------------------

Every figure here is from the schematic, with junction areas from each
device's finger layout and estimated wire loads. The drawn biquad_q1932 and
its extraction, the Verilog-A model and its code sweep, and the block runs at
the crossings of the corners are not built or run yet.
