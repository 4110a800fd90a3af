# TWIGA build and test targets

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

VENV := build/venv
PYTHON ?= python3
SIGNOFF ?= signoff

# every target, and the benches that signoff starts, run the Python of the virtual environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SETUP := $(VENV)/installed
CONFIG := signoff/twiga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?=
TEMP ?=
SAMPLES ?= 300
TESTMODE ?= testmode
SIGNOFF_RUN ?= build/signoff
MODEL_RUNS ?= runs/model

# slow and fast name the configuration's ss_hot and ff_cold corners
corner_name = $(or $(if $(filter slow,$(1)),ss_hot),$(if $(filter fast,$(1)),ff_cold),$(if $(filter typical,$(1)),tt),$(1))
bench_corner := $(call corner_name,$(CORNER))
at_args := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
run_tag := $(bench_corner)$(if $(VDD),_$(VDD)V)$(if $(TEMP),_$(TEMP)C)

LUTS := build/luts/sg13_lv_nmos.npz
CORE_GDS := build/gds/twiga_core.gds
PARAMS := spice/twiga_params.spice
BUILT_PARAMS := build/size/twiga_params.spice


.PHONY: all setup luts size params layout rules layout-png bench mc testmode residual coverage crossings model plots datasheet logic check test signoff clean

all: params

# the virtual environment with the packages of requirements.txt
setup: $(SETUP)

$(SETUP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

luts: $(LUTS)

$(LUTS): twiga/luts.py | $(SETUP)
	$(PYTHON) -m twiga.luts --output $@

# the sized parameters, built apart so that signoff can compare them with the committed file
params: $(BUILT_PARAMS)

$(BUILT_PARAMS): $(LUTS) twiga/size.py twiga/size_bias.py twiga/size_det.py twiga/size_cmp.py \
		twiga/stage.py twiga/rfnet.py twiga/blocksim.py twiga/luts.py twiga/junctions.py spice/twiga.spice spice/twiga_core.spice \
		spice/twiga_pass.spice spice/twiga_bias.spice spice/twiga_det.spice spice/twiga_cmp.spice \
		benches/fixtures/pad_esd.spice benches/fixtures/mixer_load.spice | $(SETUP)
	@mkdir -p $(dir $@)
	$(PYTHON) -m twiga.size --table $(LUTS) --output $@

size: $(BUILT_PARAMS)
	cp $(BUILT_PARAMS) $(PARAMS)

# the drawn core, from the committed sizes; the kit's PCells run inside
layout: $(CORE_GDS)

$(CORE_GDS): layout/twiga_core.py layout/devices.py $(PARAMS) | $(SETUP)
	$(PYTHON) layout/twiga_core.py --output $@

# LU.b and the wide-line spacing, measured on the built core
rules: $(CORE_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS) --need Activ pSD Metal1 Metal2 Metal5

layout-png: $(CORE_GDS)
	$(PYTHON) layout/plot.py $(CORE_GDS) doc/twiga_core_layout.png

# one corner of the short benches, recorded under runs/; pipefail keeps a failed run failing through tee
bench: $(CORE_GDS)
	@mkdir -p runs/bench/$(run_tag)
	$(SIGNOFF) sim $(CONFIG) rf noise stab startup --corner $(bench_corner) $(at_args) \
		--out build/bench/$(run_tag) | tee runs/bench/$(run_tag)/summary.txt

mc: $(CORE_GDS)
	@mkdir -p runs/mc
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_hot --samples $(SAMPLES) $(if $(VDD),--at vdd=$(VDD)) \
		--out build/mc | tee runs/mc/ss_hot$(if $(VDD),_$(VDD)V)_$(SAMPLES).txt

# TESTMODE=testmode_stuck runs the same sequence with steering line S0 stuck high, and
# TESTMODE=testmode_bank with bank line B0 stuck low
testmode: $(CORE_GDS)
	@mkdir -p runs/testmode
	$(SIGNOFF) sim $(CONFIG) $(TESTMODE) --corner $(bench_corner) $(at_args) \
		--out build/testmode/$(TESTMODE)_$(run_tag) | tee runs/testmode/$(TESTMODE)_$(run_tag).txt

# the settling residual at every strobe: the testmode runs against runs with every sequencer phase four
# times longer (benches/testmode_paced.sp), at the four corners; the summaries go to runs/testmode/residual/
RESIDUAL_CORNERS := tt,ss_hot,ss_cold,ff_cold
RESIDUAL_JOBS ?= 4

residual: $(CORE_GDS)
	@mkdir -p runs/testmode/residual
	rm -rf build/residual
	$(SIGNOFF) sim $(CONFIG) testmode --corner $(RESIDUAL_CORNERS) -j $(RESIDUAL_JOBS) --out build/residual/normal \
		| tee runs/testmode/residual/testmode.txt
	$(SIGNOFF) sim benches/blocks.toml testmode_paced --corner $(RESIDUAL_CORNERS) -j $(RESIDUAL_JOBS) \
		--out build/residual/paced | tee runs/testmode/residual/testmode_paced.txt
	$(PYTHON) -m twiga.residual --normal build/residual/normal --paced build/residual/paced \
		--corners $(RESIDUAL_CORNERS) --out runs/testmode/residual.md

# each block's shortest bench once at the crossings of the ranges that the corners leave out
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs
CROSSING_BENCHES := rf noise stab startup idd detmc

crossings: $(CORE_GDS)
	@mkdir -p runs/crossings
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 \
		--out build/crossings | tee runs/crossings/summary.txt

# the test-mode fault list at ss_hot, each in its own copy under build/coverage/, three runs side by side;
# records and the summary table go to runs/testmode/; FAULTS="none stuck_bank" reruns some and keeps the rest
coverage: $(CORE_GDS)
	$(PYTHON) -m twiga.coverage --corner ss_hot --jobs 3 --signoff $(SIGNOFF) $(if $(FAULTS),--only $(FAULTS))

# the model bench at the four corners; band.csv and figures.csv of each corner go to runs/model/
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold

model: $(CORE_GDS)
	@mkdir -p runs/model
	rm -rf build/model
	( echo "# generated by make model (signoff sim $(CONFIG) model, then python3 -m twiga.model --summary)" && \
		$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model && \
		$(PYTHON) -m twiga.model --summary build/model --runs runs/model --corners $(MODEL_CORNERS) ) \
		| tee runs/model/summary.txt

# drawn from the model's records (runs/model) and the extracted-core testmode runs, with no simulation
plots: | $(SETUP)
	$(PYTHON) -m twiga.plots --model $(MODEL_RUNS) --out doc

# from the last whole signoff run (signoff run leaves SIGNOFF_RUN/twiga/spec and twiga_core/spec)
datasheet: plots
	$(PYTHON) -m twiga.datasheet --run $(SIGNOFF_RUN) --model $(MODEL_RUNS) --out doc/datasheet.md

# the sequencer's own bench, reset test and routed flow (about 1.5 minutes)
logic: | $(SETUP)
	$(SIGNOFF) sim $(CONFIG) logic reset flow --corner tt --out build/logic

test: | $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: params layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test layout rules signoff

clean:
	rm -rf build
