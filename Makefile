SIGNOFF ?= signoff
GEN := build/gen
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The benches' post-processing runs `python3`, which must be the venv's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL_RTL := rtl/kaibeam_decoder.sv rtl/kaibeam_cal_fsm.sv rtl/kaibeam_ctrl.sv
ICARUS_BENCHES := $(GEN)/cal_run_tb.vvp $(GEN)/logic_tb.vvp $(GEN)/reset_tb.vvp
TYPICAL := chain_ac sparams chain_tran det_cmp startup power p1db frontend_ac balun_op vm_codes iq_trim_sweep tail_dac_step vga_ac vga_sweep

.PHONY: all build layout flow test check signoff characterise plots corner-docs crossings touchstone cal-loop channels rc-check clean $(addprefix typical-,$(TYPICAL))

all: characterise plots

# PYTHON PACKAGES
# A venv under build/ keeps the packages away from HOME, which may be empty.
$(VENV)/.installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# GENERATED FROM THE RTL
build: $(VENV)/.installed $(GEN)/state_table.spice $(GEN)/state_table.csv $(GEN)/decoder_cosim.vvp $(GEN)/cal_loop_cosim.vvp $(ICARUS_BENCHES)

$(GEN)/state_table.csv: rtl/kaibeam_decoder.sv tb/state_table_dump.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $(GEN)/state_table_dump.vvp $^
	cd $(GEN) && vvp -n state_table_dump.vvp

$(GEN)/state_table.spice: $(GEN)/state_table.csv bench/state_table.py $(VENV)/.installed
	$(PYTHON) bench/state_table.py $< $@

$(GEN)/decoder_cosim.vvp: rtl/kaibeam_decoder.sv bench/decoder_cosim.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $@ $^

$(GEN)/cal_loop_cosim.vvp: $(CTRL_RTL) bench/cal_loop_cosim.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $@ $^

# CTRL AND MODEL BENCHES
$(GEN)/cal_run_tb.vvp: $(CTRL_RTL) model/kaibeam_model.sv tb/cal_run_tb.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $@ $^

$(GEN)/logic_tb.vvp: $(CTRL_RTL) model/kaibeam_model.sv tb/logic_tb.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $@ $^

$(GEN)/reset_tb.vvp: $(CTRL_RTL) tb/reset_tb.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $@ $^

# LAYOUT OF THE CORE
# A refused or broken drawing shows the end of Magic's log, where the reason stands.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vm_core.gds

build/layout/vm_core.gds: layout/vm_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vm_core.tcl > magic.log 2>&1 \
		|| { tail -n 3 magic.log >&2; exit 1; }
	test -s $@

# STOCK FLOW OF THE LOGIC
flow:
	python3 flow/run_flow.py

# TESTS AND SIGN-OFF
test: build
	$(PYTHON) -m pytest -q tests

signoff: build layout
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	cat signoff/pending

check: test signoff

# TYPICAL CHARACTERISATION AND PLOTS
characterise: $(addprefix typical-,$(TYPICAL))

$(addprefix typical-,$(TYPICAL)): typical-%: build layout
	$(SIGNOFF) sim signoff/kaibeam.toml $* --corner tt --samples 0

plots: characterise $(VENV)/.installed
	$(PYTHON) doc/plots.py build/signoff doc

# CORNER PLOTS AND RESULTS TABLE FROM THE LAST SIGN-OFF RUN
SPEC_RUNS := build/signoff/kaibeam/spec

