Gazalf datasheet
================

Gazalf is a fully differential sixth-order Butterworth lowpass filter with
9 dB of gain, followed by a gain stage of 0 to 21 dB in 3 dB steps, for the
readout channels of a sensor chip on IHP SG13G2. It sits between the front
end and a SAR ADC, limits the signal band before sampling and drives the
ADC's sampling capacitor. The range pin selects a cutoff of 100 kHz or
500 kHz, a 4-bit code trims the cutoff once at 27 C for the part's process
and supply, and three gain pins set the whole to 9 to 30 dB.

The filter is three multiple-feedback biquads in cascade, with Qs of 1.932,
0.707 and 0.518 and 3 dB of gain each. The highest-Q stage comes first.
Every stage uses rppd resistors, cap_cmim capacitor arrays and a folded
cascode OTA with resistive common-mode feedback. For the 100 kHz range,
transmission gates add four times each capacitor. Every resistor is
kept, so the gain is the same in both ranges. The VGA after stage 3 is a
fully differential inverting amplifier with 40 kOhm in and one of eight
feedback resistors, described under Gain steps.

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
     - Differential output of the VGA at 1.65 V common mode, for up to 2 pF
       per side (the SAR ADC's sampling capacitor)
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
   * - gain2 to gain0
     - digital
     - Gain setting k = 0 to 7 (gain2 the most significant bit): the whole
       gives 9 + 3k dB, and setting 0 adds nothing to the filter's 9 dB
   * - vdd, vss
     - supply
     - 3.3 V (3.0 V to 3.6 V) and ground

The digital pins take 3.3 V CMOS levels. Nothing in the filter is clocked.
The offset calibration's pins (cal, clk, rst_n, done and the 1.2 V supply
vddd) are not in the top cell yet: its blocks are built and characterised
alone, under Offset calibration.

Tuning
------

The code moves the cutoff from 0.790 to 1.253 of its code 8 value in the
500 kHz range (0.791 to 1.242 in the 100 kHz range), in steps of 2.6% to
3.4%. Code 8 sits about 1% above nominal at tt, so that a slow part keeps a
code above the one it trims to. The code is chosen once at 27 C, in the
500 kHz range, as the one whose cutoff is nearest the nominal, and the same
code then serves both ranges. At tt it is code 8, at the slow corner code 13
and at the fast corner code 0. With mismatch, the slowest of six samples at
the slow corner (-18.6% untrimmed) takes code 14, with code 15 still above
it, and the fastest at the fast corner (+27.9%) code 0, with no code left
below it. Every sample trims to within 5.3% of nominal from -40 to 85 C (CI
run of 5a92a7c).

How far a part may be from nominal and still trim follows from the span. At
27 C, a part whose code 8 cutoff lies from -20.2% to +26.5% of nominal
(nominal over 1.253 and over 0.790) has a code within half a step of
nominal. Beyond either end, the end code leaves the difference: by the span
at tt, a part +27.9% fast reaches +1.0% at code 0, and the fastest sample
above, whose own span differs with its mismatch, reads 510.9 kHz (+2.2%) at
27 C. Over temperature the trimmed cutoff moves about +2.5% at -40 C and
-2.3% at 85 C (up to +3.0% for that sample), so the trimmed-cutoff row's 8%
holds from about -24% to +32% untrimmed in either range. These two figures
are estimates from the code span and the temperature drift of the same run,
not from parts simulated that far out; the corners and samples reach -18.6%
and +27.9%.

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
buffered source needs 1 kOhm in series on each side. The VGA's outputs drive
a SAR ADC's sampling capacitor of up to 2 pF per side.

The gain pins may change at any time. A change closes another switch at the
VGA's summing node, onto another feedback resistor, and leaves the filter as
it is. With a tone running, the output is within 1% of its new amplitude
about 200 ns after the pin edge, and its common mode within 1 mV after
about 240 ns (``make gain-change`` on commit 821315b, record
doc/results/gain_change.rst). Calibrate the offset again after a change,
because the VGA's own offset is multiplied by its noise gain.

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
by its keeper, so it holds no charge when it is switched back in. With a
10 kHz tone of 0.81 Vpp at the output, at tt, code 8 and gain setting 0,
the output settles as below when the switch falls on a rising zero crossing
of the input tone (``make range-change``, record
doc/results/range_change.rst). The error is the differential output against
a run held at the new range, and the common-mode excursion is taken against
its mean before the switch.

