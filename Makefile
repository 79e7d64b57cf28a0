PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ := build/seq
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer layout layout-picture summary check test signoff gmid level-shifter-crossings range-step \
        block-crossings reltol-check skew clean

all: sequencer layout summary

# SEQUENCER
sequencer: $(SEQ)/yerzo_sequencer $(SEQ)/yerzo_sequencer.spice

$(SEQ)/yerzo_sequencer: rtl/yerzo_sequencer.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ $<

$(SEQ)/yerzo_sequencer.v: rtl/yerzo_sequencer.sv
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/synth.log -p "read_slang $<; synth -top yerzo_sequencer -flatten; \
	  dfflibmap -liberty $(KIT_LIB); abc -liberty $(KIT_LIB); opt_clean; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	  write_verilog -noattr -noexpr $@"

$(SEQ)/yerzo_sequencer.spice: $(SEQ)/yerzo_sequencer.v rtl/netlist_spice.py signoff/yerzo.toml
	$(PYTHON) rtl/netlist_spice.py $< $(KIT_SPICE) $@ signoff/yerzo.toml

# DRAWN CORE
layout: build/layout/yerzo_core.gds

build/layout/yerzo_core.gds: $(wildcard layout/*.py)
	mkdir -p build/layout
	cd layout && $(PYTHON) yerzo_core.py ../$@

# the picture is committed; remake it after a layout change
layout-picture: build/layout/yerzo_core.gds
	$(PYTHON) layout/picture.py $< doc/layout.png --width 640 --height 640

# WHOLE CIRCUIT AT TT
summary: sequencer
	$(PYTHON) design/summary.py

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: sequencer layout test
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# RUNS OUTSIDE CI
gmid:
	$(PYTHON) design/gmid/sweep.py

level-shifter-crossings:
	$(PYTHON) design/crossings/level_shifter.py

block-crossings:
	$(PYTHON) design/crossings/blocks.py

# Mismatch sample 2 starts with -1.24 mV of A1 offset, so a wrong null after the change shows.
range-step: sequencer
	$(PYTHON) design/blockrun.py --system benches/range_step.sp --seed 2 --out build/range_step

reltol-check: sequencer
	$(PYTHON) design/reltol_check.py

skew: sequencer
	$(PYTHON) design/skew_run.py

clean:
	rm -rf build
