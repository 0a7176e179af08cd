PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = cml_rx cml2cmos segdrv_msb segdrv_lsb coupling_msb coupling_lsb bias segdrv8_msb segdrv8_mid segdrv8_lsb \
    coupling8_msb coupling8_mid coupling8_lsb bias8
NETLISTS = $(CELLS:%=build/xschem/%.spice)
STIMULI = build/stim/prbs7_2g5.inc build/stim/prbs7_3g2.inc build/stim/clock.inc build/stim/skew.inc \
    build/stim/wake.inc build/stim/lanes.inc build/stim/prbs8_2g5.inc build/stim/wake8.inc \
    build/stim/prbs15_2g5.inc build/stim/steps.inc
INSTALLED = build/python.stamp
OSDI = build/model/rx.osdi build/model/lane.osdi

CORNER ?= tt
VDD ?= 1.8
VDRV ?= $(VDD)
TEMP ?= 27
RES ?= nom
CAP ?= nom
VIEW ?= sch
LENGTHS ?= 988,512
# a schematic run keeps the plain name (out/ss_m40.raw), and other views add theirs
RUN = $(CORNER)_$(subst -,m,$(TEMP))$(if $(filter pex,$(VIEW)),_pex)
RAW ?= out/$(RUN).raw
JOBS ?= 8

ifeq ($(filter sch pex,$(VIEW)),)
$(error VIEW is sch or pex, not $(VIEW))
endif

# the whole circuit: schematic cells and the core's SPICE level, or the extracted core
ifeq ($(VIEW),pex)
TRAN_CELLS = build/xschem/cml_rx.spice build/xschem/bias.spice build/extracted/core_merged.spice
TRAN_NEEDS = netlist build/extracted/core_merged.spice
else
TRAN_CELLS = $(NETLISTS) spice/core.spice
TRAN_NEEDS = netlist
endif

.PHONY: all netlist stim install tran optics eye test signoff layout lvs-netlist drc lvs pex plots \
    crossings results mismatch model model-check wires clean

all: netlist stim model layout

install: $(INSTALLED)

# the package and its test tools, installed once from the Makefile
$(INSTALLED): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

netlist: $(NETLISTS)

# xschem can exit non-zero on a clean netlist, so the fresh file and its .subckt line decide
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	@rm -f $@
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* not written, see build/xschem/$*.log"; exit 1; }

stim: $(STIMULI)

build/stim/prbs7_2g5.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --order 7 --rate 2.5e9

build/stim/prbs15_2g5.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --order 15 --rate 2.5e9 --table

build/stim/prbs7_3g2.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --order 7 --rate 3.2e9

build/stim/prbs8_2g5.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --bits 3 --order 7 --rate 2.5e9

build/stim/clock.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,3 --repeat 24

build/stim/wake.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,3 --repeat 110

build/stim/wake8.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --bits 3 --symbols 0,7 --repeat 110

# the model's lane characterisation: both bits switching, each symbol held for two unit intervals
build/stim/steps.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,0,3,3,0,0,3,3,1,1,2,2,1,1,2,2 --repeat 2

build/stim/skew.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,3,0,3,1,2,1,2 --repeat 4

# the core alone, driven as the receivers drive it: 0.75 V p-p differential about a bench common mode
build/stim/lanes.inc: bedpam/prbs.py Makefile $(INSTALLED)
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,3,1,2 --repeat 6 --swing 0.75 --common 0 --reference rx_cm

# the run's stimulus description goes beside it with the corner and view, for the optics and the eye
tran: $(TRAN_NEEDS) stim
	@mkdir -p build/tran out
	$(PYTHON) -m bedpam.deck benches/prbs.sp --cells $(TRAN_CELLS) --process $(CORNER) \
	    --vdd $(VDD) --vdrv $(VDRV) --temp $(TEMP) --res $(RES) --cap $(CAP) --view $(VIEW) \
	    --describe build/stim/prbs7_2g5.json --dir build/tran/$(RUN) --run > build/tran/$(RUN).log 2>&1 \
	    || { tail -20 build/tran/$(RUN).log; exit 1; }
	cp build/tran/$(RUN)/prbs.raw $(RAW)
	cp build/tran/$(RUN)/prbs.json $(basename $(RAW)).json

