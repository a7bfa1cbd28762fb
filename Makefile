# ----------------------------------------------------------------------------
# Makefile: set-up, benches and tests of lanepll
# ----------------------------------------------------------------------------
PYTHON        ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK     = ihp-sg13g2
# ngspice runs asked for at once within one bench corner (signoff runs the
# corners side by side), and ngspice runs at once on the whole machine, over
# every bench, corner and fault copy: one a core (lanepll/sim.py, slot). Runs
# of the decks in LANEPLL_FIRST take a free slot first: the loop bench's
# settling and transistor runs and the model's runs, which signoff starts last.
export LANEPLL_JOBS ?= 4
export LANEPLL_SLOTS ?= $(shell nproc)
export LANEPLL_SLOT_DIR ?= $(CURDIR)/build/slots
export LANEPLL_FIRST ?= settle transistor model

.PHONY: setup cosim tables layout extract layout-plot headers deck loop vco startup logic pn model model-osdi unit signoff test svaricap slice settle-transistors plots pn-plot

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

cosim: setup
	$(PYTHON) -m lanepll.cosim

tables: setup
	$(PYTHON) -m lanepll.tables

# ----------------------------------------------------------------------------
# Layout of the bank
# ----------------------------------------------------------------------------
# Every bench simulates the extracted bank, so each target that runs one
# draws the layout first; signoff extracts it again in its own runs.
layout: build/layout/bank.gds

build/layout/bank.gds: layout/bank.py spice/bank.sp build/.setup
	$(PYTHON) layout/bank.py

extract: build/extracted/bank_merged.spice

build/extracted/bank.spice: build/layout/bank.gds signoff/bank.toml
	signoff extract signoff/bank.toml bank

build/extracted/bank_merged.spice: build/extracted/bank.spice layout/merge.py
	$(PYTHON) layout/merge.py $< $@

layout-plot: doc/plots/bank_layout.png

doc/plots/bank_layout.png: build/layout/bank.gds layout/plot.py
	$(PYTHON) layout/plot.py build/layout/bank_pair.gds $@

# Models, blocks and .spiceinit at one corner, for bench decks run by hand:
# make deck BENCH=div CORNER=slow
CORNER ?= tt
headers: setup extract
	$(PYTHON) -m lanepll.sim $(CORNER)

deck: headers cosim
	mkdir -p build/deck/$(BENCH)
	ln -sfn $(CURDIR)/build/cosim build/deck/$(BENCH)/cosim
	cd build/deck/$(BENCH) && ROOT=$(CURDIR) SPICE_USERINIT_DIR=$(CURDIR)/build/headers ngspice -b $(CURDIR)/bench/$(BENCH).cir

# ----------------------------------------------------------------------------
# Main job: the closed loop at the typical corner
# ----------------------------------------------------------------------------
# signoff sim keeps a command bench's output in its log until the bench ends,
# so the log is followed here: each run shows as it starts and ends.
LOOP_LOG = build/signoff/lanepll.sim.loop/spec/loop/tt/command.log

loop: cosim extract
	@rm -f $(LOOP_LOG)
	@tail -n +1 -F $(LOOP_LOG) 2>/dev/null & follower=$$!; \
	    signoff sim signoff/lanepll.toml loop --corner tt; status=$$?; \
	    kill $$follower; exit $$status

vco: extract
	signoff sim signoff/lanepll.toml vco --corner tt

startup: extract
	signoff sim signoff/lanepll.toml startup --corner tt

logic: extract
	signoff sim signoff/lanepll.toml logic --corner tt

pn: extract
	signoff sim signoff/lanepll.toml pn --corner $(CORNER)

# Loop model by hand at one corner (make model CORNER=slow): block runs, fits,
# cold starts and the 2 ms ramps, as the sign-off run makes them (bench model).
model: cosim model-osdi headers
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_HEADER=$(CURDIR)/build/headers/corner.spice \
	    SIGNOFF_NETLIST=$(CURDIR)/build/headers/leaf.sp SIGNOFF_DIR=$(CURDIR)/build/model/$(CORNER) \
	    SPICE_USERINIT_DIR=$(CURDIR)/build/headers $(PYTHON) -m lanepll.model

model-osdi: build/model/vco_phase.osdi build/model/vco_count.osdi build/model/step_bound.osdi

build/model/%.osdi: bench/%.va
	mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Tests: unit tests, then the whole sign-off
# ----------------------------------------------------------------------------
# /usr/bin/time gives the CPU of each part with every process it waited for;
# lanepll/cpu.py prints the table of the run after the verdict from these
# files, signoff's reports and the benches' logs.
TIME = /usr/bin/time -f "cpu %U %S wall %e"

unit: cosim model-osdi extract
	$(TIME) -o build/unit.time $(PYTHON) -m pytest -q tests

SIGNOFF_RUNS = status=0; \
	    $(TIME) -o build/bank.time signoff run signoff/bank.toml || status=$$?; \
	    $(TIME) -o build/lanepll.time signoff run signoff/lanepll.toml || status=$$?

signoff: cosim model-osdi headers extract
	@$(SIGNOFF_RUNS); exit $$status

test: unit cosim model-osdi headers extract
	@$(SIGNOFF_RUNS); \
	    echo "---- signoff/pending ----"; cat signoff/pending; \
	    echo "---- CPU ----"; $(PYTHON) -m lanepll.cpu build || status=1; \
	    exit $$status

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------
# The kit's accumulation varactor stops a transient above 50 C; the log is the
# record that the varactor note names.
svaricap: setup
	mkdir -p build/svaricap
	$(PYTHON) -c "from pathlib import Path; from lanepll import tables; tables.write_headers(Path('build/svaricap'))"
	cd build/svaricap && SPICE_USERINIT_DIR=. ngspice -b ../../bench/svaricap_hot.cir > svaricap.log 2>&1; \
	    echo "ngspice exit $$?"; grep -iE "error|abort|too small|length" svaricap.log | head -5

slice: cosim extract
	$(PYTHON) -m lanepll.loop --slice slow

settle-transistors: cosim extract
	$(PYTHON) -m lanepll.loop --whole tt

# Datasheet plots from the last whole run (build/signoff/lanepll)
plots: setup
	$(PYTHON) -m lanepll.plots build/signoff/lanepll

# Phase noise by source from the last pn bench run (make pn CORNER=slow)
pn-plot: setup
	$(PYTHON) -m lanepll.plots --pn build/signoff/lanepll.sim.pn $(CORNER)
