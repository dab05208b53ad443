Design review
=============

The plan was reviewed before design by reviewers who had only the specification
and the plan. Each finding below was worked as a concrete case and the plan was
changed to fix it. The last column names the testbench or run that holds the fix.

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
       cutoff_trimmed, pm_dm)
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
       cutoffs in its log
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
     - the block runs at the crossings recorded under doc/
