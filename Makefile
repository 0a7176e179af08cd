PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = cml_rx cml2cmos segdrv_msb segdrv_lsb bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
STIMULI = build/stim/prbs7_2g5.inc build/stim/prbs7_3g2.inc build/stim/clock.inc build/stim/skew.inc \
    build/stim/wake.inc

CORNER ?= tt
VDD ?= 1.8
VDRV ?= $(VDD)
TEMP ?= 27
RES ?= nom
CAP ?= nom
VIEW ?= sch
LENGTHS ?= 988,512
RUN = $(CORNER)_$(subst -,m,$(TEMP))
RAW ?= out/$(RUN).raw

.PHONY: all netlist stim tran optics eye test signoff drc lvs pex model-check clean

all: netlist stim

netlist: $(NETLISTS)

# xschem can exit non-zero on a clean netlist, so the fresh file and its .subckt line decide
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	@rm -f $@
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* not written, see build/xschem/$*.log"; exit 1; }

stim: $(STIMULI)

build/stim/prbs7_2g5.inc: bedpam/prbs.py Makefile
	$(PYTHON) -m bedpam.prbs $@ --order 7 --rate 2.5e9

build/stim/prbs7_3g2.inc: bedpam/prbs.py Makefile
	$(PYTHON) -m bedpam.prbs $@ --order 7 --rate 3.2e9

build/stim/clock.inc: bedpam/prbs.py Makefile
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,3 --repeat 24

build/stim/wake.inc: bedpam/prbs.py Makefile
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,3 --repeat 170

build/stim/skew.inc: bedpam/prbs.py Makefile
	$(PYTHON) -m bedpam.prbs $@ --symbols 0,3,0,3,1,2,1,2 --repeat 4

tran: netlist stim
	@mkdir -p build/tran out
	$(PYTHON) -m bedpam.deck benches/prbs.sp --cells $(NETLISTS) --process $(CORNER) \
	    --vdd $(VDD) --vdrv $(VDRV) --temp $(TEMP) --res $(RES) --cap $(CAP) \
	    --dir build/tran/$(RUN) --run > build/tran/$(RUN).log 2>&1 \
	    || { tail -20 build/tran/$(RUN).log; exit 1; }
	cp build/tran/$(RUN)/prbs.raw $(RAW)
	cp build/stim/prbs7_2g5.json $(basename $(RAW)).json

optics:
	$(PYTHON) -m bedpam.optics $(RAW) --lengths $(LENGTHS)

eye:
ifeq ($(VIEW),pex)
	@echo "eye: VIEW=pex needs the extracted core, which is not built yet (the core is not drawn)"; exit 1
else
	$(PYTHON) -m bedpam.eye $(RAW) --lengths $(LENGTHS) -o $(basename $(RAW))_eye.png
endif

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist stim
	signoff run signoff/bedpam.toml

drc lvs pex:
	@echo "$@: not built yet, the core layout does not exist"; exit 1

model-check:
	@echo "model-check: not built yet, the Verilog-A model does not exist"; exit 1

clean:
	rm -rf build out
