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

The code moves the cutoff from 0.790 to 1.256 of its code 8 value in the
500 kHz range (0.790 to 1.247 in the 100 kHz range), in steps of about 2.8%
from code 0 to code 8 and 3.4% from code 8 to code 15. Code 8 sits about
2% above nominal at tt, so that a slow part keeps a code above the one it
trims to. The code is chosen once at 27 C, in the 500 kHz range, as the one
whose cutoff is nearest the nominal, and the same code then serves both
ranges. At tt it is code 7, at the slow corner code 13 and at the fast
corner code 0. With mismatch, the slowest of six samples at the slow corner
(-17.9% untrimmed) takes code 14, with code 15 still above it, and the
fastest at the fast corner (+27.2%) code 0. Every sample trims to within
4.5% of nominal from -40 to 85 C.

Each R3 is an rppd resistor in parallel with an sg13_hv PMOS in triode, and
at code 8 the PMOS carries 58% of the conductance. The rppd part is that
large because the PMOS distortion at code 0 grows faster with its share of
G3 than it falls with its overdrive (failure note on THD at code 0). A
servo holds a replica PMOS at the current that the DAC tap sets in an rppd
resistor, with 50 mV across it and the midpoint of its source and drain
held at vcm by a level amplifier, so the replica sees the overdrive that the
tune PMOS sees at zero drain voltage. The servo drives the gates of all six
tune PMOS, so their conductance tracks rppd over process and temperature.

Operation and use
-----------------

The filter needs no sequencing. After the supply and vref come up, the
self-biased bias cell starts, the common mode settles at vref x 11/8, and the
servo sets the tune gates for the code on the pins. The start-up row runs
supply ramps of 10 us and 1 ms. The source must present 1 kOhm per side at a
1.65 V common mode, since that resistance is part of stage 1's R1. A
different source resistance moves the gain and the Q of stage 1, and a
buffered source needs 1 kOhm in series on each side. The outputs drive a
SAR ADC's sampling capacitor of up to 2 pF per side.

The trim is done once, at 27 C, in the 500 kHz range:

#. Hold the range pin high and apply a small differential tone.
#. For each code, find the cutoff, the frequency where the gain falls
   3.01 dB below its value at low frequency.
#. Keep the code whose cutoff is nearest 500 kHz and store it in the
   chip's fuses or registers.

Because the cutoff rises monotonically with the code, a bisection finds the
code in five or six measurements instead of sixteen, as the psrr and noise
testbenches do. The same code then serves both ranges and every
temperature, since the servo makes the tune track the rppd resistors.

The range pin may change at any time, and the code stays as it is. A range
change only switches the C1 and C2 banks in or out through their
transmission gates. A bank that is switched out is shorted across its plates
by its keeper, so it holds no charge when it is switched back in. The output
shows a transient while the banks switch, which was not simulated.

Characteristics
---------------

All figures in this table come from the CI run of commit 289e659 on
2026-12-24 (``.ci/run`` on a clean clone, ``signoff run`` over the tt, slow
and fast corners). The transistor rows simulate stage 1 from its extraction,
and stages 2 and 3 and the references from their schematics, with junction
areas and estimated wire loads. The rows marked Model come from the
Verilog-A model, with its parameters from block runs at the same corner.
Typical is the tt corner at 3.3 V and 27 C, worst of its two ranges unless a
range is named. The last column gives the worst over the corners, ranges,
codes, temperatures and mismatch samples that the bench runs, and where it
fell.

