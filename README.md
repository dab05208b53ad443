# Gazalf

Gazalf is a fully differential sixth-order Butterworth anti-aliasing filter for
IHP SG13G2. It sits between a sensor front end and a SAR ADC, gives 9 dB of
gain, and has two cutoffs, 100 kHz and 500 kHz, chosen by the range pin. A
4-bit code trims the cutoff once at 27 C, and the trimmed cutoff then holds
from -40 to 85 C. It runs from 3.3 V (3.0 to 3.6 V), takes a 1.2 V reference
and drives 2 pF per side at a 1.65 V common mode.

```
          1k  +--------------+   +--------------+   +--------------+
 inp/inn -/\/-| biquad_q1932 |-->| biquad_q0707 |-->| biquad_q0518 |--> outp/outn
              +--------------+   +--------------+   +--------------+
                 |     ^  vtune (six tune PMOS gates)    ^
 vref --> bias --+---- | -------> ib1..ib3, vcm          |
 code3..0 --> tune_dac --> vtap --> tune_servo ----------+
 range --> range_driver --> sel, sel_b (C1 and C2 banks, five times the capacitance)
```

Each stage is a multiple-feedback (Rauch) lowpass with 3 dB of gain, built
from rppd resistors, cap_cmim arrays and a folded-cascode OTA with resistive
common-mode feedback. R3 of every stage is an rppd resistor in parallel with
an sg13_hv PMOS in triode. The tune servo holds a replica of that PMOS,
centred on the common mode vcm, at the conductance that the DAC tap sets in
an rppd resistor, so the code moves the cutoff from 0.80 to 1.26 of its
code 8 value in steps of 2.8% to 3.4%, and the tune follows rppd over process
and temperature. Stage 1 is drawn (layout/biquad_q1932.tcl), and every row
of the whole filter simulates its extraction. doc/datasheet.rst describes
the pins, the tuning, the drawn stage and the measured figures.

## Results

The figures below come from one run: `.ci/run` on a clean clone of commit
b7ca3f4 on 2026-12-24, which ran `signoff run` on signoff/gazalf.toml over
the tt, slow and fast corners and on signoff/biquad_q1932.toml. Every row of
the whole filter simulates stage 1 from its extraction (Magic's, with the
fingers of each device merged, see below) and stages 2 and 3 and the
references from their schematics, with junction areas and estimated wire
loads. signoff's own table calls these figures "on the schematic" because
those cells are. The worst column gives the worst value over corners,
ranges, codes and mismatch samples, and says where it fell. The typical
column is the tt corner, worst of its two ranges. That CI run took 1413 s
on 8 cores for `make test`, and 1417 s for the whole of `.ci/run`.