# The run's name reaches the shell through the environment, so quotes and backticks in it stay text.
corner-docs: $(VENV)/.installed
	test -n "$$RUN" || { echo "corner-docs: name the run, RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) doc/plots.py --corners $(SPEC_RUNS) doc
	$(PYTHON) doc/results_table.py $(SPEC_RUNS)/values.csv "$$RUN" doc/datasheet.md

# CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: build layout
	$(PYTHON) bench/crossings.py

# TOUCHSTONE FILES, ONE A STATE AT TT, OUTSIDE CI
# TOUCHSTONE_TRIM, TOUCHSTONE_SKEW and TOUCHSTONE_GAIN (vga_ctrl over vdd) choose other codes.
touchstone: build layout
	$(SIGNOFF) sim signoff/parts/touchstone.toml touchstone --corner tt --samples 0 --out build/signoff/touchstone

# CORE WITH WIRE RESISTANCE AT SS_COLD, OUTSIDE CI
# The runs go on when a row misses, so the record shows the figures, and fails on a run that printed none.
# A chain point takes minutes with wire resistance, so sparams runs its one point of state 0 in both cases.
RC_RUNS := build/rc_check
RC_SIM := SPARAMS_ONE_POINT=1 $(SIGNOFF) sim -j 1 signoff/parts/rc_check.toml rc_rail tail_dac_step sparams \
	--corner ss_cold --samples 0

rc-check: build layout
	-$(RC_SIM) -D vm_parasitics=rc --out $(RC_RUNS)/rc
	-$(RC_SIM) --out $(RC_RUNS)/c
	$(PYTHON) doc/rc_check_record.py $(RC_RUNS) doc/rc_check.md

# CLOSED CALIBRATION LOOP, OUTSIDE CI
# Two runs at a time, one core each, with the six serial runs of the samples first. A run whose row
# misses still leaves its figures, so make goes on, and the record script fails on a run that printed none.
LOOP_RUNS := build/cal_loop
LOOP_CORNERS := tt ss_hot ss_cold ff_cold
LOOP_SIM := $(SIGNOFF) sim -j 1 signoff/kaibeam.toml cal_loop --samples 0
LOOP_CASES := loop-mismatch $(addprefix loop-,$(LOOP_CORNERS)) loop-tone-up loop-no-tone loop-offset

.PHONY: $(LOOP_CASES)

cal-loop: build layout
	$(MAKE) -j2 $(LOOP_CASES)
	$(PYTHON) doc/cal_loop_record.py $(LOOP_RUNS) doc/cal_loop.md

$(addprefix loop-,$(LOOP_CORNERS)): loop-%:
	-$(LOOP_SIM) --corner $* --out $(LOOP_RUNS)/$*

# The samples' configuration also holds the plain tt row, so one tt run comes before the five samples.
# The record leaves it out.
loop-mismatch:
	-$(SIGNOFF) sim -j 1 signoff/parts/loop_mismatch.toml cal_loop --corner tt --samples 5 --out $(LOOP_RUNS)/mismatch

# The tone 3 dB above the chain's level, where the detector clips soonest.
loop-tone-up:
	-CAL_LOOP_TONE_DB=3 $(LOOP_SIM) --corner ff_cold --out $(LOOP_RUNS)/tone_up_ff_cold

loop-no-tone:
	-CAL_LOOP_TONE_DB=off $(LOOP_SIM) --corner tt --out $(LOOP_RUNS)/no_tone_tt

# Three sigma of the order-1 offset on the tt samples (0.805 mV, from cmp_offset).
loop-offset:
	-CAL_LOOP_OFFSET_MV=2.4 $(LOOP_SIM) --corner tt --out $(LOOP_RUNS)/offset_tt

# CALIBRATION AT EACH CHANNEL, OUTSIDE CI
# One run a corner, three at a time, one core each. A failed run leaves no figures, and the record
# script then fails.
CHANNEL_RUNS := build/channels
CHANNEL_CORNERS := tt ss_hot ff_cold

.PHONY: $(addprefix channels-,$(CHANNEL_CORNERS))

channels: build layout
	$(MAKE) -j3 $(addprefix channels-,$(CHANNEL_CORNERS))
	$(PYTHON) doc/channels_record.py $(CHANNEL_RUNS) doc/channels.md

$(addprefix channels-,$(CHANNEL_CORNERS)): channels-%:
	-$(SIGNOFF) sim -j 1 signoff/parts/channels.toml channels --corner $* --samples 0 --out $(CHANNEL_RUNS)/$*

clean:
	rm -rf build
