Design review
=============

Each row is a fault found in the plan by working a concrete case through it,
with the fix that went into the design and the testbench or run that holds it.
R1 to R8 were found before design. R9 to R11 came from a second reading of the
plan, and R12 from the first simulations of the whole filter, where it changed
the plan's split of R3. L1 to L7 came from a review of the first landing,
which ran its benches at the corners and crossings, with mismatch samples and
operating-point decks. M1 and M2 came from a review of the plan for the gain
steps, before the VGA was designed; M3 to M5 of that review belong to the
offset calibration, whose blocks are built but not yet in the top
(signoff/pending).
V1 to V6 came from a review of the first VGA, with its supply split by block
and its outputs run onto an ADC's sampling network, and P1 to P5 from a
review of the plan for the drawn macro and power-down, of which only P3 is
covered yet. Figures of M1 and M2 come from the CI run of commit c9541f4,
and figures of V1 to V6 from the CI run of 5a92a7c, unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stage 1 with a 7.5 mS OTA: the DC load at the OTA is R2, the next R1 and
       the CMFB sense in parallel (5.3 k), so the gain in place is only 40 to 52.
       Q of the 1.932 stage falls to 1.4 to 1.5 and the cutoff drops 13%.
     - High
     - OTA gain in place of at least 120 in stage 1 and 50 in the others, with
       the true DC load. Stage 2 is kept at high impedance. R2 and the stage 1
       capacitor ratio are predistorted from an OTA block run at tt.
     - ac, trim and stab at every corner (gain_min, gain_max, stopband,
       cutoff_trimmed, pm_dm), and the model bench's OTA gain in place
       (ota_gain_in_place_1 and ota_gain_in_place_23)
   * - R2
     - Slow corner: the tune PMOS carries 59% of G3 far from its zero-TC point,
       so the trimmed cutoff moves +7% to +12% at -40 C and -4% to -7% at 85 C.
     - High
     - A tune servo holds a replica PMOS at the conductance that the DAC tap
       sets in an rppd resistor, so the tune tracks rppd.
     - trim at slow and fast in both ranges (cutoff_trimmed), stab (pm_bias)
   * - R3
     - A span of 0.78 to 1.25 in 15 codes needs 3.2% steps, and code 0 could
       not reach below 0.775 (0.796 at ss).
     - Medium
     - Span set to 0.80 to 1.25 of the code 8 cutoff, 1.6% quantisation
       budget, taps set from a servo sweep.
     - trim (tune_monotonic, cutoff_trimmed), step_max_pct and the end-code
       cutoffs in its log. The span reaches 0.790 to 1.253 of the code 8
       cutoff at tt in the 500 kHz range (see L1), and the model's code sweep
       (make sweep-codes) shows it at every corner.
   * - R4
     - A fixed 0.568 Vpp input gives 1.6 Vpp only at exactly 9.0 dB. At 8.5 dB
       the output is 1.51 Vpp and THD reads 0.7 to 1.2 dB too good.
     - Medium
     - The THD testbench measures the gain at fc/5 and scales the input for
       1.6 Vpp, and prints vout_vpp.
     - thd at every corner, code and range, and the tcltest case of
       gazalf::thd_input_amp
   * - R5
     - Slow passives at 85 C, mid code: the untrimmed cutoff is 0.8 of nominal
       while the integral runs to the nominal cutoff, giving 58 to 60 uV. Stage
       1 R3 gives most of it.
     - Medium
     - Noise is measured at the code trimmed at 27 C. Stage 1 is scaled as a
       whole if noise is high.
     - noise at every corner at 85 C in both ranges, with its largest
       contributors
   * - R6
     - Low range, slow corner, mid code: the cutoff is 77 to 85 kHz, so the
       differential gain at 100 kHz and the PSRR are 6 to 11 dB low.
     - Medium
     - The PSRR testbench runs at the trimmed code.
     - psrr at every corner with 12 mismatch samples
   * - R7
     - The tune PMOS source is at the signal common mode and its gate on a
       ground-referenced tap, so 10 mV of vcm moves the cutoff 0.5% to 0.9%.
     - Medium
     - The servo replica sits at vcm, the mirror into Rb is cascoded, and vcm
       may drift at most 10 mV.
     - trim prints vcm at each temperature, output_cm and startup at every
       corner
   * - R8
     - The fast and hot crossing at low supply (ff, 85 C, 3.0 V), where the OTA
       gm is lowest, was not in the plan.
     - Low
     - The crossings are slow and cold, fast and hot at 3.0 V, and slow
       transistors against fast passives and the reverse.
     - not run yet, and listed in signoff/pending (crossings)
   * - R9
     - Fast corner at 85 C with rppd and MIM 10% low. The trim lowers R3's
       conductance, which lowers Q in every stage, and the gain at half the
       cutoff droops by about 0.2 dB. The ac rows run at code 8 only, where
       the cutoff is high and no droop shows.
     - High
     - Gain rows at the code trimmed at 27 C, from -40 to 85 C, at every
       corner and in both ranges.
     - trim (gain_trimmed_min, gain_trimmed_max)
   * - R10
     - A separate trim search in each range hides an offset between the
       ranges, such as bank gate resistance lowering the 100 kHz cutoff by
       4%. The low range could then be off by more than 8% with the code
       chosen in the high range.
     - Medium
     - The code is searched once, in the 500 kHz range, and that code is used
       for both ranges in trim, psrr and noise. The C1 bank ratio is 4.285
       instead of 4 to make up for the gate resistance.
     - trim, psrr and noise in the 100 kHz range (cutoff_trimmed)
   * - R11
     - The servo's loop gain rises several times from code 8 to code 0, where
       the replica is near threshold, so a servo with 60 degrees at code 8
       can have about 32 degrees at code 0.
     - Medium
     - pm_bias is the worst margin of the V-to-I and the servo over codes 0,
       8 and 15, at every corner. The servo's Miller capacitor is sized at
       code 0.
     - stab (pm_bias)
   * - R12
     - With 60% of G3 in rppd, the tune PMOS at code 0 carries 4% of G3 from
       below threshold. Its current is then exponential in the 25 mV swing
       of node x, and THD at code 0 is -58 dBc at tt in both ranges.
     - High
     - The rppd part of R3 is 36% of G3 at mid code and the string taps are
       lifted by 0.11 V, so the PMOS has about 0.08 V of overdrive at code 0
       and under 0.5 V at code 15. The cutoff at every code is unchanged.
     - thd at codes 0, 8 and 15 in both ranges at every corner
   * - L1
     - Slow corner, 500 kHz, six mismatch samples of the trim: the untrimmed
       error spread from -19.8% to -13.6%, and one sample already sat at
       code 15, the top of the tuning span (1.20 of the code 8 cutoff).
     - High
     - The trimmed-cutoff row runs six samples at every corner, each trimmed
       on its own. The taps were respaced for 0.79 to 1.25 of the code 8
       cutoff at tt, with steps of 2.8% to 3.5%, and the whole string was
       scaled so that code 8 sits about 2% above nominal. The slowest slow
       sample then picks code 14 and keeps code 15 above it (failure note on
       the spare code).
     - trim with six samples (cutoff_trimmed), tune_monotonic
   * - L2
     - Slow corner, code 0: THD was -66.1 dBc without mismatch, and -63.4 dBc
       worst of five samples, once mismatch broke the even-order
       cancellation. The tune PMOS had 65 mV of overdrive there.
     - Medium
     - R3's rppd part carries 42% of G3 at code 8, the tune PMOS is L=4u at
       W/L 14 for matching, and the servo's output reaches 0.3 V so code 15
       still fits (failure note on THD at code 0). The row thd_mismatch
       holds code 0 at the slow corner with six samples in both ranges. With
       the VGA in place, the slow corner reads -77.2 dBc at code 0 without
       mismatch and -64.87 dBc for the worst sample (500 kHz, sample 6).
       The mismatch case has gained nothing over the -63.4 dBc found before
       the fix, and it is 2.5 dB worse than the -67.35 dBc it read before
       the VGA (CI run of b6235a5).
     - thd, thd_mismatch
   * - L3
     - The servo's vcm port was connected to nothing. Its replica sat at a
       level of its own (1.641 V at tt), and with mismatch vcm spread from
       1.629 V to 1.662 V while the replica stayed put.
     - Medium
     - The replica straddles vcm with 50 mV across it, and a level
       amplifier holds its midpoint at vcm (failure note on the servo
       replica level).
     - trim with samples (cutoff_trimmed), op, stab (pm_bias)
   * - L4
     - The stopband was read at four times the measured cutoff, which gives
       72 dB whatever the cutoff. At the fast corner, code 8, the cutoff is
       604 kHz and four times the nominal cutoff shows 62.2 dB.
     - Medium
     - The ac bench reads the attenuation at four times the nominal cutoff.
     - ac (stopband)
   * - L5
     - Operating points at codes 0, 8 and 15: bias mirrors, the bias
       amplifier's tail, servo mirrors and stage 3's CMFB sinks had from
       -0.1 V to 4 mV of margin above their saturation voltage.
     - High
     - Every device meant to be saturated keeps 0.1 V, at every corner and
       crossing (failure note on saturation margins).
     - op (op_margin)
   * - L6
     - ss transistors with fast passives, 3.0 V, -40 C: the gain at the
       trimmed code fell to 8.54 dB against 8.5 dB.
     - Medium
     - More Q in stages 2 and 3 and stage 1's gain centred between the
       passive corners (failure note on the droop at the end codes). With
       stage 1 extracted and the VGA in place, the gain at the trimmed code
       is at least 8.66 dB at every corner (fast, 500 kHz) and 8.69 dB at the
       crossings (make crossings on the circuits of c9541f4). Before the VGA
       it was 8.65 dB with stage 1's schematic (commit 1f64f32).
     - trim (gain_trimmed_min) at the corners, the crossings table in the
       datasheet
   * - L7
     - Every transient started with the range and code pins at 0 V and
       switched them 1 ns in.
     - Low
     - The pins hold their level from t = 0, and follow the supply in the
       benches that ramp it.
     - func, thd, supply, startup
   * - M1
     - The VGA's OTA sized for bandwidth: gm 0.8 mS into Rf + Rin and 200 k
       sense resistors gives a loop gain of about 12 at setting 0 and 6 at
       setting 7. The VGA loses 0.67 to 1.3 dB, the whole falls to about
       8.15 dB, and the step from 6 to 7 is 0.21 dB short.
     - High
     - The OTA is sized by its gain in place: loop gain at DC of at least 20
       at every setting and corner, 1 MOhm sense resistors per side, ib5 of
       8 uA for gm 1.58 mS, and each Rf(k) pre-scaled from a block run at tt
       (failure notes on the VGA's loop gain near its floor and on its gain
       before the pre-scaling). The loop gain is 29.6 at setting 0 and tt,
       and 25.8 at its worst (fast).
     - vga at every corner (vga_gain 0.452 dB worst, vga_cutoff_shift), with
       six mismatch samples per corner (vga_step 0.061 dB worst), and the
       project's row vga_loop_gain at settings 0 and 7; stab opens the VGA's
       differential loop at settings 0 and 7 and its common-mode loop (pm_dm,
       pm_cm)
   * - M2
     - A Rin of 20 k in parallel with stage 3's load takes its OTA's gain in
       place from 118 to about 57 at tt and 49 at fast, under the 50 of R1,
       and the trimmed gain at fast to about 8.43 dB.
     - High
     - Rin is 40 k, and stage 3's R2 was re-scaled with Rin in place. Stage
       3's OTA reads a gain in place of 77.4 at tt and 66.5 at fast with the
       VGA loading it, and the gain at the trimmed code is at least 8.66 dB
       (fast, 500 kHz).
     - trim (gain_trimmed_min) at every corner, and the model bench's
       ota_gain_in_place_23, whose stage 3 figure is read with the VGA in
       place (60.7 worst, stage 2 at fast)
   * - M3
     - Half a DAC step of 2.9 mV, 2 mV of comparator offset and 0.5 mV of
       settling came to 5.4 mV at setting 7 before any margin, and a search
       on the comparator's sign can end a whole step off.
     - High
     - The DAC has 9 bits over about 35 mV at the VGA's input, a step of
       1.54 mV at the output at setting 7, with a permanent half step that
       makes code 0 exactly zero. A search on the sign still ends up to a
       step below zero: the half step does not centre the residual, which
       would need a half step switched on by done. The comparator's offset
       is 0.476 mV rms at tt.
     - Not covered. The dcoc bench needs the cells in the top, which are
       out of it again (signoff/pending); its one case at tt, setting 7, on
       commit d563bec left 0.27 mV but took 866 s.
   * - M4
     - 1.6 mV rms of noise at the output at setting 7, with one decision a
       bit, left about one calibration in seven more than 2.5 mV off.
     - Medium
     - Each bit is decided by the majority of 5 samples 2 clocks apart, 102
       clocks a calibration.
     - logic (logic_bench): 1.33 mV rms and 3.27 mV worst in 1000
       calibrations with the noise in its model. The seeded-noise run of
       the whole filter is not done (signoff/pending).
   * - M5
     - With vddd absent or late, the up-shifters' latches and the logic's
       flip-flops hold arbitrary states: a full-scale code moves each output
       by about 0.37 V at setting 7.
     - High
     - Each up-shifter has a detector of vddd and keepers on the 3.3 V side
       that hold its output low, and the DAC takes two's complement, so
       all-low is zero correction. rst_n asserts at once.
     - The cell's bench (make cells) shows the keeper pulling a latch set
       high back to 0 V. The whole filter's power-up runs need the cells in
       the top (signoff/pending); on commit d563bec they held code 0 and the
       common mode at slow and fast and stopped at tt.
   * - V1
     - tt, setting 0, one mismatch draw: supply to differential output
       -62.9 dB at 1 kHz against -75.3 dB at stage 3's output. The VGA's
       pair had no cascode and its cascode bias hung on vdd, so the pair's
       drains followed vdd.
     - High
     - The VGA's pair is cascoded (MXP, MXN) with their gates on a diode
       from the tail, so its drains follow its source. The PSRR at 100 kHz
       is 65.3 dB at worst (slow, 100 kHz, sample 1), against 55.5 dB before.
     - psrr at every corner with 12 mismatch samples, at settings 0 and 7,
       with stage 3's figure beside the filter's, and the project's row
       psrr_with_vga (65 dB)
   * - V2
     - The whole spanned 8.779 to 9.452 dB, 0.048 dB from the limit at slow,
       500 kHz, and the VGA's loop gain of about 29 moved its gain 0.16 dB
       over the corners in the filter's direction.
     - High
     - A second stage with Miller compensation and one common-mode loop a
       stage (failure notes on the two-stage VGA's operating point, its
       Miller zero, its first-stage headroom and the first-stage loop read
       as positive). The loop gain at DC is 1653 or more, so the gain is a
       ratio of rppd resistors, and Rin sits 1.62% above Rf(0) to centre the
       whole. The gain spans 8.71 to 9.26 dB at mid code and vga_gain is
       0.293 dB. With mismatch the margin is 0.13 dB at mid code and
       0.05 dB at the trimmed code, short of the 0.15 dB aimed at, which
       the filter's own spread prevents (failure note on the gain margin
       with mismatch; signoff/pending).
     - ac, trim and vga at every corner (gain_min, gain_max,
       gain_trimmed_min, gain_trimmed_max, vga_gain, vga_loop_gain), the
       project's row vga_gain_centred (0.3 dB), and the three attempts of
       the failure note
   * - V3
     - Setting 0, slow at 85 C and 3.0 V against fast at -40 C and 3.6 V:
       the switches' share of Rf moved from 0.67% to 1.84%, 0.10 dB.
     - Medium
     - One switch a setting, each sized in proportion to 1/Rf(k), decoded
       from the gain pins, and an always-on switch of the same share in
       series with Rin. The share moves from 0.22% to 0.63% and
       the gain by 0.002 dB at setting 0 and 0.005 dB at setting 7.
     - ``make vga-alone`` (doc/results/vga_alone.rst), the VGA alone at tt,
       slow, fast, ss at 3.0 V and 85 C, and ff at 3.6 V and -40 C
   * - V4
     - Setting 7, 500 kHz, 2 pF per side through 100 Ohm, reset in hold,
       1 MS/s: an error of about 10 LSB of 12 bits against a plain 2 pF
       load, which a fitted sine showed to be a constant lag.
     - Low
     - None to the circuit: the sampled gain is within 0.001 dB of the
       plain load's, the delay 0.19 ns at most, and THD and residual
       move by no more than the fit resolves.
     - ``make sampling`` (doc/results/sampling.rst), settings 0 and 7 in
       both ranges at tt
   * - V5
     - The common-mode sense resistors fell to 0.90 MOhm at the fast
       resistor corner, under the 1 MOhm planned.
     - Low
     - 1.15 MOhm at tt, 1.035 MOhm at the low resistor corner.
     - The schematic (RSP, RSN) and vga_loop_gain
   * - V6
     - Settling after a gain change was never simulated, and the datasheet's
       two cutoff-shift figures disagreed.
     - Low
     - A bench of the change from setting 0 to 7 and back with a tone
       running; the datasheet quotes the cutoff shift of the vga bench
       alone (0.31% at worst).
     - ``make gain-change`` (doc/results/gain_change.rst) and
       vga_cutoff_shift
   * - P3
     - CI took 133 CPU-minutes against 100 before any drawn block was added.
     - High
     - The decks start from their own operating point, the sweeps read
       only the band of their figures, psrr runs at 100 kHz alone, and a
       start point sets the VGA's decoder for the setting a deck runs. On
       the old VGA this cut the five largest benches from 7916 s to 3469 s,
       but the repaired VGA's operating points cost more, and CI took 112
       CPU-minutes (CI run of 5a92a7c). Start points then left out the
       nodes that need no start and took the decoder's levels from
       themselves, the trim searches ran in one ngspice session a case, and
       func and startup stepped at their print step: CI took 73
       CPU-minutes and 715 s on 8 cores (CI run of d90df2e), with no figure
       moved by a hundredth of its margin.
     - .ci/run prints its CPU time; doc/results/ci_time.rst gives the
       seconds of each bench (make ci-time)