optics: $(INSTALLED)
	$(PYTHON) -m bedpam.optics $(RAW) --lengths $(LENGTHS) --table

# the run is made here first, as by make tran, unless RAW names one
ifeq ($(origin RAW),file)
eye: tran
endif
eye: $(INSTALLED)
	$(PYTHON) -m bedpam.eye $(RAW) --lengths $(LENGTHS) -o $(basename $(RAW))_eye.png

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: netlist stim model pex $(INSTALLED)
	signoff run signoff/bedpam.toml
	signoff run signoff/core.toml

# layout of the core, written by Magic from the script
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	cd layout && magic -dnull -noconsole -rcfile $(MAGICRC) core.tcl > ../build/layout/magic.log 2>&1 \
	    || { tail -20 ../build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "core.gds not written, see build/layout/magic.log"; exit 1; }

# the core's schematic for LVS: its SPICE level and the netlists of its children, without the
# wire-load estimates (cw_*), which only the schematic view simulates
lvs-netlist: build/lvs/core.spice

build/lvs/core.spice: spice/core.spice build/xschem/cml2cmos.spice build/xschem/segdrv_msb.spice \
    build/xschem/coupling_msb.spice build/xschem/coupling_lsb.spice \
    build/xschem/segdrv_lsb.spice
	@mkdir -p build/lvs
	cat $^ | grep -iv '^cw_' > $@

drc: layout lvs-netlist $(INSTALLED)
	signoff run signoff/core.toml --only drc

lvs: layout lvs-netlist $(INSTALLED)
	signoff run signoff/core.toml --only lvs

# Magic's flat extraction, and the same with parallel fingers merged, which the decks simulate
pex: build/extracted/core_merged.spice

build/extracted/core.spice: build/layout/core.gds build/lvs/core.spice
	signoff extract signoff/core.toml core

build/extracted/core_merged.spice: build/extracted/core.spice bedpam/merge.py $(INSTALLED)
	$(PYTHON) -m bedpam.merge $< -o $@

# each net's wiring capacitance in the core's extraction, in fF, from which the cw_ wire-load
# estimates of spice/core.spice and the leaf schematics are rounded
wires: build/extracted/core.spice $(INSTALLED)
	$(PYTHON) -m bedpam.wires $< --min-ff 1

# the datasheet's plots and RLM table: every corner of benches/supply.toml on the extracted core, and
# the model's PRBS15 eye at tt; a missed limit still gives plots, and bedpam.plots fails on a run
# that left no values
SUPPLY_CORNERS = $(shell $(PYTHON) -c 'import tomllib; \
    print(*(c["name"] for c in tomllib.load(open("benches/supply.toml", "rb"))["corner"]), sep=",")')

# the old runs are removed first, so that a run that never starts leaves no values behind, and
# the commit is taken before the runs, because another may land while they go
plots: doc/plots/core.png netlist stim model pex $(INSTALLED)
	rm -rf build/plots/supply build/plots/model15
	@mkdir -p build/plots
	git rev-parse --short HEAD > build/plots/commit
	-signoff sim benches/supply.toml prbs --samples 0 -j $(JOBS) --corner $(SUPPLY_CORNERS) \
	    --out build/plots/supply > build/plots/supply.log 2>&1
	-signoff sim signoff/bedpam.toml model15 --corner tt --out build/plots/model15 \
	    > build/plots/model15.log 2>&1
	$(PYTHON) -m bedpam.plots benches/supply.toml build/plots --stim build/stim/prbs7_2g5.json \
	    --plots doc/plots --table doc/rlm_supply.rst --commit $$(cat build/plots/commit)