.. list-table:: Settling after a range change, tt
   :header-rows: 1

   * - Switch
     - Largest error
     - Settling to 1% of 1.6 V
     - Settling to 0.1%
     - Common-mode excursion
   * - 500 kHz to 100 kHz
     - 144.9 mV
     - 5.9 us
     - 16.1 us
     - 0.28 mV
   * - 100 kHz to 500 kHz
     - 119.9 mV
     - 1.2 us
     - 3.2 us
     - 0.29 mV

When the banks switch in, each shares the charge of its C1 or C2, so the
error starts from most of the signal held at that instant and then settles
with the filter's own step response at the new cutoff. A switch into the
100 kHz range at other phases of the tone fails the figures of this table,
and the switch out of it is recorded at the zero crossing alone, so the
table is no bound on the samples that a converter must discard.

Characteristics
---------------

All figures in this table come from the CI run of commit 5a92a7c on
2026-12-25 (``.ci/run`` on a clean clone, ``signoff run`` over the tt, slow
and fast corners). The transistor rows simulate stage 1 from its extraction,
and stages 2 and 3, the VGA and the references from their schematics, with
junction areas and estimated wire loads. The rows marked Model come from the
Verilog-A model, with its parameters from block runs at the same corner.
Every row runs at gain setting 0 unless it names another. Typical is the tt
corner at 3.3 V and 27 C, worst of its two ranges unless a range is named.
The last column gives the worst over the corners, ranges, codes,
temperatures and mismatch samples that the bench runs, and where it fell.
The six rows of the offset calibration are not built yet and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 20 16 30

   * - Parameter
     - Limit
     - Typical
     - Over corners (where)
   * - Passband gain, 10 Hz to half the cutoff, code 8
     - 8.5 to 9.5 dB
     - 8.95 to 9.00 dB
     - 8.71 (fast, 100 kHz) to 9.26 dB (slow, 500 kHz)
   * - Passband gain at the trimmed code, -40 to 85 C
     - 8.5 to 9.5 dB
     - 8.84 to 9.13 dB
     - 8.59 (fast, 500 kHz) to 9.17 dB (slow, 100 kHz)
   * - Cutoff at code 8, 27 C
     - none
     - 101.1 kHz, 506.5 kHz
     - -16.9% (slow, 100 kHz) to +25.4% (fast, 500 kHz) of nominal
   * - Cutoff at code 0 and code 15, 27 C
     -
     - 80.0 and 125.5 kHz, 400.3 and 634.3 kHz
     -
   * - Cutoff step between adjacent codes
     - at least 0.1%
     - 2.69% to 3.44%
     - 2.59% (slow, 100 kHz) smallest, 3.44% (tt, 500 kHz) largest
   * - Trimmed cutoff error, -40 to 85 C, six mismatch samples
     - at most 8%
     - 3.72% (100 kHz, sample 6)
     - 5.26% (fast, 500 kHz, sample 2); 4.75% without mismatch (slow, 100 kHz)
   * - Trim code chosen at 27 C
     -
     - 8
     - 13 (slow), 0 (fast); 7 to 14 with mismatch
   * - Cutoff at the trimmed code, -40 / 27 / 85 C, 100 kHz range
     -
     - 103.4 / 101.1 / 98.9 kHz
     - lowest: 100.0 / 97.6 / 95.3 kHz (slow, -4.7% at 85 C); highest: 105.2 / 102.2 / 99.6 kHz (fast, sample 2, +5.2% at -40 C)
   * - Cutoff at the trimmed code, -40 / 27 / 85 C, 500 kHz range
     -
     - 518.0 / 506.5 / 495.7 kHz
     - lowest: 503.8 / 492.4 / 481.4 kHz (slow, -3.7% at 85 C); highest: 526.2 / 510.8 / 498.1 kHz (fast, sample 2, +5.2% at -40 C)
   * - Stopband attenuation at four times the nominal cutoff, code 8
     - at least 60 dB
     - 71.8 dB
     - 61.6 dB (fast, 100 kHz)
   * - Differential PSRR at 100 kHz, 12 mismatch samples
     - at least 45 dB (55 dB stretch)
     - 65.7 to 121.0 dB
     - 65.3 dB (slow, 100 kHz, sample 1)
   * - THD at 1.6 Vpp differential output, tone at a fifth of the cutoff, codes 0, 8 and 15
     - at most -60 dBc (-70 dBc stretch)
     - -78.7 dBc (code 15, 500 kHz)
     - -75.9 dBc (slow, code 8, 100 kHz)
   * - THD at code 0, slow corner, six mismatch samples
     - at most -60 dBc
     -
     - -64.8 dBc (500 kHz, sample 5)
   * - Input-referred noise, 10 Hz to the cutoff, 85 C
     - at most 60 uVrms
     - 28.7 uV (100 kHz), 51.4 uV (500 kHz)
     - 52.7 uV (fast, 500 kHz)
   * - Supply current
     - at most 5 mA (tt)
     - 4.65 mA
     -
   * - Output common mode
     - 1.6 to 1.7 V
     - 1.644 V
     - 1.643 (slow) to 1.645 V (fast)
   * - Output common mode after a 10 us or 1 ms supply ramp
     - 1.6 to 1.7 V
     - 1.650 V
     - 1.6485 V (slow, 10 us ramp)
   * - Saturation margin of every device meant to be saturated, codes 0, 8, 15
     - at least 0.1 V
     - 0.136 V
     - 0.110 V (fast, servo M2)
   * - Phase margin, differential loops of the biquads and the VGA at settings 0 and 7
     - at least 45 deg
     - 61.9 deg (stage 3, 100 kHz)
     - 61.8 deg (slow, stage 3, 100 kHz)
   * - Phase margin, common-mode loops, the VGA's two included
     - at least 45 deg
     - 82.1 deg
     - 81.1 deg (fast, stage 3, 500 kHz)
   * - Phase margin, V-to-I, tune servo and level loops at codes 0, 8 and 15
     - at least 45 deg
     - 67.9 deg (servo, code 0)
     - 67.9 deg (tt)
   * - VGA: gain against 9 + 3k dB, DC to half the cutoff, every setting
     - at most 0.5 dB (0.3 dB, own row)
     - 0.057 dB
     - 0.293 dB (fast, 100 kHz, setting 0)
   * - VGA: step against 3 dB at a tenth of the cutoff, six mismatch samples
     - at most 0.2 dB
     - 0.001 dB without mismatch, 0.032 dB (500 kHz, sample 2)
     - 0.032 dB (slow, 500 kHz, sample 2)
   * - VGA: cutoff at any setting against setting 0
     - at most 2%
     - 0.006% (100 kHz), 0.28% (500 kHz)
     - 0.31% (fast, 500 kHz)
   * - THD at 1.6 Vpp differential output, gain setting 7, code 8
     - at most -60 dBc
     - -119.9 (100 kHz), -116.0 dBc (500 kHz)
     - -108.8 dBc (slow, 500 kHz)
   * - VGA: loop gain at DC in place, settings 0 and 7
     - at least 20
     - 2310
     - 1653 (fast, setting 0)
   * - PSRR with the VGA, 12 mismatch samples (own row)
     - at least 65 dB
     - 65.7 dB (100 kHz, sample 1)
     - 65.3 dB (slow, 100 kHz, sample 1)
   * - Model: cutoff against the transistors, code 8
     - at most 3%
     - 0.38% (500 kHz), 0.07% (100 kHz)
     - 0.44% (fast, 500 kHz)
   * - Model: OTA gain in place, stage 1
     - at least 120
     - 155.7
     - 135.7 (fast)
   * - Model: OTA gain in place, stages 2 and 3, with the VGA loading stage 3
     - at least 50
     - 70.5 (stage 2), 77.7 (stage 3)
     - 60.7 (fast, stage 2)