.. list-table::
   :header-rows: 1
   :widths: 34 20 16 30

   * - Parameter
     - Limit
     - Typical
     - Over corners (where)
   * - Passband gain, 10 Hz to half the cutoff, code 8
     - 8.5 to 9.5 dB
     - 9.09 to 9.18 dB
     - 8.87 (fast, 500 kHz) to 9.43 dB (slow, 500 kHz)
   * - Passband gain at the trimmed code, -40 to 85 C
     - 8.5 to 9.5 dB
     - 9.01 to 9.30 dB
     - 8.79 (fast, 500 kHz) to 9.30 dB (tt, 500 kHz)
   * - Cutoff at code 8, 27 C
     - none
     - 101.5 kHz, 508.9 kHz
     - -16.5% (slow, 100 kHz) to +26.0% (fast, 500 kHz) of nominal
   * - Cutoff at code 0 and code 15, 27 C
     -
     - 80.2 and 126.6 kHz, 401.8 and 639.3 kHz
     -
   * - Cutoff step between adjacent codes
     - at least 0.1%
     - 2.77% to 3.45%
     - 2.74% (slow, 100 kHz) smallest, 3.46% (slow, 500 kHz) largest
   * - Trimmed cutoff error, -40 to 85 C, six mismatch samples
     - at most 8%
     - 3.58%
     - 4.48% (slow, 100 kHz, sample 6)
   * - Trim code chosen at 27 C
     -
     - 7
     - 13 (slow), 0 (fast)
   * - Cutoff at the trimmed code, -40 / 27 / 85 C, 100 kHz range
     -
     - 100.9 / 98.6 / 96.5 kHz
     - 102.1 / 99.6 / 97.5 kHz (fast)
   * - Cutoff at the trimmed code, -40 / 27 / 85 C, 500 kHz range
     -
     - 505.5 / 494.4 / 484.0 kHz
     - 510.8 / 498.6 / 487.9 kHz (fast)
   * - Stopband attenuation at four times the nominal cutoff, code 8
     - at least 60 dB
     - 71.5 dB
     - 61.4 dB (fast, 500 kHz)
   * - Differential PSRR at 100 kHz, 12 mismatch samples
     - at least 45 dB (55 dB stretch)
     - 67.5 dB
     - 67.2 dB (slow, 100 kHz, sample 3)
   * - THD at 1.6 Vpp differential output, tone at a fifth of the cutoff, codes 0, 8 and 15
     - at most -60 dBc (-70 dBc stretch)
     - -86.6 dBc (code 8, 100 kHz)
     - -74.2 dBc (slow, code 8, 100 kHz)
   * - THD at code 0, slow corner, six mismatch samples
     - at most -60 dBc
     -
     - -67.3 dBc (500 kHz, sample 4)
   * - Input-referred noise, 10 Hz to the cutoff, 85 C
     - at most 60 uVrms
     - 27.0 uV (100 kHz), 49.5 uV (500 kHz)
     - 49.9 uV (fast, 500 kHz)
   * - Supply current
     - at most 5 mA (tt)
     - 4.51 mA
     -
   * - Output common mode
     - 1.6 to 1.7 V
     - 1.654 V
     - 1.652 to 1.657 V
   * - Output common mode after a 10 us or 1 ms supply ramp
     - 1.6 to 1.7 V
     - 1.650 V
     - 1.649 V (slow)
   * - Saturation margin of every device meant to be saturated, codes 0, 8, 15
     - at least 0.1 V
     - 0.136 V
     - 0.110 V (fast, servo M2)
   * - Phase margin, differential loops of the biquads
     - at least 45 deg
     - 63.8 deg
     - 62.2 deg (slow, 100 kHz)
   * - Phase margin, common-mode loops
     - at least 45 deg
     - 80.4 deg
     - 79.3 deg (fast, 500 kHz)
   * - Phase margin, V-to-I, tune servo and level loops at codes 0, 8 and 15
     - at least 45 deg
     - 67.9 deg
     - 67.9 deg (tt)
   * - Model: cutoff against the transistors, code 8
     - at most 3%
     - 0.35% (500 kHz), 0.07% (100 kHz)
     - 0.39% (fast, 500 kHz)
   * - Model: OTA gain in place, stage 1
     - at least 120
     - 155.6
     - 135.6 (fast)
   * - Model: OTA gain in place, stages 2 and 3
     - at least 50
     - 81.0 (stage 2)
     - 69.8 (fast, stage 2)

Behavioural model
-----------------