| Row | Limit | Worst (where) | Typical | Source |
|---|---|---|---|---|
| Passband gain at code 8, lowest (gain_min) | >= 8.5 dB | 8.87 dB (fast, 500 kHz) | 9.09 dB | extracted stage 1 |
| Passband gain at code 8, highest (gain_max) | <= 9.5 dB | 9.44 dB (slow, 500 kHz) | 9.19 dB | extracted stage 1 |
| Gain at the trimmed code, -40 to 85 C, lowest (gain_trimmed_min) | >= 8.5 dB | 8.80 dB (fast, 500 kHz) | 9.01 dB | extracted stage 1 |
| Gain at the trimmed code, -40 to 85 C, highest (gain_trimmed_max) | <= 9.5 dB | 9.30 dB (tt, 500 kHz) | 9.30 dB | extracted stage 1 |
| Attenuation at four times the nominal cutoff, code 8 (stopband) | >= 60 dB | 63.1 dB (fast, 500 kHz) | 73.2 dB | extracted stage 1 |
| Trimmed cutoff error, -40 to 85 C, 6 mismatch samples (cutoff_trimmed) | <= 8 % | 4.35 % (slow, 100 kHz, sample 6) | 3.87 % | extracted stage 1 |
| Smallest cutoff step between codes (tune_monotonic) | >= 0.1 % | 2.81 % (fast, 100 kHz) | 2.85 % | extracted stage 1 |
| Differential PSRR at 100 kHz, 12 mismatch samples (psrr) | >= 45 dB | 67.2 dB (slow, 100 kHz, sample 3) | 67.5 dB | extracted stage 1 |
| THD at 1.6 Vpp, tone at fc/5, codes 0, 8, 15 (thd) | <= -60 dBc | -71.0 dBc (slow, code 0, 500 kHz) | -80.5 dBc | extracted stage 1 |
| THD at code 0, slow, 6 mismatch samples (thd_mismatch) | <= -60 dBc | -62.5 dBc (500 kHz, sample 4) | | extracted stage 1 |
| Input-referred noise, 10 Hz to fc, 85 C (noise) | <= 60 uV | 49.7 uV (fast, 500 kHz) | 49.6 uV | extracted stage 1 |
| Supply current, tt only (supply_current) | <= 5 mA | 4.51 mA | 4.51 mA | extracted stage 1 |
| Gain of a tone from power-up, tt (function_typical) | 8.5 to 9.5 dB | 9.10 dB | 9.10 dB | extracted stage 1 |
| Gain of a tone from power-up (function) | 8.5 to 9.5 dB | 8.88 to 9.31 dB | 9.10 dB | extracted stage 1 |
| Output common mode (output_cm) | 1.6 to 1.7 V | 1.652 to 1.657 V | 1.654 V | extracted stage 1 |
| Common mode after a 10 us or 1 ms supply ramp (startup) | 1.6 to 1.7 V | 1.649 V (slow) | 1.650 V | extracted stage 1 |
| Saturation margin, codes 0, 8, 15 (op_margin) | >= 0.1 V | 0.119 V (fast) | 0.136 V | extracted stage 1 |
| Differential loop phase margin (pm_dm) | >= 45 deg | 62.0 deg (slow, 100 kHz) | 63.7 deg | extracted stage 1 |
| Common-mode loop phase margin (pm_cm) | >= 45 deg | 79.3 deg (fast, 500 kHz) | 80.4 deg | extracted stage 1 |
| Bias and servo phase margin, codes 0, 8, 15 (pm_bias) | >= 45 deg | 67.3 deg (fast) | 67.4 deg | extracted stage 1 |
| Drawn stage 1 alone, worse of its two loops (pm_drawn) | >= 45 deg | 62.0 deg (slow, 100 kHz) | 63.9 deg | extraction |
| Model against transistors (model_cutoff) | <= 3 % | not built, pending | | |

Stretch rows, which gate nothing: PSRR of 55 dB is met (67.2 dB worst), and
THD of -70 dBc is met (-71.0 dBc worst). The trim picks code 8 at tt, 14 at
slow and 1 at fast. The kit's DRC deck finds one rule on the drawn stage,
MIM.gR, a recommended limit of 174,800 um2 of MIM on a whole chip, against
657,484 um2 in the stage. It stays open in signoff/pending, because a
quarter of the capacitance would double the noise.

### From schematic to extraction

The same rows at tt, slow and fast with stage 1 from its schematic (its
LVS netlist, which has no wire loads, `signoff sim benches/crossings.toml trim
stab op --corner tt,slow,fast --schematic --samples 0` on commit baf5415,
whose circuits are those of b7ca3f4) against the CI run above. Stage 1's C1
had been lowered by 1.5 pF, the floating equivalent of the 2.9 pF of wiring
on each drawn x node, after an earlier extraction showed stage 1's pole 1%
low and 0.1 dB more gain near 250 kHz at the slow corner. Each cell gives
the schematic's figure, then the extraction's.