The PSRR fell to 55.5 dB when the first VGA came in, because its input pair
had no cascode and its cascode bias hung on vdd (design review V1). With the
pair cascoded from its tail, the worst of the row's 72 samples reads 65.3 dB
(slow, 100 kHz, sample 1). The psrr bench reads stage 3's output (o3p, o3n)
beside the filter's, at gain settings 0 and 7. Over the 72 samples the
filter alone gives 67.0 dB or more at stage 3's output, so the VGA now takes
about 1.7 dB from the worst sample, against 11.5 dB before its repair.

.. list-table:: PSRR at 100 kHz over the 72 samples, worst case (psrr bench, CI run of 5a92a7c)
   :header-rows: 1

   * - Output
     - Setting 0
     - Setting 7
   * - Filter (outp, outn)
     - 65.3 dB (slow, 100 kHz, sample 1)
     - 66.1 dB (slow, 100 kHz, sample 1)
   * - Stage 3 (o3p, o3n)
     - 67.0 dB (slow, 100 kHz, sample 1)
     - 66.9 dB (slow, 100 kHz, sample 1)

Supply current by block
~~~~~~~~~~~~~~~~~~~~~~~

From the drain currents of the devices on vdd at code 8, gain setting 0 (op
bench, CI run of 5a92a7c). The DAC and the range driver draw only leakage.
What the devices on vdd leave unaccounted against the supply's own current
is under 0.1 uA.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow
     - fast
   * - Stage 1 (biquad_q1932)
     - 2.870 mA
     - 2.619 mA
     - 3.170 mA
   * - Stage 2 (biquad_q0707)
     - 0.726 mA
     - 0.661 mA
     - 0.805 mA
   * - Stage 3 (biquad_q0518)
     - 0.607 mA
     - 0.552 mA
     - 0.673 mA
   * - VGA
     - 0.254 mA
     - 0.229 mA
     - 0.282 mA
   * - Bias cell
     - 0.151 mA
     - 0.138 mA
     - 0.166 mA
   * - Tune servo
     - 0.043 mA
     - 0.039 mA
     - 0.047 mA
   * - Total
     - 4.651 mA
     - 4.239 mA
     - 5.142 mA