The model is the design's three stages with each OTA and each tune PMOS
replaced by a Verilog-A device. The resistors, capacitor arrays, bank gates
and wire loads stay the kit's devices as drawn in spice/, so the model
follows the corner's passives and switches. The bias cell, DAC, servo and
range driver are left out. The code enters as the gate voltage that they set
at that code, and the range as the bank-select levels. ``make model``
compiles model/*.va with OpenVAF into build/model and writes the model's
stages, build/model/stages.spice, from spice/ with model/stages.tcl.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Device
     - Equation
     - Parameters, from the block runs
   * - gazalf_ota
     - Each output takes half of gm vid, delayed by the pole fnd, and has
       rout and cout to the output common mode. A common-mode loop holds the
       outputs at vocm, and cin loads the inputs.
     - gm, fnd and cin from the OTA alone at its stage's bias with its
       outputs shorted, rout and cout with its outputs driven, vocm from its
       operating point
   * - gazalf_tune_pmos
     - I = G vds, G = kp s ln(1 + exp((vsg - vt) / s)), s = 2 n kT/q
     - kp, vt and n fitted to each stage's PMOS at zero drain-source
       voltage, over the source-gate voltages of codes 0 to 15
   * - gazalf_tune_gate
     - vtune = vg(code)
     - the servo's gate voltage at each of the 16 codes, with the DAC and
       bias cell

The model bench runs these blocks at the corner through the corner's own
models, writes the cards, and then simulates the model and the transistors
at code 8 in the range of the row. Every block run, the model and the
transistor filter use the same corner, so the model takes no figure from
another run. Each OTA is run alone from its schematic, for stage 1 too,
while the transistor filter takes stage 1 from its extraction.

.. list-table:: Cutoff at code 8, model against transistors (model bench, CI run of 289e659)
   :header-rows: 1

   * - Corner
     - Range
     - Transistors
     - Model
     - Error
   * - tt
     - 500 kHz
     - 508.5 kHz
     - 510.2 kHz
     - +0.35%
   * - tt
     - 100 kHz
     - 101.43 kHz
     - 101.50 kHz
     - +0.07%
   * - slow
     - 500 kHz
     - 428.5 kHz
     - 430.1 kHz
     - +0.37%
   * - slow
     - 100 kHz
     - 85.21 kHz
     - 85.29 kHz
     - +0.10%
   * - fast
     - 500 kHz
     - 615.8 kHz
     - 618.2 kHz
     - +0.39%
   * - fast
     - 100 kHz
     - 122.98 kHz
     - 123.05 kHz
     - +0.06%

The OTAs in place give the same check from the other side. The bench reads
each OTA's gain in the running filter, its output over its input at 10 Hz,
on the transistors and on the model. The gain in place is what holds Q and
the cutoff against the OTA's finite gain, and the design needs at least 120
in stage 1 and 50 in the others.

.. list-table:: OTA figures at tt (model bench, CI run of 289e659)
   :header-rows: 1

   * - Stage
     - gm
     - rout, each side
     - Gain with outputs open (gm rout)
     - fnd
     - Gain in place, transistors / model
     - Unity-gain frequency in place, 500 kHz range, transistors / model
   * - 1
     - 22.1 mS
     - 343 kOhm
     - 7590
     - 167 MHz
     - 155.6 / 155.6
     - 98.4 / 97.7 MHz
   * - 2
     - 7.52 mS
     - 374 kOhm
     - 2810
     - 95.7 MHz
     - 81.0 / 81.0
     - 71.9 / 63.1 MHz
   * - 3
     - 5.50 mS
     - 378 kOhm
     - 2080
     - 78.7 MHz
     - 118.0 / 118.0
     - 61.6 / 53.0 MHz

The unity-gain frequency in place lies about a hundred times above the
cutoff, where the transistor OTA's higher poles and feedthrough count. The
model holds only the fold pole, so it reads 12 to 14% low there in stages 2
and 3. Near the cutoff the model and the transistors agree, as the first
table shows. The tune PMOS fit misses the block run by at most 0.29% at tt
and 0.52% over the corners (fast, stage 1), over the codes' gate voltages.

To simulate the model at a corner, run ``make model`` and then
``signoff sim signoff/gazalf.toml model --corner tt``. The run folder of
each range, for example build/signoff/gazalf.sim.model/spec/model/tt_range_1,
holds cards.spice, the corner's parameters. A deck then includes the kit's
models at that corner, spice/biquad_q*.spice (for their capacitor rows),
cards.spice, build/model/stages.spice and model/gazalf_model.spice, loads
build/model/*.osdi into ngspice, and calls the filter as
``Xf inp inn outp outn vdd vss gazalf_model range=1 code=8``. The model
holds at the corner and temperature of its block runs only. It has no
temperature behaviour of its own, no distortion of the tune PMOS (its
conductance does not depend on vds), no slewing or output limit of the
OTA and no noise, so THD, noise, PSRR and the trimmed cutoff over
temperature stay with the transistors.

The planted circuit fault tests/faults/ota_tail_narrow.patch draws the OTA's
tail device at a tenth of its width. The model takes the lost gm from its
block run, and the row ota_gain_in_place_23 fails, which the faults check of
``signoff run`` requires.

``make sweep-codes`` runs all 16 codes in both ranges on the model at tt,
slow and fast. The cutoff rises with every code at every corner, in steps of
2.73% to 3.48%, and at tt codes 0 and 15 reach 0.789 and 1.252 of the
code 8 cutoff in the 500 kHz range. The recorded table is
doc/results/sweep_codes.rst, and the curve is under Curves.

Crossings
---------

Outside CI, trim, stab and op ran at the crossings of the corners, with
stage 1 from its extraction, by ``make crossings`` on the circuits of commit
1f64f32:

.. code-block:: text

   signoff sim benches/crossings.toml trim stab op --corner ff_3v0_hot,ss_3v0_cold_fast_passives,ff_3v6_hot_slow_passives,sf,fs --samples 0 --out build/crossings

Gain and error are the worse of the two ranges, and the margins the worst
over stages, codes and ranges.

.. list-table::
   :header-rows: 1
   :widths: 26 8 10 16 14 10 10 10

   * - Crossing
     - Code
     - Trimmed error
     - Gain at the trimmed code
     - Steps
     - pm_dm
     - pm_bias
     - op_margin
   * - ff, 3.0 V, 85 C, fast passives
     - 0
     - 3.71%
     - 8.73 to 9.03 dB
     - 2.79 to 3.49%
     - 62.4 deg
     - 68.3 deg
     - 0.110 V
   * - ss, 3.0 V, -40 C, fast passives
     - 1
     - 3.53%
     - 8.75 to 9.02 dB
     - 2.74 to 3.50%
     - 57.5 deg
     - 63.4 deg
     - 0.143 V
   * - ff, 3.6 V, 85 C, slow passives
     - 13
     - 2.81%
     - 8.91 to 9.30 dB
     - 2.76 to 3.39%
     - 67.7 deg
     - 71.4 deg
     - 0.115 V
   * - sf, 3.3 V, 27 C
     - 7
     - 3.43%
     - 9.01 to 9.30 dB
     - 2.76 to 3.44%
     - 63.9 deg
     - 68.0 deg
     - 0.135 V
   * - fs, 3.3 V, 27 C
     - 7
     - 3.49%
     - 9.01 to 9.30 dB
     - 2.79 to 3.46%
     - 63.7 deg
     - 67.9 deg
     - 0.134 V

The common-mode margins are 79.1 deg or more at every crossing. Two
crossings needed repairs before they met every row. At ff, 3.0 V, 85 C the
OTA's MPX in stage 1 had no saturation margin, and at ss, 3.0 V, -40 C with
fast passives the bias follower M3 had 0.084 V and the gain at the trimmed
code fell to 8.61 dB. Both were mended (failure notes on saturation margins
and on the droop at the end codes). Neither is a corner of
signoff/gazalf.toml. The rows took 934 s at three corners in the CI run of
289e659, so five corners would bring CI to about 29 minutes, too near the
30 minutes it aims at. Both stand in signoff/pending with these figures.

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
     - 657,484 um2 in 146 units of 66.8 to 69.3 um and 2 of 18 um
   * - Wiring capacitance, all nets
     - 20.8 pF (bottom plates of the banks to substrate, 3.6 pF on each of b1a and b1b, and 2.9 pF on each of xp and xn)

The kit recommends at most 174,800 um2 of MIM on a whole chip (MIM.gR), and
the stage alone holds nearly four times that. The row stands in
signoff/pending. The whole filter holds about 1.2 nF of MIM in the 100 kHz
range, so a chip with several channels needs the foundry's agreement on
MIM area. Every other rule of the kit's deck is met, and
``make layout-rules`` measures LU.b and the space beside wide metal on the
GDS with a script of our own.

Schematic against extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same rows at tt, slow and fast with stage 1 from its schematic (its LVS
netlist, which has no wire loads) against the extraction in the CI run of
289e659. The schematic figures come from ``signoff sim benches/crossings.toml
trim stab op --corner tt,slow,fast --schematic --samples 0`` on commit
1f64f32, whose circuits are those of 289e659. Stage 1's C1 had been lowered
by 1.5 pF, the floating equivalent of the 2.9 pF of wiring on each drawn x
node, after an earlier extraction showed stage 1's pole 1% low and 0.1 dB
more gain near 250 kHz at the slow corner. Each cell gives the schematic's
figure, then the extraction's.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Cutoff at the trimmed code, 27 C
     - Gain at the trimmed code, lowest / highest
     - Stage 1 differential margin
     - Stage 1 common-mode margin
   * - tt, 500 kHz
     - 496.0 to 494.4 kHz (-0.33%)
     - 9.010 / 9.232 to 9.011 / 9.302 dB
     - 81.7 to 80.0 deg
     - 87.1 to 84.7 deg
   * - tt, 100 kHz
     - 98.66 to 98.63 kHz (-0.03%)
     - 9.010 / 9.286 to 9.011 / 9.299 dB
     - 66.4 to 64.1 deg
     - 89.1 to 87.4 deg
   * - slow, 500 kHz
     - 496.2 to 495.6 kHz (-0.11%)
     - 8.918 / 9.289 to 8.986 / 9.289 dB
     - 80.7 to 78.9 deg
     - 87.7 to 85.5 deg
   * - slow, 100 kHz
     - 98.17 to 98.19 kHz (+0.03%)
     - 8.841 / 9.289 to 8.854 / 9.289 dB
     - 64.5 to 62.2 deg
     - 89.5 to 88.1 deg
   * - fast, 500 kHz
     - 500.3 to 498.6 kHz (-0.35%)
     - 8.709 / 9.032 to 8.787 / 9.029 dB
     - 82.5 to 80.8 deg
     - 86.3 to 83.7 deg
   * - fast, 100 kHz
     - 99.68 to 99.64 kHz (-0.04%)
     - 8.780 / 9.032 to 8.795 / 9.042 dB
     - 66.8 to 64.5 deg
     - 88.6 to 86.7 deg

The extraction takes 1.4 to 2.6 degrees from stage 1's loops and moves the
trimmed cutoff by 0.35% at most. The trim picks the same code in every case.

Magic extracts each of the stage's 728 fingers as a device of its own, which
made every simulation of the whole filter about five times slower.
``make extract`` therefore merges the fingers of each device, with their
widths and junction areas summed (layout/merge_fingers.tcl), and both
configurations simulate that netlist. At tt in the 100 kHz range the merged
netlist gave the same cutoff and gain as the per-finger one to five
digits, and a stage 1 differential margin of 63.9 degrees against 67.7
degrees (``signoff sim`` of ac and stab, with and without ``-D merged=``, on
the circuits of commit b7ca3f4).

.. list-table:: Phase margins of the drawn stage, from its extraction (CI run of 289e659)
   :header-rows: 1

   * - Corner
     - Range
     - Differential loop
     - Common-mode loop
   * - tt
     - 100 kHz
     - 64.1 deg
     - 87.4 deg
   * - tt
     - 500 kHz
     - 80.0 deg
     - 84.7 deg
   * - slow
     - 100 kHz
     - 62.2 deg
     - 88.1 deg
   * - slow
     - 500 kHz
     - 78.9 deg
     - 85.5 deg
   * - fast
     - 100 kHz
     - 64.5 deg
     - 86.7 deg
   * - fast
     - 500 kHz
     - 80.8 deg
     - 83.7 deg

The row pm_drawn asks for 45 deg; the worst is 62.2 deg (slow, 100 kHz).
Here the stage's loops are opened in the whole filter (gazalf_open), with
stages 2 and 3, the references and the fixture from the schematics.

.. figure:: plots/biquad_q1932_layout.png

   biquad_q1932 as drawn: the MIM array (yellow) above and beside the OTA,
   the channel of buses across the block (``make layout-plot`` on commit
   b7ca3f4).

Curves
------

.. figure:: plots/response.png

   Differential gain at the typical corner, code 8, in both ranges, on the
   transistors with stage 1 extracted (``make sim-tt`` on commit ee4039d).

.. figure:: plots/psrr.png

   Differential PSRR at the typical corner, at the trimmed code, mismatch
   sample 1, on the transistors with stage 1 extracted (``make sweep-psrr``
   on commit ee4039d, table in doc/results/sweep_psrr.rst). PSRR here is the
   signal gain over the supply gain, so it turns negative above the cutoff,
   where the signal path falls faster than the supply path.

.. figure:: plots/codes.png

   Cutoff against code over its nominal, on the model at tt, slow and fast
   in both ranges (``make sweep-codes`` on commit ee4039d, table in
   doc/results/sweep_codes.rst).

The layout of stage 1 is shown above, under Drawn stage 1.

Limits of the characterisation
------------------------------

Stages 2 and 3 and the references are simulated from their schematics, with
junction areas from each device's finger layout and estimated wire loads.
Only stage 1 is drawn. The model holds at the corner of its block runs and
leaves out distortion, noise and temperature, as described under Behavioural
model. The settling after a range change was not simulated.
