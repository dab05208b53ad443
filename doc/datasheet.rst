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

The code moves the cutoff from 0.797 to 1.262 of its code 8 value, in steps
of 2.8% from code 0 to code 8 and 3.4% from code 8 to code 15. The code is
chosen once at 27 C, in the 500 kHz range, as the one whose cutoff is
nearest the nominal, and the same code then serves both ranges. At tt it is
code 8, at the slow corner code 14 and at the fast corner code 1, so a slow
part with mismatch still has code 15 above its choice.

Each R3 is an rppd resistor in parallel with an sg13_hv PMOS in triode, and
at code 8 the PMOS carries 58% of the conductance. The rppd part is that
large because the PMOS distortion at code 0 grows faster with its share of
G3 than it falls with its overdrive (failure note on THD at code 0). A
servo holds a replica PMOS at the current that the DAC tap sets in an rppd
resistor, with 50 mV across it and the midpoint of its source and drain
held at vcm by a level amplifier, so the replica sees the overdrive that the
tune PMOS sees at zero drain voltage. The servo drives the gates of all six
tune PMOS, so their conductance tracks rppd over process and temperature.

A trim in production is a code sweep at 27 C in the 500 kHz range, with the
code nearest 500 kHz kept. The range pin may then change at any time: it
moves only the capacitor banks.

Characteristics
---------------

All figures in this table come from the CI run of commit 915c80f on
2026-12-23 (``.ci/run`` on a clean clone, ``signoff run`` over the tt, slow
and fast corners), on the schematic with junction areas and estimated wire
loads. Typical is the tt corner at 3.3 V and 27 C, worst of its two ranges
unless a range is named. The range column gives the worst over the corners,
ranges, codes, temperatures and mismatch samples that the bench runs, and
where it fell. No layout has been extracted, and the crossings of the
corners have not been run.

.. list-table::
   :header-rows: 1
   :widths: 34 20 16 30

   * - Parameter
     - Limit
     - Typical
     - Over corners (where)
   * - Passband gain, 10 Hz to half the cutoff, code 8
     - 8.5 to 9.5 dB
     - 8.97 to 9.06 dB
     - 8.77 (fast, 500 kHz) to 9.29 dB (slow, 100 kHz)
   * - Passband gain at the trimmed code, -40 to 85 C
     - 8.5 to 9.5 dB
     - 8.88 to 9.19 dB
     - 8.60 (fast, 500 kHz) to 9.21 dB (slow, 100 kHz)
   * - Cutoff at code 8, 27 C
     - none
     - 99.98 kHz, 497.1 kHz
     - -17.6% (slow) to +22.7% (fast) of nominal
   * - Cutoff at code 0 and code 15, 27 C, 100 kHz range
     - none
     - 78.8 kHz and 119.8 kHz
     -
   * - Cutoff step between adjacent codes
     - at least 0.1%
     - 2.0% to 3.6%
     - 1.83% (fast, 100 kHz) smallest, 3.69% (fast, 100 kHz) largest
   * - Trimmed cutoff error, -40 to 85 C
     - at most 8%
     - 2.49%
     - 4.25% (slow, 100 kHz)
   * - Trim code chosen at 27 C
     -
     - 8
     - 15 (slow), 1 (fast)
   * - Cutoff at the trimmed code, -40 / 27 / 85 C, 100 kHz range
     -
     - 101.5 / 100.0 / 97.5 kHz
     - 100.9 / 98.4 / 95.8 kHz (slow)
   * - Cutoff at the trimmed code, -40 / 27 / 85 C, 500 kHz range
     -
     - 506.6 / 497.1 / 488.2 kHz
     - 504.5 / 493.7 / 484.2 kHz (slow)
   * - Stopband attenuation
     - at least 60 dB
     - 72.1 dB
     - 72.0 dB (fast, 500 kHz)
   * - Differential PSRR at 100 kHz, 12 mismatch samples
     - at least 45 dB (55 dB stretch)
     - 66.7 dB
     - 65.6 dB (slow, 100 kHz, sample 12)
   * - THD at 1.6 Vpp differential output, tone at a fifth of the cutoff,
       codes 0, 8 and 15
     - at most -60 dBc (-70 dBc stretch)
     - -74.0 dBc (code 0), -83.6 dBc (code 8)
     - -66.1 dBc (slow, code 0, 500 kHz)
   * - Input-referred noise, 10 Hz to the cutoff, 85 C
     - at most 60 uVrms
     - 26.6 uV (100 kHz), 48.9 uV (500 kHz)
     - 49.4 uV (fast, 500 kHz)
   * - Supply current
     - at most 5 mA (tt)
     - 4.48 mA
     -
   * - Output common mode
     - 1.6 to 1.7 V
     - 1.655 V
     - 1.652 to 1.659 V
   * - Output common mode after a 10 us or 1 ms supply ramp
     - 1.6 to 1.7 V
     - 1.650 V
     - 1.648 V (slow)
   * - Phase margin, differential loops of the biquads
     - at least 45 deg
     - 63.7 deg
     - 62.4 deg (slow, 100 kHz)
   * - Phase margin, common-mode loops
     - at least 45 deg
     - 81.1 deg
     - 80.1 deg (fast, 500 kHz)
   * - Phase margin, V-to-I and tune servo at codes 0, 8 and 15
     - at least 45 deg
     - 82.3 deg
     - 81.2 deg (fast)


