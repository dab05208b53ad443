# Gazalf

Gazalf is a fully differential sixth-order Butterworth anti-aliasing filter
for IHP SG13G2, with a gain stage after it. It sits between a sensor front end
and a SAR ADC. The filter gives 9 dB of gain and has two cutoffs, 100 kHz and
500 kHz, chosen by the range pin. A 4-bit code trims the cutoff once at 27 C,
and the trimmed cutoff then holds from -40 to 85 C. A resistive VGA after the
filter adds 0 to 21 dB in 3 dB steps (pins gain2 to gain0, setting 0 = 0 dB),
so the whole gives 9 to 30 dB, and it drives the ADC's sampling capacitor of
2 pF per side at a 1.65 V common mode. It runs from 3.3 V (3.0 to 3.6 V) and
takes a 1.2 V reference.

```
          1k  +--------------+   +--------------+   +--------------+   +-----+
 inp/inn -/\/-| biquad_q1932 |-->| biquad_q0707 |-->| biquad_q0518 |-->| vga |--> outp/outn
              +--------------+   +--------------+   +--------------+   +-----+
                 |     ^  vtune (six tune PMOS gates)    ^               ^  ^
 vref --> bias --+---- | -------> ib1..ib3, ib5, vcm ----|---------------+  |
 code3..0 --> tune_dac --> vtap --> tune_servo ----------+                  |
 range --> range_driver --> sel, sel_b (C1 and C2 banks)     gain2..0 ------+
```

Each biquad is a multiple-feedback (Rauch) lowpass with 3 dB of gain, built
from rppd resistors, cap_cmim arrays and a folded-cascode OTA with resistive
common-mode feedback. R3 of every stage is an rppd resistor in parallel with
an sg13_hv PMOS in triode. The tune servo holds a replica of that PMOS,
centred on the common mode vcm, at the conductance that the DAC tap sets in
an rppd resistor, so the code moves the cutoff from 0.79 to 1.25 of its
code 8 value in steps of 2.6% to 3.4%, and the tune follows rppd over process
and temperature. The VGA is a fully differential inverting amplifier: 40 k
in, one of eight rppd feedback resistors chosen by a switch at the summing
node, each switch sized to its resistor with a replica of the same share in
series with Rin, and a two-stage Miller OTA with a cascoded input pair and a
common-mode loop for each stage. Its loop gain at DC is in the thousands,
so its gain is a ratio of matched resistors and moves less than 0.005 dB
over corners, temperature and supply. Stage 1 is drawn
(layout/biquad_q1932.tcl), and every row of the whole simulates its
extraction. A Verilog-A model of the whole (model/) takes its OTA and tune
figures from block runs at each corner and agrees with the transistors'
cutoff within 0.44% and their gain at every setting within 0.005 dB.
These figures, like those below, come from the CI run of 5a92a7c.

## Results

