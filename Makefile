# Gazalf build and checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON_EXE := $(or $(PYTHON_EXE),/opt/eda/bin/python)
export PYTHON_EXE

LEAVES := ota bias tune_dac tune_servo range_driver vga level_up level_down offset_dac comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/gazalf.toml

.PHONY: all netlist model unit rules-test signoff test sim-tt sim-vga range-change vga-alone sampling gain-change sweep-psrr sweep-codes offset-dac layout lvs-netlist extract layout-rules layout-plot crossings cells ci-time clean
.PHONY: logic logic-lint logic-samples cosim cosim-check flow comparator comparator-crossings
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# behavioural model: Verilog-A compiled by OpenVAF, and the design's stages
# with their OTA and tune PMOS replaced
VA := $(wildcard model/*.va)

model: $(VA:model/%.va=build/model/%.osdi) build/model/stages.spice

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

build/model/stages.spice: model/stages.tcl tcl/gazalf/netlist.tcl spice/biquad_q1932.spice spice/biquad_q0707.spice spice/biquad_q0518.spice build/netlist/vga.spice
	@mkdir -p build/model
	tclsh model/stages.tcl $@

# drawn biquad_q1932: GDS from the Magic script, and its schematic for LVS, which
# holds no wire loads and calls its own copy of the OTA
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/biquad_q1932.gds

build/layout/biquad_q1932.gds: layout/biquad_q1932.tcl layout/cmim_unit.py layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) layout/biquad_q1932.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^biquad_q1932: ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^biquad_q1932: ' build/layout/magic.log

lvs-netlist: build/lvs/biquad_q1932.spice

# the drawn stage's extraction with its fingers merged, which every simulation uses
extract: build/extracted/biquad_q1932_merged.spice

build/extracted/biquad_q1932_merged.spice: build/layout/biquad_q1932.gds build/lvs/biquad_q1932.spice layout/merge_fingers.tcl
	signoff extract signoff/biquad_q1932.toml biquad_q1932 -D merged= --to build/extracted/magic
	tclsh layout/merge_fingers.tcl build/extracted/magic/biquad_q1932.spice $@

# LU.b and the space beside wide metal, measured on our own
layout-rules: build/layout/biquad_q1932.gds
	$(PYTHON_EXE) layout/rulecheck.py $< biquad_q1932

# picture of the drawn block
layout-plot: build/layout/biquad_q1932.gds
	klayout -zz -rd gds=$< -rd png=doc/plots/biquad_q1932_layout.png -r layout/plot_layout.py

build/lvs/biquad_q1932.spice: spice/biquad_q1932.spice build/netlist/ota.spice
	@mkdir -p build/lvs
	{ grep -v ' cparasitic ' spice/biquad_q1932.spice | sed 's/ ota$$/ ota_drawn/'; \
	  grep -v ' cparasitic ' build/netlist/ota.spice | sed 's/^\.subckt ota /.subckt ota_drawn /'; } > $@

# measurement helpers
unit:
	tclsh tests/all.tcl

# layout rule script, on layouts that the cases draw into build/rulecheck
rules-test:
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || \
	  { echo "$(PYTHON_EXE) cannot import klayout.db, which layout/rulecheck.py needs"; exit 1; }
	$(PYTHON_EXE) -m unittest -v tests/test_rulecheck.py

signoff: netlist model layout lvs-netlist extract
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/biquad_q1932.toml

test: unit rules-test layout-rules signoff

# ac response at the typical corner in both ranges, plotted to doc/plots/response.png
sim-tt: netlist model layout lvs-netlist extract
	signoff sim $(CONFIG) ac --corner tt
	tclsh benches/plot_response.tcl build/signoff/gazalf.sim.ac/spec/ac doc/plots/response.png

# the commit that a recorded sweep ran on, marked when files outside doc/ differ from it
COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(shell git diff --quiet HEAD -- . ':!doc' 2>/dev/null || echo +changes)

# PSRR from 1 kHz to 10 MHz at the typical corner, at the trimmed code,
# recorded in doc/results; the psrr bench sweeps only when asked to
sweep-psrr: netlist model layout lvs-netlist extract
	GAZALF_PSRR_SWEEP=1 signoff sim $(CONFIG) psrr --corner tt
	GAZALF_COMMIT=$(COMMIT) tclsh benches/plot_psrr.tcl build/signoff/gazalf.sim.psrr/spec/psrr doc/plots/psrr.png \
	  doc/results/sweep_psrr.rst "make sweep-psrr"

# all 16 codes in both ranges on the model at tt, slow and fast, recorded in doc/results
sweep-codes: netlist model
	signoff sim benches/sweep_codes.toml sweep_codes --corner tt,slow,fast --out build/sweep_codes
	GAZALF_COMMIT=$(COMMIT) tclsh benches/plot_codes.tcl build/sweep_codes/spec/sweep_codes doc/plots/codes.png \
	  doc/results/sweep_codes.rst "make sweep-codes"

# response at the eight gain settings at the typical corner, plotted to
# doc/plots/vga.png and recorded in doc/results
sim-vga: netlist model layout lvs-netlist extract
	signoff sim $(CONFIG) vga --corner tt --samples 0 --out build/sim_vga
	GAZALF_COMMIT=$(COMMIT) tclsh benches/plot_vga.tcl build/sim_vga/spec/vga doc/plots/vga.png \
	  doc/results/vga_gain.rst "make sim-vga"

# settling after a range change with a tone running, at the typical corner,
# recorded in doc/results
range-change: netlist model layout lvs-netlist extract
	signoff sim benches/range_change.toml range_change --corner tt --samples 0 --out build/range_change
	GAZALF_COMMIT=$(COMMIT) tclsh benches/record_range_change.tcl build/range_change/spec/range_change \
	  doc/results/range_change.rst "make range-change"

# the VGA alone over corners, temperature and supply, recorded in doc/results
vga-alone: netlist
	signoff sim benches/vga_alone.toml vga_alone --corner tt,slow,fast,ss_3v0_hot,ff_3v6_cold --samples 0 --out build/vga_alone
	GAZALF_COMMIT=$(COMMIT) tclsh benches/record_vga_alone.tcl build/vga_alone/spec/vga_alone \
	  doc/results/vga_alone.rst "make vga-alone"

# Where the two benches below write their runs, and how many cores they take
# (signoff's default unless JOBS is set)
RUNS ?= build
JOBS ?=
SIM_JOBS = $(if $(JOBS),-j $(JOBS))

# outputs sampled by a SAR ADC's switched 2 pF, against the plain load, at gain
# settings 0 and 7 in both ranges at the typical corner, recorded in doc/results
sampling: netlist model layout lvs-netlist extract
	signoff sim benches/sampling.toml sampling --corner tt --samples 0 --at gain=0,7 --at range=0,1 \
	  $(SIM_JOBS) --out $(RUNS)/sampling
	GAZALF_COMMIT=$(COMMIT) tclsh benches/record_sampling.tcl $(RUNS)/sampling/spec/sampling \
	  doc/results/sampling.rst "make sampling"

# settling after the gain pins step from setting 0 to 7 and back with a tone
# running, at the typical corner in both ranges, recorded in doc/results
gain-change: netlist model layout lvs-netlist extract
	signoff sim benches/gain_change.toml gain_change --corner tt --samples 0 --at range=0,1 \
	  $(SIM_JOBS) --out $(RUNS)/gain_change
	GAZALF_COMMIT=$(COMMIT) tclsh benches/record_gain_change.tcl $(RUNS)/gain_change/spec/gain_change \
	  doc/results/gain_change.rst "make gain-change"
# the offset DAC alone, all 512 codes at tt, slow and fast, nominal and on six
# mismatch samples at each, and its power-up, recorded in doc/results
offset-dac: netlist model
	signoff sim benches/offset_dac.toml offset_dac offset_dac_power_up --corner tt,slow,fast --samples 0 \
	  $(SIM_JOBS) --out $(RUNS)/offset_dac
	signoff sim benches/offset_dac.toml offset_dac --corner tt,slow,fast --samples 6 \
	  $(SIM_JOBS) --out $(RUNS)/offset_dac_mismatch
	GAZALF_COMMIT=$(COMMIT) tclsh benches/record_offset_dac.tcl $(RUNS)/offset_dac/spec \
	  $(RUNS)/offset_dac_mismatch/spec doc/results/offset_dac.rst "make offset-dac"

# the comparator alone: decisions, delay, kickback and current on nominal
# devices at tt, slow and fast, and its offset on 30 mismatch samples at tt
# and 6 at slow and fast, recorded in doc/results
comparator: build/netlist/comparator.spice
	GAZALF_COMMIT=$(COMMIT) tclsh benches/comparator.tcl $(RUNS)/comparator \
	  doc/results/comparator.rst "make comparator"

# the same on nominal devices at the crossings of the corners, outside CI
comparator-crossings: build/netlist/comparator.spice
	GAZALF_COMMIT=$(COMMIT) tclsh benches/comparator.tcl -crossings $(RUNS)/comparator_crossings \
	  doc/results/comparator_crossings.rst "make comparator-crossings"

# seconds and runs of each bench of the last sign-off run, recorded in
# doc/results; CI_TIME_RUNS and CI_TIME_COMMAND name another run
CI_TIME_RUNS ?= build/signoff/gazalf/spec
CI_TIME_COMMAND ?= signoff run $(CONFIG)
ci-time:
	GAZALF_COMMIT=$(COMMIT) tclsh benches/ci_time.tcl $(CI_TIME_RUNS) doc/results/ci_time.rst "$(CI_TIME_COMMAND)"

# the calibration's small cells alone at tt, slow and fast, outside CI
cells: netlist
	signoff sim benches/cells.toml level_shift --corner tt,slow,fast --out build/cells

# trim, stab and op at the crossings of the corners, outside CI
CROSSINGS := ff_3v0_hot,ss_3v0_cold_fast_passives,ff_3v6_hot_slow_passives,sf,fs
crossings: netlist model layout lvs-netlist extract
	signoff sim benches/crossings.toml trim stab op --corner $(CROSSINGS) --samples 0 --out build/crossings

# calibration logic: the Icarus testbench and reset test, lint, the design
# compiled for ngspice's d_cosim with its check deck, and the stock flow
logic:
	tclsh benches/logic.tcl

# the testbench at other counts of samples and settling clocks (SETTLE:SAMPLES),
# two clocks apart, for the choice recorded in doc/results
LOGIC_CHOICES ?= 2:1 2:3 2:5 2:7 2:9 1:5 1:7
logic-samples:
	@mkdir -p build/logic_samples
	@for choice in $(LOGIC_CHOICES); do \
	  settle=$${choice%:*}; samples=$${choice#*:}; \
	  iverilog -g2012 -Ptb_dcoc.SETTLE=$$settle -Ptb_dcoc.SAMPLES=$$samples -Ptb_dcoc.SPACING=2 \
	    -o build/logic_samples/tb_$$choice.vvp benches/logic/tb_dcoc.sv rtl/dcoc.sv || exit 1; \
	  vvp -n build/logic_samples/tb_$$choice.vvp > build/logic_samples/tb_$$choice.log || exit 1; \
	  echo "== settle $$settle, samples $$samples"; \
	  grep -E '^  7 |^(calibration_clocks|residual_noise_rms_mv|residual_noise_worst_mv|output_offset_worst_mv|failures) = ' \
	    build/logic_samples/tb_$$choice.log || exit 1; \
	done

logic-lint:
	verilator --lint-only -Wall rtl/dcoc.sv
	verilator --lint-only -Wall --top-module dcoc_cosim rtl/dcoc_cosim.sv rtl/dcoc.sv

cosim: build/cosim/dcoc

build/cosim/dcoc: rtl/dcoc_cosim.sv rtl/dcoc.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/dcoc_cosim.sv rtl/dcoc.sv

cosim-check: build/cosim/dcoc
	sed 's|\$$ROOT|$(CURDIR)|g' benches/dcoc_cosim_check.sp > build/cosim/dcoc_cosim_check.sp
	printf 'set num_threads=1\n' > build/cosim/.spiceinit
	cd build/cosim && SPICE_USERINIT_DIR=$(CURDIR)/build/cosim ngspice -b dcoc_cosim_check.sp > dcoc_cosim_check.log 2>&1 \
	  || { tail -20 dcoc_cosim_check.log; exit 1; }
	@grep '^cosim_' build/cosim/dcoc_cosim_check.log
	@grep -q '^cosim_failures = 0$$' build/cosim/dcoc_cosim_check.log

flow:
	flow/run.sh

clean:
	rm -rf build
