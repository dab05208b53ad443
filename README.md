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
an sg13_hv PMOS in triode. The tune servo holds a replica of that PMOS at the
conductance that the DAC tap sets in an rppd resistor, so the code moves the
cutoff in steps of about 2% to 3.6% and the tune follows rppd over process
and temperature. doc/datasheet.rst describes the pins, the tuning and the
measured figures.

## Results

All figures below come from one run: `.ci/run` on a clean clone of commit
915c80f on 2026-12-23, which ran `signoff run signoff/gazalf.toml` over the
tt, slow and fast corners. Every figure is from the schematic. The worst
column gives the worst value over corners, ranges, codes and mismatch
samples, and says where it fell. The typical column is the tt corner, worst
of its two ranges. That CI run took 554 s on 8 cores.

| Row | Limit | Worst (where) | Typical |
|---|---|---|---|
| Passband gain, lowest (gain_min) | >= 8.5 dB | 8.77 dB (fast, 500 kHz) | 8.97 dB |
| Passband gain, highest (gain_max) | <= 9.5 dB | 9.29 dB (slow, 100 kHz) | 9.06 dB |
| Gain at the trimmed code, -40 to 85 C, lowest | >= 8.5 dB | 8.60 dB (fast, 500 kHz) | 8.88 dB |
| Gain at the trimmed code, -40 to 85 C, highest | <= 9.5 dB | 9.21 dB (slow, 100 kHz) | 9.19 dB |
| Stopband attenuation (stopband) | >= 60 dB | 72.0 dB (fast, 500 kHz) | 72.1 dB |
| Trimmed cutoff error, -40 to 85 C (cutoff_trimmed) | <= 8 % | 4.25 % (slow, 100 kHz) | 2.49 % |
| Smallest cutoff step between codes (tune_monotonic) | >= 0.1 % | 1.83 % (fast, 100 kHz) | 2.01 % |
| Differential PSRR at 100 kHz, 12 mismatch samples (psrr) | >= 45 dB | 65.6 dB (slow, 100 kHz, sample 12) | 66.7 dB |
| THD at 1.6 Vpp, tone at fc/5, codes 0, 8, 15 (thd) | <= -60 dBc | -66.1 dBc (slow, code 0, 500 kHz) | -74.0 dBc |
| Input-referred noise, 10 Hz to fc, 85 C (noise) | <= 60 uV | 49.4 uV (fast, 500 kHz) | 48.9 uV |
| Supply current, tt only (supply_current) | <= 5 mA | 4.48 mA | 4.48 mA |
| Gain of a tone from power-up, tt (function_typical) | 8.5 to 9.5 dB | 9.00 to 9.02 dB | 9.00 to 9.02 dB |
| Gain of a tone from power-up (function) | 8.5 to 9.5 dB | 8.79 to 9.22 dB | 9.00 to 9.02 dB |
| Output common mode (output_cm) | 1.6 to 1.7 V | 1.652 to 1.659 V | 1.655 V |
| Common mode after a 10 us or 1 ms supply ramp (startup) | 1.6 to 1.7 V | 1.648 V (slow) | 1.650 V |
| Differential loop phase margin (pm_dm) | >= 45 deg | 62.4 deg (slow, 100 kHz) | 63.7 deg |
| Common-mode loop phase margin (pm_cm) | >= 45 deg | 80.1 deg (fast, 500 kHz) | 81.1 deg |
| Bias and servo phase margin, codes 0, 8, 15 (pm_bias) | >= 45 deg | 81.2 deg (fast) | 82.3 deg |
| Model against transistors (model_cutoff) | <= 3 % | not built, pending | |

Stretch rows, which gate nothing: PSRR of 55 dB is met (65.6 dB worst);
THD of -70 dBc is missed at the slow corner, code 0, in the 500 kHz range
(-66.1 dBc), and is met at tt (-74.0 dBc). The trim picks code 8 at tt, 15 at
slow and 1 at fast.

The figures are on the schematic, with junction areas and estimated wire
loads. biquad_q1932 is drawn and signed off on its own (signoff/biquad_q1932.toml,
below), but the whole filter still simulates its schematic. The Verilog-A
model and the runs at the crossings of the corners are not built yet. They
are listed in signoff/pending, which CI prints.

## Use

Simulate the filter at the typical corner in both ranges and plot its
response to doc/plots/response.png:

    make sim-tt

Run the tests, the measurement helpers' tcltest cases and the whole sign-off:

    make test

Draw biquad_q1932 to build/layout/biquad_q1932.gds, write its schematic for
LVS and sign the drawn stage off on its own (DRC, LVS and the phase margins
of its two loops from its extraction):

    make layout lvs-netlist
    signoff run signoff/biquad_q1932.toml

`make layout-rules` measures two of the kit's rules on the GDS with our own
script (LU.b, and the space beside wide metal), and `make test` runs it too.
`make layout-plot` draws doc/plots/biquad_q1932_layout.png. Layout needs
Magic and KLayout. `make sweep-psrr` plots the PSRR from 1 kHz to 10 MHz at the typical corner
to doc/plots/psrr.png. The plots are drawn with KLayout, through its Python
module in `$PYTHON_EXE` (by default /opt/eda/bin/python).

## Tools

The project needs ngspice 45, xschem, Magic, KLayout, tclsh 8.6 with tcllib, GNU make, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
judges every row of the specification from the project's testbenches. Only
a run of `signoff run signoff/gazalf.toml` whose last line is SIGNOFF PASS is
signed off. A last line of SIGNOFF OPEN means that every failure is on the
pending list, and is not a sign-off. `.ci/run` installs the packages that it
uses and runs `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells: ota, bias, tune_dac, tune_servo, range_driver |
| spice/ | the three biquads and the top cell gazalf |
| layout/ | the Magic script that draws biquad_q1932, and its KLayout helpers |
| benches/ | ngspice testbenches and the Tcl command benches |
| tcl/gazalf/ | measurement helpers (raw files, crossings, THD, noise, phase margin, trim search) |
| tests/ | tcltest cases of the helpers, their input decks and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, one note for each design failure, plots |

The leaf schematics and the biquad netlists were first typed out by short
scripts, which were not kept. Since then they have been edited directly, in
xschem and as text, so none of them is regenerated. benches/stab.sp is
generated by benches/gen_stab.tcl and says so.