From the CI run of commit 5a92a7c (`.ci/run` on a clean clone, 2026-12-25),
over the tt, slow and fast corners, both ranges and, where a row asks, six or
twelve mismatch samples, at gain setting 0 unless the row names another. The
rows below the line are the project's own.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain, 10 Hz to half the cutoff, code 8 | 8.5 to 9.5 dB | 8.709 / 9.263 dB | fast, 100 kHz / slow, 500 kHz |
| Stopband at four times the nominal cutoff | at least 60 dB | 61.63 dB | fast, 100 kHz |
| Trimmed cutoff error, -40 to 85 C, 6 samples | at most 8% | 5.25% | fast, 500 kHz, sample 2 |
| Untrimmed cutoff error, code 8 (reported) | none | -16.9% to +25.4% | slow / fast, 100 kHz |
| Smallest cutoff step between codes | at least 0.1% | 2.59% | slow, 100 kHz |
| PSRR at 100 kHz, 12 samples | at least 45 dB (55 stretch) | 65.25 dB | slow, 100 kHz, sample 1 |
| THD at 1.6 Vpp, codes 0, 8, 15 | at most -60 dBc (-70 stretch) | -75.92 dBc | slow, code 8, 100 kHz |
| Input-referred noise to the cutoff, 85 C | at most 60 uV | 52.69 uV | fast, 500 kHz |
| Supply current, tt | at most 5 mA | 4.651 mA | tt |
| Tone gain from power-up | 8.5 to 9.5 dB | 8.709 / 9.178 dB | fast, 100 kHz / slow, 500 kHz |
| Output common mode | 1.6 to 1.7 V | 1.6426 V | slow |
| Common mode after a supply ramp | 1.6 to 1.7 V | 1.6485 V | slow, 10 us ramp |
| Phase margin, differential loops | at least 45 deg | 61.85 deg | slow, 100 kHz, stage 3 |
| Phase margin, common-mode loops | at least 45 deg | 81.14 deg | fast, 500 kHz |
| Phase margin, bias and servo loops | at least 45 deg | 67.89 deg | tt, servo at code 0 |
| Model cutoff against the transistors | at most 3% | 0.44% | fast, 500 kHz |
| VGA gain against 9 + 3k dB, every setting | at most 0.5 dB | 0.293 dB | fast, 100 kHz, setting 0 |
| VGA step against 3 dB, 6 samples | at most 0.2 dB | 0.032 dB | slow, 500 kHz, sample 2 |
| Cutoff shift over the gain settings | at most 2% | 0.31% | fast, 500 kHz |
| THD at gain setting 7 | at most -60 dBc | -108.8 dBc | slow, 500 kHz |
| Calibration logic, failed checks of its testbench | 0 | 0 | Icarus |
| Calibration logic, unknown outputs after reset | 0 | 0 | Icarus |
| Calibration logic through the stock flow: violations | 0 | 0 | slow and fast libraries |
| Calibration logic: setup / hold slack at 10 MHz, 5% derate | at least 0 ns | 78.84 / 0.125 ns | slow / fast |
| Residual output offset after calibration (dcoc_residual) | at most 5 mV | not measured | signoff/pending |
| Gain at the trimmed code, -40 to 85 C | 8.5 to 9.5 dB | 8.591 / 9.174 dB | fast, 500 kHz / slow, 100 kHz |
| Saturation margin, codes 0, 8, 15 | at least 0.1 V | 0.110 V | fast |
| THD at code 0, slow, 6 samples | at most -60 dBc | -64.82 dBc | 500 kHz, sample 5 |
| Model: OTA gain in place, stage 1 | at least 120 | 135.7 | fast |
| Model: OTA gain in place, stages 2 and 3 | at least 50 | 60.7 | fast, stage 2 |
| VGA loop gain at DC, settings 0 and 7 | at least 20 | 1653 | fast, setting 0 |
| VGA gain against 9 + 3k dB after its repairs | at most 0.3 dB | 0.293 dB | fast, 100 kHz, setting 0 |
| PSRR at 100 kHz with the VGA, 12 samples | at least 65 dB | 65.25 dB | slow, 100 kHz, sample 1 |
| Drawn stage 1, extracted, phase margin | at least 45 deg | 62.15 deg | slow, 100 kHz |

signoff/gazalf.toml ended SIGNOFF OPEN in the CI run of 5a92a7c: every row
of the filter and the VGA was met, and only the rows of the offset
calibration, which was not built then, were open. signoff/biquad_q1932.toml
ended SIGNOFF OPEN on the kit's recommended chip-wide MIM area alone
(MIM.gR, in signoff/pending). Neither is a sign-off. The planted faults were
caught (the faults check passed in both). That run's `.ci/run` took 6731 s
(112 minutes) of CPU time, over the 100 CPU-minutes that CI aims at. The CI
run of commit d90df2e, with the benches shortened and the circuits
unchanged, gave the same verdicts and every figure of the table above to
the digits printed, and took 715 s of wall time and 4408 s (73 minutes) of
CPU time, user and system, on 8 cores. The CI run of 2b553e8, with the
calibration logic's rows added, ended SIGNOFF OPEN on dcoc_residual alone
(signoff/pending), with every other row met and the three planted faults
caught, in 1079 s and 6354 s (106 CPU-minutes) on a machine that ran the
same decks about 1.5 times slower than in the run of d90df2e
(doc/results/ci_time.rst).

The offset calibration's blocks are built: the logic (rtl/dcoc.sv) with its
testbench, reset test and flow in CI, and the offset DAC, the comparator and
the level shifters, each on its own bench outside CI (make offset-dac, make
comparator, make cells). The figures of the logic's rows above come from
``make logic`` and ``make flow`` on commit 57a81c6. In the top the cells
made every whole-filter run 3.4 times as long and took the PSRR under its
65 dB, so they are not in it yet, and the residual offset after a
calibration of the whole filter is not measured (signoff/pending). The gain stays
0.13 dB inside its limits at mid code with mismatch and 0.05 dB at the
trimmed code, short of the 0.15 dB aimed at after the VGA's repairs
(signoff/pending). doc/datasheet.rst gives the pins, the operation, every
figure at typical and worst with the run that made it, the VGA, the model,
the drawn stage and the curves.

## Use

Simulate the filter at the typical corner in both ranges and plot its
response to doc/plots/response.png:

    make sim-tt

Run the tests, the measurement helpers' tcltest cases, the rule script's
cases and the whole sign-off of both configurations:

    make test