Drawn stage 1
-------------

biquad_q1932 is drawn by layout/biquad_q1932.tcl (``make layout``) and signed
off on its own by signoff/biquad_q1932.toml: DRC in the kit's deck, LVS
against its schematic without wire loads, and the phase margins of its two
loops from its extraction, with stages 2 and 3 and the references as
schematics. The P half is drawn on the left and the N half, its mirror
image, on the right.

The OTA sits in the middle, with its input pair in common centroid (ABBA
over BAAB, in two rows, with dummies at the row ends) and its other pairs
interdigitated. R1, R2 and R3 are three rppd arrays above it, each with the
stripes of both halves in the order P N N P and a dummy at each end. Each
bend of the schematic is a metal link between two straight stripes, and
each stripe is drawn longer by the length that keeps the model's resistance
(1.04 um for the 2 um stripes). The tune PMOS pair sits side by side below
the OTA, each half in its own NWell, and the bank gates and keepers at the
sides. A channel of M3 buses crosses the block, with the MIM array above it
and, beside the devices, below it. P and N columns of the array alternate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 1006 um x 1030 um (1.04 mm2)
   * - MIM
     - 658,450 um2 in 146 units of 66.8 to 69.3 um and 2 of 18 um
   * - Wiring capacitance, all nets
     - 20.7 pF (bottom plates of the banks to substrate, 3.6 pF on each of b1a and b1b)

The kit recommends at most 174,800 um2 of MIM on a whole chip (MIM.gR), and
the stage alone holds nearly four times that. The row stands in
signoff/pending. Every other rule of the kit's deck is met, and
``make layout-rules`` measures LU.b and the space beside wide metal on the
GDS with a script of our own.

.. list-table:: Phase margins of the drawn stage, from its extraction
   :header-rows: 1

   * - Corner
     - Range
     - Differential loop
     - Common-mode loop
   * - tt
     - 100 kHz
     - 67.8 deg
     - 87.7 deg
   * - tt
     - 500 kHz
     - 81.7 deg
     - 85.0 deg
   * - slow
     - 100 kHz
     - 65.9 deg
     - 88.2 deg
   * - slow
     - 500 kHz
     - 80.9 deg
     - 85.7 deg
   * - fast
     - 100 kHz
     - 68.2 deg
     - 87.1 deg
   * - fast
     - 500 kHz
     - 82.3 deg
     - 84.2 deg

The row pm_drawn asks for 45 deg; the worst is 65.9 deg (slow, 100 kHz).

.. figure:: plots/biquad_q1932_layout.png

   biquad_q1932 as drawn: the MIM array (yellow) above and beside the OTA,
   the channel of buses across the block (``make layout-plot``).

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

Every figure here but those of the drawn stage 1 is from the schematic, with
junction areas from each device's finger layout and estimated wire loads.
The whole filter does not simulate the extraction of stage 1 yet. The
Verilog-A model and its code sweep, and the block runs at the crossings of
the corners are not built or run yet.