doc/plots/core.png: build/layout/core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# every bench once at every crossing of benches/crossings.toml, recorded in doc/crossings.rst;
# a run that misses or fails goes on, because the table records failures as well
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; \
    print(*(c["name"] for c in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')
SAMPLED = ss_cold ff_hot $(filter %_vdrv_high %_vdrv_low,$(CROSSINGS))
SWEEP = $(CROSSINGS)

crossings: netlist stim pex $(INSTALLED)
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml prbs ripple skew loop dcop pd idle railoff prbs8 pd8 idle8 railoff8 \
	    --samples 0 -j $(JOBS) \
	    --corner $(subst $(space),$(comma),$(strip $(SWEEP))) --out build/crossings/all \
	    > build/crossings/all.log 2>&1
	for corner in $(SAMPLED); do \
	    signoff sim benches/crossings.toml skew -j $(JOBS) --corner $$corner \
	        --out build/crossings/samples_$$corner > build/crossings/samples_$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m bedpam.crossings benches/crossings.toml build/crossings -o doc/crossings.rst \
	    --sweep $(subst $(space),$(comma),$(strip $(SWEEP))) \
	    --run "\`\`make crossings\`\` at commit $$(git rev-parse --short HEAD) (signoff sim on the extracted core with parallel fingers merged, receivers and bias schematic, the PAM-8 variant on the schematic)"

# every bench of signoff/bedpam.toml once at each of its corners, and the skew's samples, recorded
# per corner in doc/results.rst for the datasheet; a missed row still leaves values, so the runs'
# status is not used, and bedpam.crossings fails on a run that left none
RESULT_BENCHES = prbs rate32 ripple skew loop dcop pd idle railoff rxbw prbs8 pd8 idle8 railoff8 model model15

results: netlist stim pex model $(INSTALLED)
	rm -rf build/results
	@mkdir -p build/results
	git describe --always --dirty > build/results/commit
	-signoff sim signoff/bedpam.toml $(RESULT_BENCHES) --samples 0 -j $(JOBS) --out build/results/all \
	    > build/results/all.log 2>&1
	-signoff sim signoff/bedpam.toml skew -j $(JOBS) --out build/results/samples > build/results/samples.log 2>&1
	$(PYTHON) -m bedpam.crossings --results signoff/bedpam.toml build/results -o doc/results.rst \
	    --run "\`\`make results\`\` at commit $$(cat build/results/commit) (signoff sim on the extracted core with parallel fingers merged, receivers and bias schematic, the PAM-8 variant on the schematic, the model with parameters fitted on the extracted core)"

# the skew's mismatch split by block at one corner, on the schematic: for each block of
# bedpam/mismatch.py its samples with every other cell's mismatch off, then every block's on. A
# missed row still leaves values, so signoff's status is not used, and bedpam.mismatch fails on a
# run that left fewer samples than it asked for. The commit is taken before the runs.
MISMATCH_SAMPLES = 30

mismatch: netlist stim $(INSTALLED)
	rm -rf build/mismatch
	@mkdir -p build/mismatch
	git describe --always --dirty > build/mismatch/commit
	$(PYTHON) -m bedpam.mismatch netlists build/xschem build/mismatch
	for run in $$($(PYTHON) -m bedpam.mismatch runs); do \
	    signoff sim benches/mismatch.toml skew --schematic --corner $(CORNER) --samples $(MISMATCH_SAMPLES) \
	        -j $(JOBS) -D cells=build/mismatch/$$run --out build/mismatch/$$run/sim \
	        > build/mismatch/$$run/sim.log 2>&1 || true; \
	done
	$(PYTHON) -m bedpam.mismatch table build/mismatch --corner $(CORNER) --samples $(MISMATCH_SAMPLES) \
	    --config benches/mismatch.toml --run "make mismatch CORNER=$(CORNER)" \
	    --commit $$(cat build/mismatch/commit) -o doc/mismatch_$(CORNER).rst

comma := ,
empty :=
space := $(empty) $(empty)

# the Verilog-A model, compiled by OpenVAF for ngspice
model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

# the model bench at one corner: characterisation, then model and transistors on PRBS7, on the
# extracted core as in sign-off unless VIEW=sch is given
CHECK_VIEW = $(if $(filter file,$(origin VIEW)),pex,$(VIEW))
CHECK = build/model/check_$(CORNER)_$(CHECK_VIEW)

model-check: model netlist stim pex $(INSTALLED)
	@mkdir -p build/model
	signoff sim signoff/bedpam.toml model --corner $(CORNER) $(if $(filter sch,$(CHECK_VIEW)),--schematic) \
	    --out $(CHECK) > $(CHECK).log 2>&1 || { tail -20 $(CHECK).log; exit 1; }
	@grep -E 'rlm|row model' $(CHECK).log | sed 's/^/$(if $(filter sch,$(CHECK_VIEW)),schematic,extracted core): /'
	@grep '^Not a sign-off' $(CHECK).log

clean:
	rm -rf build out