The supply row bounds the current at tt only, where 0.35 mA of margin is
left; the fast corner draws 5.14 mA.

Gain steps
----------

The figures of this section come from the CI run of 5a92a7c unless another run is named.
The VGA (xschem/vga.sch, typed out by xschem/vga.tcl) follows stage 3 and
drives the outputs. It is a fully differential inverting amplifier: Rin of
40.2 kOhm per side from stage 3's outputs to the summing nodes, and eight
feedback resistors Rf(k) from each output, from 39.5 kOhm for setting 0 to
443.6 kOhm for setting 7, each Rin x 10^(3k/20) / 1.0162, all rppd of 1 um
width. Rin sits 1.62% (0.14 dB) above Rf(0) because the filter alone runs
0.13 dB high at tt, and that centres the whole between the gain limits at
mid code. A 3-to-8 decoder on gain2 to gain0 closes one switch per side
between Rf(k) and the summing node. The switches sit where the loop holds
the voltage still, so their on-resistance does not follow the signal, but it
moves with process, temperature and supply. Each switch is therefore sized
in proportion to 1/Rf(k), and an always-on switch of the same share sits in
series with Rin, so the share is the same in every resistor of the loop and
drops out of the gain. Over tt, slow, fast, ss at 3.0 V and 85 C, and ff at
3.6 V and -40 C the share moves from 0.22% to 0.63% of Rf(0), and the gain
by 0.002 dB at setting 0 and 0.005 dB at setting 7 (``make vga-alone`` on
commit 821315b, record doc/results/vga_alone.rst). A capacitor across each
Rf(k) (Cf Rf = Rin Csum) keeps the feedback factor flat with frequency.

The OTA has two stages. The first is an NMOS pair, cascoded so that its
drains follow its tail and not vdd, folded into PMOS sources, with a
Miller capacitor of 3.75 pF and a 6 kOhm nulling resistor to the second
stage, a PMOS common source with an NMOS load. Each stage has its own
common-mode loop. The first stage's output common mode is held by copying
the second stage's current (M4) into the fold sources' bias, and the output
common mode by 1.15 MOhm sense resistors and an amplifier that sets the
second stage's loads. A single common-mode loop through both stages left a
path from the outputs through Rf to the pair that defeated ngspice's
operating point (failure note on the two-stage VGA's operating point). Its
loop gain at DC is 2310 at tt and at least 1653 (fast, setting 0) at any corner and
setting, so the gain is the ratio of the resistors to within 0.05%. The
VGA draws 0.254 mA at tt from one bias current of 8 uA.

The outputs onto a SAR ADC's sampling network (100 Ohm and 2 pF per side,
tracking half of each 1 us, reset to 1.65 V in hold) give the same sampled
gain as a plain 2 pF load within 0.001 dB, lag it by 0.2 ns at most, and
leave a residual after a fitted sine of 1.25 uV rms at most (``make
sampling`` on commit 821315b, record doc/results/sampling.rst). The VGA's
own lag from its input to its outputs is 22 ns at setting 0 and 71 ns at
setting 7 with either load; it is linear and the same for every sample, so
the ADC needs nothing beyond the 500 ns track phase that it has.

Stage 3 sees Rin in parallel with its own load. Its OTA's gain in place is
77.7 at tt and 66.6 at fast with the VGA loading it (model bench).

