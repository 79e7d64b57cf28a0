PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ := build/seq
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer flow layout layout-picture summary check test signoff gmid level-shifter-crossings \
        range-step block-crossings reltol-check skew input-range duty pd-phase stress mc null-loop-gains \
        model-lint model-records ripple-record coupling python-packages clean

all: python-packages sequencer layout summary

# PYTHON PACKAGES
# klayout is left out of the list, because the machine carries it (.ci/run checks for it).
python-packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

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

# SEQUENCER THROUGH THE OPENROAD FLOW
# flow runs the flow into build/flow and prints its slack and violations
flow:
	$(PYTHON) flow/bench.py

# SEQUENCER BENCH
# The bench and the reset test around model/yerzo_model.sv, or SEQUENCER_MODEL=path for another copy.
.PHONY: sequencer-bench
SEQUENCER_MODEL ?= model/yerzo_model.sv

sequencer-bench:
	$(PYTHON) benches/sequencer.py --model $(SEQUENCER_MODEL) --work build/sequencer_bench

# DRAWN CORE
layout: build/layout/yerzo_core.gds

# The kit's PCell library writes its preprocessed sources to the temporary folder under fixed
# names and removes them after import, so builds running side by side (planted faults in copies)
# each get a folder of their own.
build/layout/yerzo_core.gds: $(wildcard layout/*.py) | python-packages
	mkdir -p build/layout/tmp
	cd layout && TMPDIR=$(CURDIR)/build/layout/tmp $(PYTHON) yerzo_core.py ../$@

# the picture is committed; remake it after a layout change
layout-picture: build/layout/yerzo_core.gds
	$(PYTHON) layout/picture.py $< doc/layout.png --width 640 --height 640

# coupling: every logic line's capacitance to the analog nets in the extracted core; fails when
# one couples more than 1 fF to INP or INN
COUPLING_VICTIMS := INP INN X1=xmain_x1 GP=xmain_gp N1 N2 AP OUT

coupling: build/layout/yerzo_core.gds
	signoff extract signoff/yerzo_core.toml
	$(PYTHON) measure/coupling.py build/extracted/yerzo_core.spice --victims $(COUPLING_VICTIMS) \
	  --limit INP=1 --limit INN=1

# REAL-NUMBER MODEL
# The model bench builds its own copy with each corner's parameters; this only checks the sources.
model-lint:
	verilator --lint-only -Wall --top-module yerzo_cosim model/yerzo_cosim.sv model/yerzo_model.sv rtl/yerzo_sequencer.sv

# model-records: CMRR against frequency and the output ripple of the model, with the parameters
# that the model bench measured at tt; the bench runs first when its file is missing
MODEL_PARAMETERS ?= build/signoff/yerzo.sim.model/spec/model/tt/parameters.txt

model-records: python-packages $(MODEL_PARAMETERS)
	$(PYTHON) model/records.py $(MODEL_PARAMETERS) --out build/model_records --plots doc

build/signoff/yerzo.sim.model/spec/model/tt/parameters.txt: | $(SEQ)/yerzo_sequencer build/layout/yerzo_core.gds
	signoff sim signoff/yerzo.toml model --corner tt

build/model_records/records.rst: $(MODEL_PARAMETERS)
	$(MAKE) model-records

# WHOLE CIRCUIT AT TT
summary: python-packages sequencer layout
	$(PYTHON) design/summary.py

# CHECKS
test: python-packages
	$(PYTHON) -m pytest -q tests

check: python-packages sequencer layout test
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

# Each target below leaves its runs in build/TARGET/runs and its report beside them. The lists
# can be cut down on the command line, for example make mc MC_SAMPLES=2.
CROSSINGS := design/crossings.toml
RUN_JOBS ?= 3
RANGE_CORNERS ?= ss_cold,ff_hot
RANGE_LEVELS ?= 0.5,1.5
DUTY_CORNERS ?= ss_cold,ff_hot
DUTIES ?= 0.4,0.6
PD_FALLS ?= 2.01u,2.26u,2.51u,2.76u,3.01u,3.26u,3.51u,3.76u
MC_SAMPLES ?= 30
count = $(words $(subst $(comma), ,$(1)))
comma := ,

# input-range: residual and raw offsets in both ranges with VREF and the input common mode at 0.5 V and 1.5 V
input-range: sequencer
	signoff sim $(CROSSINGS) offset_nulls_fast offset_nulls_lp --corner $(RANGE_CORNERS) \
	  --at vref_level=$(RANGE_LEVELS) -j $(RUN_JOBS) --out build/input_range/runs
	$(PYTHON) design/runs/listing.py build/input_range/runs \
	  --runs $$((2 * $(call count,$(RANGE_CORNERS)) * $(call count,$(RANGE_LEVELS))))

# duty: offset_fast and wake_fast with CLK at 40% and 60% duty cycle
duty: sequencer
	signoff sim $(CROSSINGS) offset_fast wake_fast --corner $(DUTY_CORNERS) --samples 0 \
	  --at duty=$(DUTIES) -j $(RUN_JOBS) --out build/duty/runs
	$(PYTHON) design/runs/listing.py build/duty/runs \
	  --runs $$((2 * $(call count,$(DUTY_CORNERS)) * $(call count,$(DUTIES))))

# pd-phase: wake_fast at tt with PD falling at eight phases of CLK; fails if READY comes before settling
pd-phase: sequencer
	signoff sim $(CROSSINGS) wake_fast --corner tt --samples 0 --at t_pd_fall=$(PD_FALLS) \
	  -j $(RUN_JOBS) --out build/pd_phase/runs
	$(PYTHON) design/runs/pd_phase.py build/pd_phase/runs --falls $(PD_FALLS) --clk-period 2u

# stress: every sg13_hv device above 3.3 V on any two terminals through wake_fast at ff_hot, on the
# schematic, whose device names the listing needs
stress: sequencer
	$(PYTHON) measure/stress.py nets --out build/stress/save_nets.inc
	signoff sim $(CROSSINGS) stress_wake_fast --corner ff_hot --schematic -j 1 --out build/stress/runs
	cp build/stress/runs/spec/stress_wake_fast/ff_hot/device_stress.rst build/stress/device_stress.rst

# null-loop-gains: the null loop's phase margin at other noise gains of the stage, for the datasheet
NOISE_GAINS ?= 1,2,5,10,20,30,50,100
null-loop-gains:
	signoff sim $(CROSSINGS) nullloop_gain_fast nullloop_gain_lp --corner tt,ss_cold,ff_hot \
	  --at noise_gain=$(NOISE_GAINS) -j $(RUN_JOBS) --out build/null_loop_gains/runs
	$(PYTHON) design/runs/listing.py build/null_loop_gains/runs --runs $$((2 * 3 * $(call count,$(NOISE_GAINS))))

# ripple-record: OUT less VREF over the offset window of ripple_fast and ripple_lp at tt on the
# extracted core, its clock lines beside the model's, and doc/ripple_record.png
ripple-record: python-packages sequencer layout build/model_records/records.rst
	signoff sim $(CROSSINGS) ripple_fast ripple_lp --corner tt --samples 0 -j 2 --out build/ripple_record/runs
	$(PYTHON) design/runs/ripple_record.py build/ripple_record/runs --model build/model_records \
	  --parameters $(MODEL_PARAMETERS) --table build/ripple_record/ripple.rst --plot doc/ripple_record.png

# mc: raw and residual offsets on signoff's mismatch samples at tt, with statistics and a histogram
# The sim's exit status is ignored so that a failed run reaches the report, which fails on it.
mc: python-packages sequencer
	-signoff sim $(CROSSINGS) offset_nulls_fast offset_nulls_lp --corner tt --samples $(MC_SAMPLES) \
	  -j $(RUN_JOBS) --out build/mc/runs
	$(PYTHON) design/runs/mc_report.py build/mc --samples $(MC_SAMPLES)

clean:
	rm -rf build
