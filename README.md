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
an rppd resistor, so the code moves the cutoff from 0.79 to 1.26 of its
code 8 value in steps of 2.8% to 3.5%, and the tune follows rppd over process
and temperature. Stage 1 is drawn (layout/biquad_q1932.tcl), and every row
of the whole filter simulates its extraction. A Verilog-A model of the
filter (model/) takes its OTA and tune figures from block runs at each
corner and agrees with the transistors' cutoff within 0.4%.
doc/datasheet.rst describes the pins, the tuning, the drawn stage, the model
and the measured figures.

## Results

doc/datasheet.rst is the product's front page. It gives every row's figure
at typical and worst over corners and mismatch, with the run that made it,
and whether it comes from the model, the schematics or the extracted
stage 1. The last CI run, `.ci/run` on a clean clone of commit 289e659,
ended SIGNOFF PASS on signoff/gazalf.toml, where every row is met, and
SIGNOFF OPEN on signoff/biquad_q1932.toml, whose one open item is the kit's
recommended chip-wide MIM area (MIM.gR, in signoff/pending). `make test`
took 1101 s on 8 cores, and the whole of `.ci/run` 1104 s. signoff/pending
also lists the two crossings that were mended outside CI.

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

`make model` compiles the Verilog-A model with OpenVAF and writes its
stages to build/model. `make sweep-codes` runs all 16 codes in both ranges
on the model at tt, slow and fast, and records the table
doc/results/sweep_codes.rst and the plot doc/plots/codes.png.
`make sweep-psrr` runs the PSRR from 1 kHz to 10 MHz on the transistors at
the typical corner and records doc/results/sweep_psrr.rst and
doc/plots/psrr.png. `make crossings` runs trim, stab and op at the
crossings of the corners (benches/crossings.toml). These three stay
outside CI. The plots
are drawn with KLayout, through its Python module in `$PYTHON_EXE` (by
default /opt/eda/bin/python).

## Tools

The project needs ngspice 45, OpenVAF, xschem, Magic, KLayout with its
Python module, tclsh 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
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
| model/ | the Verilog-A OTA, tune PMOS and tune gate, the model's top cell, and the script that writes its stages |
| layout/ | the Magic script that draws biquad_q1932, its KLayout helpers, the finger merge of its extraction and the rule script |
| benches/ | ngspice testbenches, the Tcl command benches and the sweep configurations |
| tcl/gazalf/ | measurement helpers (raw files, crossings, THD, noise, phase margin, trim search, the model's block-run readings) |
| tests/ | tcltest cases of the helpers, the rule script's cases, their input decks and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, one note for each design failure, plots, recorded sweeps |

The leaf schematics and the biquad netlists were first typed out by short
scripts, which were not kept. Since then they have been edited directly, in
xschem and as text, so none of them is regenerated. benches/stab.sp is
generated by benches/gen_stab.tcl and says so. build/extracted/biquad_q1932_merged.spice
is generated by layout/merge_fingers.tcl, and build/model/stages.spice by
model/stages.tcl, and each says so. doc/results/sweep_codes.rst and
doc/results/sweep_psrr.rst are written by benches/plot_codes.tcl and
benches/plot_psrr.tcl, and name the command and commit that made them.