.. list-table:: Gain at each setting, tt, code 8 (``make sim-vga`` on commit 821315b; record doc/results/vga_gain.rst)
   :header-rows: 1

   * - Setting
     - gain2 gain1 gain0
     - Nominal
     - 100 kHz range: gain, cutoff
     - 500 kHz range: gain, cutoff
   * - 0
     - 0 0 0
     - 9 dB
     - 8.95 dB, 101.0 kHz
     - 8.95 dB, 506.2 kHz
   * - 1
     - 0 0 1
     - 12 dB
     - 11.95 dB, 101.0 kHz
     - 11.95 dB, 506.2 kHz
   * - 2
     - 0 1 0
     - 15 dB
     - 14.95 dB, 101.0 kHz
     - 14.95 dB, 506.2 kHz
   * - 3
     - 0 1 1
     - 18 dB
     - 17.95 dB, 101.0 kHz
     - 17.95 dB, 506.1 kHz
   * - 4
     - 1 0 0
     - 21 dB
     - 20.95 dB, 101.0 kHz
     - 20.95 dB, 506.1 kHz
   * - 5
     - 1 0 1
     - 24 dB
     - 23.94 dB, 101.0 kHz
     - 23.95 dB, 505.9 kHz
   * - 6
     - 1 1 0
     - 27 dB
     - 26.94 dB, 101.0 kHz
     - 26.94 dB, 505.5 kHz
   * - 7
     - 1 1 1
     - 30 dB
     - 29.94 dB, 101.0 kHz
     - 29.94 dB, 504.7 kHz

Over the corners the gain at every setting follows the filter's own gain at
that corner: the largest error against 9 + 3k dB from 10 Hz to half the
cutoff is 0.293 dB (fast, 100 kHz, setting 0), and the steps stay within
0.004 dB of 3 dB without mismatch. With six mismatch samples at each
corner the largest step error is 0.032 dB (slow, 500 kHz, sample 2), against 0.2 dB,
and the largest gain error 0.369 dB (slow, 500 kHz, sample 1). The cutoff moves by
at most 0.31% over the settings (fast, 500 kHz), because the VGA's
closed-loop bandwidth at setting 7 is about 2.4 MHz. That is the one
cutoff-shift figure of this datasheet; the gain table above gives the
cutoffs at tt.

.. list-table:: VGA figures at setting 7 and over the settings (CI run of 5a92a7c)
   :header-rows: 1

   * - Figure
     - tt, 100 kHz
     - tt, 500 kHz
     - Worst over corners
   * - THD at 1.6 Vpp differential output, setting 7, code 8
     - -119.9 dBc
     - -116.0 dBc
     - -108.8 dBc (slow, 500 kHz)
   * - Input-referred noise, 10 Hz to the cutoff, 85 C, setting 7
     - 27.2 uV
     - 49.8 uV
     - 51.2 uV (fast, 500 kHz)
   * - Output noise, 10 Hz to 10 MHz, 85 C, setting 0
     - 0.190 mV
     - 0.234 mV
     - 0.234 mV (tt, 500 kHz)
   * - Output noise, 10 Hz to 10 MHz, 85 C, setting 7
     - 1.185 mV
     - 1.922 mV
     - 1.922 mV (tt, 500 kHz)
   * - Differential loop's phase margin, settings 0 and 7
     - 80.1 deg
     - 80.0 deg
     - 70.6 deg (fast, setting 0)
   * - Common-mode loops' phase margin (output and first stage), settings 0 and 7
     - 94.9 deg
     - 94.9 deg
     - 88.5 deg (slow, first stage, setting 0)

The THD at setting 7 lies far below the filter's own, because the filter
then runs at a ninth of the swing and the VGA's loop gain suppresses its own
distortion. The output noise is integrated from 10 Hz to 10 MHz; what lies
above 10 MHz was not integrated.

Behavioural model
-----------------