| Corner, range | Cutoff at the trimmed code, 27 C | Gain at the trimmed code, lowest / highest | Stage 1 differential margin | Stage 1 common-mode margin |
|---|---|---|---|---|
| tt, 500 kHz | 494.4 to 492.8 kHz (-0.32%) | 9.010 / 9.233 to 9.011 / 9.303 dB | 81.5 to 79.8 deg | 87.0 to 84.6 deg |
| tt, 100 kHz | 98.4 to 98.3 kHz (-0.03%) | 9.010 / 9.287 to 9.011 / 9.300 dB | 66.3 to 63.9 deg | 89.0 to 87.3 deg |
| slow, 500 kHz | 496.8 to 496.2 kHz (-0.11%) | 8.916 / 9.289 to 8.983 / 9.289 dB | 80.5 to 78.7 deg | 87.7 to 85.5 deg |
| slow, 100 kHz | 98.3 to 98.3 kHz (+0.03%) | 8.838 / 9.289 to 8.851 / 9.289 dB | 64.4 to 62.0 deg | 89.4 to 88.0 deg |
| fast, 500 kHz | 503.0 to 501.4 kHz (-0.32%) | 8.720 / 9.032 to 8.797 / 9.029 dB | 82.2 to 80.6 deg | 86.2 to 83.7 deg |
| fast, 100 kHz | 100.2 to 100.2 kHz (-0.04%) | 8.789 / 9.035 to 8.804 / 9.049 dB | 66.7 to 64.4 deg | 88.5 to 86.6 deg |

The extraction takes 1.4 to 2.5 degrees from stage 1's loops and moves the
trimmed cutoff by 0.3% at most. The trim picks the same code in every case.

Magic extracts each of the stage's 728 fingers as a device of its own, which
made every simulation of the whole filter about five times slower.
`make extract` therefore merges the fingers of each device, with their
widths and junction areas summed (layout/merge_fingers.tcl), and both
configurations simulate that netlist. At tt in the 100 kHz range the merged
netlist gave the same cutoff and gain as the per-finger one to five
digits, and a stage 1 differential margin of 63.9 degrees against 67.7
degrees (`signoff sim` of ac and stab, with and without `-D merged=`).

## Use

Simulate the filter at the typical corner in both ranges and plot its
response to doc/plots/response.png:

    make sim-tt

Run the tests, the measurement helpers' tcltest cases, the rule script's
cases and the whole sign-off of both configurations:

    make test

Both draw stage 1 first: `make layout` writes build/layout/biquad_q1932.gds
from layout/biquad_q1932.tcl, `make lvs-netlist` its schematic for LVS (no
wire loads, its OTA included), and `make extract` the extraction that every
simulation uses. `signoff run signoff/biquad_q1932.toml` signs the drawn
stage off on its own (DRC, LVS and the phase margins of its two loops).
`make layout-rules` measures two of the kit's rules on the GDS with a script
of our own (LU.b, and the space beside wide metal), and `make layout-plot`
draws doc/plots/biquad_q1932_layout.png.

`make sweep-psrr` plots the PSRR from 1 kHz to 10 MHz at the typical corner
to doc/plots/psrr.png, and `make crossings` runs trim, stab and op at the
crossings of the corners (benches/crossings.toml), outside CI. The plots
are drawn with KLayout, through its Python module in `$PYTHON_EXE` (by
default /opt/eda/bin/python).

## Tools

The project needs ngspice 45, xschem, Magic, KLayout with its Python module,
tclsh 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
judges every row of the specification from the project's testbenches. Only
a run of `signoff run` whose last line is SIGNOFF PASS is signed off, on
signoff/gazalf.toml and signoff/biquad_q1932.toml. A last line of SIGNOFF OPEN means that every failure is on the
pending list, and is not a sign-off. `.ci/run` installs the packages that it
uses and runs `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells: ota, bias, tune_dac, tune_servo, range_driver |
| spice/ | the three biquads and the top cell gazalf |
| layout/ | the Magic script that draws biquad_q1932, its KLayout helpers, the finger merge of its extraction and the rule script |
| benches/ | ngspice testbenches and the Tcl command benches |
| tcl/gazalf/ | measurement helpers (raw files, crossings, THD, noise, phase margin, trim search) |
| tests/ | tcltest cases of the helpers, the rule script's cases, their input decks and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, one note for each design failure, plots |

The leaf schematics and the biquad netlists were first typed out by short
scripts, which were not kept. Since then they have been edited directly, in
xschem and as text, so none of them is regenerated. benches/stab.sp is
generated by benches/gen_stab.tcl and says so. build/extracted/biquad_q1932_merged.spice
is generated by layout/merge_fingers.tcl and says so.