`.ci/run` runs it on a clean tree and ends by printing its wall time and its
CPU time (user and system, with every process it started). After a sign-off
run, `make ci-time` records the runs and seconds of each bench in
doc/results/ci_time.rst, read from the run folders under
build/signoff/gazalf/spec.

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
the typical corner (the psrr bench of the sign-off reads 100 kHz alone) and records doc/results/sweep_psrr.rst and
doc/plots/psrr.png. `make sim-vga` runs the response at the eight gain
settings at tt and records doc/results/vga_gain.rst and doc/plots/vga.png.
`make range-change` switches the range pin both ways with a tone running at
tt, each switch on a rising zero crossing of the tone, and records the
settling in doc/results/range_change.rst.
`make sampling` samples the outputs with a SAR ADC's switched 2 pF at
1 MS/s, beside the plain 2 pF load, at gain settings 0 and 7 in both ranges
at tt, and records doc/results/sampling.rst. `make gain-change` steps the
gain pins from setting 0 to 7 and back with a tone running, in both ranges
at tt, and records the settling in doc/results/gain_change.rst. These two
write their runs under build/ unless RUNS names another folder, and
JOBS=N sets the cores of their simulations.
`make vga-alone` runs the VGA alone with the bias cell at tt, slow, fast and
two crossings of process, temperature and supply, and records its gain and
its switches' share of each resistor in doc/results/vga_alone.rst.
`make offset-dac` runs the offset DAC alone over all 512 codes at tt, slow
and fast, nominal and on six mismatch samples at each, with its power-up,
and records doc/results/offset_dac.rst (24 runs, about 11 CPU-minutes; RUNS
and JOBS as above). `make comparator` runs the comparator alone (decisions,
delay, kickback, current, and its offset on 30 mismatch samples at tt and 6
at slow and fast) and records doc/results/comparator.rst, and
`make comparator-crossings` the same at the crossings. `make cells` runs the
level shifters alone at tt, slow and fast (doc/results/level_shift.rst).
`make crossings` runs trim, stab and op at the crossings of the corners
(benches/crossings.toml). These stay outside CI. In CI, `make logic` runs
the calibration logic's testbench and reset test in Icarus and `make flow`
takes it through the stock OpenROAD flow (doc/results/logic.rst); outside
CI, `make logic-lint` runs Verilator's lint, `make logic-samples` the
testbench at other sample counts, and `make cosim-check` the logic inside
ngspice through d_cosim against a behavioural filter. The plots are drawn
with KLayout, through its Python module in `$PYTHON_EXE` (by default
/opt/eda/bin/python).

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
| xschem/ | leaf cells: ota, bias, tune_dac, tune_servo, range_driver, vga, level_up, level_down, offset_dac, comparator, and xschem/vga.tcl, xschem/offset_dac.tcl and xschem/comparator.tcl, which type out vga.sch, offset_dac.sch and comparator.sch through xschem/table.tcl |
| spice/ | the three biquads and the top cell gazalf |
| model/ | the Verilog-A OTA, tune PMOS and tune gate, the model's top cell with the VGA, and the script that writes its stages |
| layout/ | the Magic script that draws biquad_q1932, its KLayout helpers, the finger merge of its extraction and the rule script |
| benches/ | ngspice testbenches, the Tcl command benches and the sweep configurations |
| tcl/gazalf/ | measurement helpers (raw files, crossings, THD, noise, phase margin, trim search, the model's block-run readings, sine fit, settling, start points, run times, figures of a run's log, the comparator's threshold search, the flow's reports) |
| tests/ | tcltest cases of the helpers, the rule script's cases, their input decks and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, one note for each design failure, plots, recorded sweeps |

The leaf schematics other than the VGA's and the biquad netlists were first
typed out by short scripts, which were not kept. Since then they have been
edited directly, in xschem and as text, so none of them is regenerated.
xschem/vga.sch is typed out by xschem/vga.tcl from its table of devices,
each with its reason, and says so; edit the script and run
``tclsh xschem/vga.tcl xschem/vga.sch``, never the schematic. The same holds
for xschem/offset_dac.sch and xschem/comparator.sch, typed out by their own
scripts. benches/stab.sp is
generated by benches/gen_stab.tcl and says so. build/extracted/biquad_q1932_merged.spice
is generated by layout/merge_fingers.tcl, and build/model/stages.spice by
model/stages.tcl, and each says so. doc/results/sweep_codes.rst,
doc/results/sweep_psrr.rst, doc/results/vga_gain.rst,
doc/results/range_change.rst, doc/results/vga_alone.rst, doc/results/sampling.rst,
doc/results/gain_change.rst and doc/results/offset_dac.rst are written by benches/plot_codes.tcl,
benches/plot_psrr.tcl, benches/plot_vga.tcl,
benches/record_range_change.tcl, benches/record_vga_alone.tcl,
benches/record_sampling.tcl, benches/record_gain_change.tcl and
benches/record_offset_dac.tcl, and name
the command and commit that made
them. doc/results/comparator.rst is written by benches/comparator.tcl
(``make comparator``) in the same way. The upper part of doc/results/ci_time.rst is written by
benches/ci_time.tcl, which keeps the part below it as it is.

The plain decks thd, vga and stab solve their operating point once and then
source themselves again with it as .nodeset, through benches/lib/restart.tcl
(ngspice's shell command). The command benches do the same through
bench::start_point.