The model is the design's three stages and the VGA with each OTA and each
tune PMOS replaced by a Verilog-A device. The resistors, capacitor arrays,
bank gates, the VGA's feedback resistors, switches and decoder, and the wire loads
stay the kit's devices as designed, so the model follows the corner's
passives and switches and takes the gain pins as the transistors do. The bias cell, DAC, servo and
range driver are left out. The code enters as the gate voltage that they set
at that code, and the range as the bank-select levels. ``make model``
compiles ``model/*.va`` with OpenVAF into build/model and writes the model's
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

.. list-table:: Cutoff at code 8, model against transistors (model bench, CI run of 5a92a7c)
   :header-rows: 1

   * - Corner
     - Range
     - Transistors
     - Model
     - Error
   * - tt
     - 500 kHz
     - 506.2 kHz
     - 508.1 kHz
     - +0.38%
   * - tt
     - 100 kHz
     - 101.04 kHz
     - 101.10 kHz
     - +0.07%
   * - slow
     - 500 kHz
     - 426.5 kHz
     - 428.2 kHz
     - +0.39%
   * - slow
     - 100 kHz
     - 84.88 kHz
     - 84.96 kHz
     - +0.10%
   * - fast
     - 500 kHz
     - 612.9 kHz
     - 615.6 kHz
     - +0.44%
   * - fast
     - 100 kHz
     - 122.45 kHz
     - 122.52 kHz
     - +0.06%

The model bench also compares the gain at every setting, at a tenth of the
nominal cutoff (CI run of 5a92a7c): the model is within 0.005 dB of the transistors at every
setting, corner and range (0.0004 dB at tt in the 100 kHz range, 0.003 dB
in the 500 kHz range, 0.0041 dB at most, slow, 500 kHz).

The OTAs in place give the same check from the other side. The bench reads
each OTA's gain in the running filter, its output over its input at 10 Hz,
on the transistors and on the model. The gain in place is what holds Q and
the cutoff against the OTA's finite gain, and the design needs at least 120
in stage 1 and 50 in the others.

.. list-table:: OTA figures at tt (model bench, CI run of 5a92a7c)
   :header-rows: 1

   * - OTA
     - gm
     - rout, each side
     - Gain with outputs open (gm rout)
     - fnd
     - Gain in place, transistors / model
     - Unity-gain frequency in place, 500 kHz range, transistors / model
   * - Stage 1
     - 22.1 mS
     - 343 kOhm
     - 7590
     - 167 MHz
     - 155.7 / 155.7
     - 98.4 / 97.7 MHz
   * - Stage 2
     - 6.52 mS
     - 376 kOhm
     - 2450
     - 87.7 MHz
     - 70.5 / 70.5
     - 61.0 / 54.5 MHz
   * - Stage 3
     - 5.50 mS
     - 378 kOhm
     - 2080
     - 78.7 MHz
     - 77.7 / 77.7
     - 77.7 / 62.0 MHz
   * - VGA (two stages)
     - 231 mS
     - 165 kOhm
     - 38100
     - 0.054 MHz
     - 7419 / 7421
     - 44.9 / 17.8 MHz

Stage 2's OTA runs at less current than before the VGA (gm 6.52 mS against
7.52 mS), which gave back current for the VGA within the 5 mA; its gain in
place, 70.5 at tt and 60.7 at fast, keeps the 50 that the design asks for.
Stage 3's gain in place is read with the VGA's Rin loading it. The VGA's
figure here is its OTA's gain in place at setting 0 (output over the
summing node's voltage at 10 Hz); its loop gain, the row of the VGA, is that
gain times the feedback factor. The model gives the two-stage OTA one pole,
at the first stage's output with the outputs shorted (54 kHz), so its
unity-gain frequency in place reads 60% low; at the cutoff the VGA's loop
gain is still over 100, and the model's gain at every setting agrees with
the transistors' as given above.

The unity-gain frequency in place lies about a hundred times above the
cutoff, where the transistor OTA's higher poles and feedthrough count. The
model holds only the fold pole, so it reads 11% low there in stage 2 and
20% low in stage 3. Near the cutoff the model and the transistors agree, as the first
table shows. The tune PMOS fit misses the block run by at most 0.29% at tt
and 0.52% over the corners (fast, stage 1), over the codes' gate voltages.

To simulate the model at a corner, run ``make model`` and then
``signoff sim signoff/gazalf.toml model --corner tt``. The run folder of
each range, for example build/signoff/gazalf.sim.model/spec/model/tt_range_1,
holds cards.spice, the corner's parameters. A deck then includes the kit's
models at that corner, ``spice/biquad_q*.spice`` (for their capacitor rows),
cards.spice, build/model/stages.spice and model/gazalf_model.spice, loads
``build/model/*.osdi`` into ngspice, and calls the filter as
``Xf inp inn outp outn vdd vss gazalf_model range=1 code=8 gain=0``. The model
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
slow and fast (on commit 821315b). The cutoff rises with every code at
every corner, in steps of 2.76% to 3.48%, and at tt codes 0 and 15 reach
0.789 and 1.248 of the code 8 cutoff in the 500 kHz range. The recorded table is
doc/results/sweep_codes.rst, and the curve is under Curves.

Crossings
---------

Outside CI, trim, stab and op ran at the crossings of the corners, with
stage 1 from its extraction and the two-stage VGA in place at gain setting 0
(stab also opens its loops at setting 7), by ``make crossings`` on commit
c6f604f, whose circuits are those of 5a92a7c:

.. code-block:: text

   signoff sim benches/crossings.toml trim stab op --corner ff_3v0_hot,ss_3v0_cold_fast_passives,ff_3v6_hot_slow_passives,sf,fs --samples 0 --out build/crossings

Gain and error are the worse of the two ranges, and the margins the worst
over stages, the VGA, codes and ranges. The trimmed error is without
mismatch, since the crossings run no samples.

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
     - 1
     - 3.41%
     - 8.58 to 8.91 dB
     - 2.71 to 3.48%
     - 61.5 deg
     - 68.3 deg
     - 0.110 V
   * - ss, 3.0 V, -40 C, fast passives
     - 1
     - 3.16%
     - 8.54 to 8.90 dB
     - 2.59 to 3.46%
     - 57.4 deg
     - 63.4 deg
     - 0.143 V
   * - ff, 3.6 V, 85 C, slow passives
     - 13
     - 3.47%
     - 8.68 to 9.19 dB
     - 2.68 to 3.39%
     - 66.1 deg
     - 71.3 deg
     - 0.115 V
   * - sf, 3.3 V, 27 C
     - 8
     - 3.69%
     - 8.83 to 9.13 dB
     - 2.67 to 3.43%
     - 62.0 deg
     - 67.9 deg
     - 0.135 V
   * - fs, 3.3 V, 27 C
     - 8
     - 3.52%
     - 8.84 to 9.13 dB
     - 2.71 to 3.45%
     - 61.8 deg
     - 67.8 deg
     - 0.134 V

The common-mode margins are 80.9 deg or more at every crossing. The supply
current at code 8 reaches 5.16 mA at ss, 3.0 V, -40 C with fast passives and
5.11 mA at ff, 3.0 V, 85 C; the supply row bounds the current at tt only.
The gain at the trimmed code comes closest to its limit at ss, 3.0 V, -40 C
with fast passives, 0.041 dB above 8.5 dB in the 100 kHz range.
Two crossings needed repairs before the VGA came in, when they were first
run. At ff, 3.0 V, 85 C the OTA's MPX in stage 1 had no saturation margin,
and at ss, 3.0 V, -40 C with fast passives the bias follower M3 had 0.084 V
and the gain at the trimmed code fell to 8.61 dB. Both were mended (failure
notes on saturation margins and on the droop at the end codes). Neither is
a corner of signoff/gazalf.toml. ``make crossings`` took 124 s on 8 cores
and about 14 CPU-minutes for the five crossings, which the offset
calibration's benches need of the 100 CPU-minutes CI aims at (CI run of
d90df2e took 73); both stand in signoff/pending with these figures.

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
1f64f32, whose circuits are those of 289e659, before the VGA; this
comparison was not rerun with the VGA. Stage 1's C1 had been lowered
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

.. list-table:: Phase margins of the drawn stage, from its extraction (CI run of c9541f4)
   :header-rows: 1

   * - Corner
     - Range
     - Differential loop
     - Common-mode loop
   * - tt
     - 100 kHz
     - 64.1 deg
     - 87.5 deg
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
stages 2 and 3, the VGA, the references and the fixture from the schematics.

.. figure:: plots/biquad_q1932_layout.png

   biquad_q1932 as drawn: the MIM array (yellow) above and beside the OTA,
   the channel of buses across the block (``make layout-plot`` on commit
   b7ca3f4).

Curves
------

.. figure:: plots/response.png

   Differential gain at the typical corner, code 8, gain setting 0, in both
   ranges, on the transistors with stage 1 extracted (``make sim-tt`` on
   commit 7c63168).

.. figure:: plots/vga.png

   Differential gain at the eight gain settings at the typical corner,
   code 8, 500 kHz range, on the transistors with stage 1 extracted
   (``make sim-vga`` on commit 821315b, table in doc/results/vga_gain.rst).

.. figure:: plots/psrr.png

   Differential PSRR at the typical corner, at the trimmed code, mismatch
   sample 1, on the transistors with stage 1 extracted (``make sweep-psrr``
   on commit 821315b, table in doc/results/sweep_psrr.rst). PSRR here is the
   signal gain over the supply gain, so it turns negative above the cutoff,
   where the signal path falls faster than the supply path.

.. figure:: plots/codes.png

   Cutoff against code over its nominal, on the model at tt, slow and fast
   in both ranges (``make sweep-codes`` on commit 821315b, table in
   doc/results/sweep_codes.rst).

The layout of stage 1 is shown above, under Drawn stage 1.

Offset calibration
------------------

The calibration will cancel the filter's and the VGA's offsets at the
output. Its blocks are built and meet their own benches, but they are not in
the top cell: there they made every simulation of the whole filter 3.4 times
as long and took the PSRR at 100 kHz to 64.07 dB, under the 65 dB held
without them (CI run of d563bec; failure note on the calibration cells in
the top). The text below describes the blocks as designed. A 9-bit current
DAC (offset_dac) injects a differential current into the
VGA's summing nodes, a clocked comparator reads the sign of the output, and
the calibration logic (rtl/dcoc.sv) searches the code from the MSB. After
each trial bit the logic waits 2 clocks for the VGA to settle, strobes the
comparator 5 times 2 clocks apart and keeps the bit when most samples find
the output negative. A calibration takes 102 clocks of 1 MHz from cal to
done. The code is held until the next cal or rst_n. The logic and the
comparator draw no static current outside it, and each up-shifter about
60 nA.

To calibrate, the input is held quiet (no signal, the source's offset as in
use), the gain set, rst_n raised, then cal raised at least three clocks
later, and done awaited. A change of the gain setting needs a new
calibration. A range change moves no DC path, so one calibration serves both
ranges.

The DAC takes its code in two's complement, so that the all-low state
that the level shifters' keepers hold while vddd is absent or late is zero
correction. Its step is 3.40 nA at tt, 0.137 mV referred to the VGA's input
and 1.54 mV at the output at setting 7. Its range is about 35 mV at the
VGA's input, 12.4 mV at the filter's input.

.. list-table:: Blocks of the calibration (schematics; figures from the runs named)
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Value
     - Run
   * - DAC step, tt / slow / fast
     - 3.41 / 3.12 / 3.76 nA
     - make offset-dac on commit 1e07d2a
   * - DAC DNL and largest major step with mismatch, 6 samples a corner
     - -0.58 to +0.33 LSB, 1.30 LSB
     - make offset-dac on commit 1e07d2a
   * - DAC drift, -40 to 85 C and 3.0 to 3.6 V
     - 0.47%
     - make offset-dac on commit 1e07d2a
   * - DAC current from vdd
     - 2.2 to 2.7 uA
     - make offset-dac on commit 1e07d2a
   * - Comparator offset with mismatch, tt, 30 samples
     - mean -0.136 mV, sigma 0.476 mV, worst 1.216 mV
     - make comparator on commit 928192d
   * - Comparator delay to its decision
     - 39.9 to 45.6 ns
     - make comparator on commit 928192d
   * - Comparator input capacitance, clk low
     - 0.61 pF per side
     - make comparator on commit 928192d
   * - Level shifter delay, up / down, worst corner
     - 2.40 / 1.35 ns
     - make cells on commit d563bec
   * - Level shifters' vdd current, idle, 10 up-shifters
     - about 0.6 uA
     - make cells on commit d563bec
   * - Logic: flip-flops, core area
     - 40, 7264.9 um2 (cells 3639.7 um2)
     - make flow on commit 57a81c6
   * - Logic: worst setup and hold slack at 10 MHz, 5% derate
     - 78.8 ns, 0.125 ns
     - make flow on commit 57a81c6
   * - Logic: residual with noise at setting 7, behavioural model
     - 1.33 mV rms, 3.27 mV worst in 1000 calibrations
     - make logic on commit 57a81c6

The logic's residual with noise comes from its testbench, around a
behavioural VGA, DAC and comparator with 1.7 mV rms of noise at the
comparator at setting 7 (49.9 uV at the input times 31.6, with the VGA's
own). A noiseless search ends between one DAC step below zero and zero: the
permanent half step in the DAC makes code 0 exactly zero, but does not
centre the residual.

One calibration of the whole filter on transistors, with the cells in the
top (commit d563bec), stage 1 extracted and the logic's RTL running inside
ngspice (Verilator through d_cosim), at tt with nominal devices, setting 7
and 10 mV at the input, ended at code -206 with 0.27 mV left at the output,
done 102 us after cal. That was one run by hand of that commit's calibration
deck with the logic built by Verilator in place of Icarus. It took 866 s,
and the Icarus build stops on its rejected time steps, so the residual at
every corner with mismatch, over temperature and in the other range, the
timing picture and the seeded-noise run are not characterised
(signoff/pending, and the failure note on the calibration transient through
d_cosim).

On the same commit, with vddd held at 0 V and with vddd 100 us after a 10 us
supply ramp, the DAC sat at code 0 and the outputs at 1.6426 V (slow) and
1.6451 V (fast) common mode, and the runs at tt stopped on a time step too
small near 1.3 V of supply. The vddd current was not simulated.

Limits of the characterisation
------------------------------

Stages 2 and 3 and the references are simulated from their schematics, with
junction areas from each device's finger layout and estimated wire loads.
Only stage 1 is drawn; the VGA is simulated from its schematic. The model
holds at the corner of its block runs and leaves out distortion, noise and
temperature, as described under Behavioural model. The settling after a
range change and after a gain change, and the outputs onto a switched
sampling capacitor, were simulated at tt only, outside CI, with the ADC's
switches as ideal conductances; charge injection from a real switch was not
simulated.
