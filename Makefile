PYTHON ?= python3
SIGNOFF ?= signoff
GEN := build/gen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := chain_ac sparams chain_tran det_cmp startup power p1db frontend_ac balun_op vm_codes iq_trim_sweep tail_dac_step vga_ac

.PHONY: all build test check signoff characterise plots clean $(addprefix typical-,$(TYPICAL))

all: characterise plots

# GENERATED FROM THE RTL
build: $(GEN)/state_table.spice $(GEN)/state_table.csv $(GEN)/decoder_cosim.vvp

$(GEN)/state_table.csv: rtl/kaibeam_decoder.sv tb/state_table_dump.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $(GEN)/state_table_dump.vvp $^
	cd $(GEN) && vvp -n state_table_dump.vvp

$(GEN)/state_table.spice: $(GEN)/state_table.csv bench/state_table.py
	$(PYTHON) bench/state_table.py $< $@

$(GEN)/decoder_cosim.vvp: rtl/kaibeam_decoder.sv bench/decoder_cosim.sv
	mkdir -p $(GEN)
	iverilog -g2012 -Wall -o $@ $^

# TESTS AND SIGN-OFF
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	cat signoff/pending

check: test signoff

# TYPICAL CHARACTERISATION AND PLOTS
characterise: $(addprefix typical-,$(TYPICAL))

$(addprefix typical-,$(TYPICAL)): typical-%: build
	$(SIGNOFF) sim signoff/kaibeam.toml $* --corner tt --samples 0

plots: characterise
	$(PYTHON) doc/plots.py build/signoff doc

clean:
	rm -rf build
