# ------------------------------------------------------------------------------------------
# Makefile   Pertherm build, layout, tests and sign-off
# ------------------------------------------------------------------------------------------
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON  ?= python3
CONFIG  := signoff/pertherm.toml
LEAVES  := pt_bias pt_mirror pt_tcell pt_tnand pt_rcell pt_buf pt_tbuf pt_pdn pt_start
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/pt_tring.spice
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
RANGE   ?= lo

.PHONY: all netlist typ corners mc mc-split test check flow layout layout-png model datasheet sweep accuracy pending clean

all: netlist

RTL     := rtl/pt_ctrl.sv rtl/pt_head.sv rtl/pt_probe.sv rtl/pt_ring_counter.sv rtl/pt_sync.sv

netlist: $(NETLISTS) build/rtl/pt_probe.vvp

# One probe's logic (pt_ctrl with one pt_head) compiled for d_cosim: the probe and restart
# benches run it in Icarus.
build/rtl/pt_probe.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s pt_probe -o $@ $(RTL)

# The chain bench's logic, pt_ctrl with two pt_head, compiled for d_cosim.
build/rtl/chain_logic.vvp: $(RTL) bench/chain_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s chain_logic -o $@ $(RTL) bench/chain_logic.sv

# xschem needs a ~/.xschem folder or it may exit 1 with no netlist (CI's HOME is empty).
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "netlist of $* is empty"; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit $*"; exit 1; }

# The ring as one drawn cell: its SPICE level with both leaves' subcircuits, for LVS and the
# extracted benches.
build/netlist/pt_tring.spice: spice/pt_tring.spice build/netlist/pt_tcell.spice build/netlist/pt_tnand.spice
	@mkdir -p $(@D)
	{ for leaf in pt_tcell pt_tnand; do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$$leaf.spice; \
	  done; cat spice/pt_tring.spice; } > $@

# The whole probe at typical: pt_analog in transistors, its logic (pt_probe) through d_cosim.
typ: netlist layout
	signoff sim $(CONFIG) probe --corner typical

# One bias range at every corner: RANGE=lo or RANGE=hi.
corners: netlist layout
	@case "$(RANGE)" in lo) r=0;; hi) r=1;; *) echo "RANGE must be lo or hi"; exit 1;; esac; \
	signoff sim $(CONFIG) corners --at range=$$r

# Mismatch: the ring frequencies at 27 C and 1.2 V over the rows' 30 samples.
mc: netlist layout
	signoff sim $(CONFIG) tmc --corner typical --samples 30

# The mismatch split by cell: 16 samples, each rerun with the kit's mismatch on one cell only.
mc-split: netlist layout
	signoff sim $(CONFIG) tmc --corner typical --samples 16 --out build/signoff/tmc_split
	$(PYTHON) -m pertherm.mismatch_split build/signoff/tmc_split --work build/mismatch_split

# The project's own tests: measurement code, the model's equations and the estimator, the
# logic bench's command script, the own rule script on the drawn core.
test: netlist layout
	$(PYTHON) -m pytest -q tests

# The test command: build, own tests, sign-off whole, the pending list.
# The two sign-offs run side by side, so that the drawn core's runs fill cores that the whole
# probe's long benches leave idle; the core's report follows the whole probe's, and either
# failing fails.
check: test
	@mkdir -p build
	signoff run $(CORE) > build/check_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); whole=$$?; \
	wait $$core; core_rc=$$?; \
	echo "== signoff run $(CORE) (exit $$core_rc) =="; cat build/check_core.log; \
	test $$whole -eq 0 -a $$core_rc -eq 0
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending: open items (each stays until it is built and met) =="
	@cat signoff/pending

# pt_ctrl and pt_head, side by side, through the kit's stock OpenROAD flow at the slow and fast
# corners, in build/flow.
flow:
	flow/run.tcl

# ---- Layout: one Magic Tcl script a drawn cell, then Magic's extraction (capacitance only) ----
LAYOUT_CELLS := pt_bias pt_mirror pt_tcell pt_tnand pt_tring
DRAWN        := pt_bias pt_mirror pt_tring
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE         := signoff/pertherm_core.toml

build/layout/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout script $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

build/layout/pt_tring.mag: build/layout/pt_tcell.mag build/layout/pt_tnand.mag
build/layout/pt_tcell.mag build/layout/pt_tnand.mag build/layout/pt_tring.mag: layout/pt_ringplan.tcl

# pt_bias's fingers joined for both sign-offs' benches (Magic keeps 548 separate devices). The
# core's configuration simulates the joined netlist, so Magic's is extracted without it.
layout: netlist $(LAYOUT_CELLS:%=build/layout/%.mag)
	signoff extract $(CORE) -D bias_netlist= $(DRAWN)
	$(PYTHON) -m pertherm.merge_fingers build/extracted/pt_bias.spice -o build/merged/pt_bias.spice

# The layout plots in doc/, drawn from the GDS that the extraction writes.
layout-png: layout
	for cell in $(DRAWN); do \
	  $(PYTHON) -m pertherm.layout_png build/extracted/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# The model's shape coefficients at each corner, from ring points over temperature and supply;
# the parameter files in model/params/ are generated here and committed.
MODEL_CORNERS := typical slow_cold fast_hot

model: netlist layout
	signoff sim $(CONFIG) model_shape -j 3 --out build/signoff/model_shape
	for corner in $(MODEL_CORNERS); do \
	  cp build/signoff/model_shape/spec/model_shape/$$corner/$$corner.par model/params/$$corner.par || exit 1; \
	done

# The datasheet from doc/datasheet.md.in: the noise bench at the three corners (seconds), the
# model's figures and plots from model/params, the transistor figures from the README, the estimate
# on transistors from the accuracy record (make accuracy).
NOISE_RUN := signoff sim $(CONFIG) noise -j 3 --out build/signoff/noise

datasheet: netlist layout
	$(NOISE_RUN)
	$(PYTHON) -m pertherm.datasheet --noise build/signoff/noise --noise-run "$(NOISE_RUN)"

# The model's surface over supply and temperature at every corner, with the model bench's
# transistor points beside it (about 3 minutes on 3 cores): doc/sweep.csv, doc/sweep_points.csv
# and doc/sweep.md.
SWEEP_RUN := signoff sim $(CONFIG) model -j 3 --samples 0 --out build/signoff/sweep

# signoff sim exits non-zero where a row misses; pertherm.sweep then reads each run's own log and
# fails on a run that did not finish.
sweep: netlist layout
	$(SWEEP_RUN) || echo "make sweep: signoff sim reported a missed row or a failed run"
	$(PYTHON) -m pertherm.sweep --transistor build/signoff/sweep --run "$(SWEEP_RUN)"

# The estimate on transistors over the points of the accuracy record (pertherm/accuracy.py): each
# corner's 44 points split over ACCURACY_SHARES runs, three mismatch samples at fast_hot split over
# ACCURACY_SAMPLE_SHARES, one ngspice thread a run. The record (doc/accuracy.md, its points and
# its plot) is written from the runs' points; failed points are listed in it, and fail the target.
ACCURACY_JOBS          ?= 8
ACCURACY_SHARES        := 8
ACCURACY_SAMPLE_SHARES := 3
ACCURACY_SAMPLES       := 3
shares_list = $(shell seq -s, 1 $(1))
ACCURACY_RUN := signoff sim $(CONFIG) accuracy_record -j $(ACCURACY_JOBS) --corner typical,slow_cold,fast_hot -D shares=$(ACCURACY_SHARES) --at share=$(call shares_list,$(ACCURACY_SHARES)) --out build/signoff/accuracy
ACCURACY_SAMPLE_RUN := signoff sim $(CONFIG) accuracy_record -j $(ACCURACY_JOBS) --corner fast_hot --samples $(ACCURACY_SAMPLES) -D shares=$(ACCURACY_SAMPLE_SHARES) --at share=$(call shares_list,$(ACCURACY_SAMPLE_SHARES)) --out build/signoff/accuracy_samples

accuracy: netlist layout
	$(ACCURACY_RUN) || echo "make accuracy: signoff sim reported a failed run (its points say which)"
	$(ACCURACY_SAMPLE_RUN) || echo "make accuracy: signoff sim reported a failed run (its points say which)"
	$(PYTHON) -m pertherm.accuracy --collect build/signoff/accuracy $(ACCURACY_SHARES) \
	  --collect build/signoff/accuracy_samples $(ACCURACY_SAMPLE_SHARES) \
	  --run "$(ACCURACY_RUN)" --run "$(ACCURACY_SAMPLE_RUN)"

clean:
	rm -rf build

# ---- Corner crossings: outside CI, each bench once at every crossing of bench/crossings.toml ----
CROSSINGS := bench/crossings.toml

.PHONY: crossings
crossings: netlist layout
	signoff sim $(CROSSINGS) rings -j 2 --out build/signoff/crossings/rings
	signoff sim $(CROSSINGS) startup supply -j 2 --out build/signoff/crossings/startup_supply
	signoff sim $(CROSSINGS) tap leg -j 2 --out build/signoff/crossings/tap_leg
	signoff sim $(CROSSINGS) wake -j 2 --at case=0,1 --out build/signoff/crossings/wake

# ---- Two probes in one chain: one conversion and the 72-bit read at typical, and its record ----
# doc/chain.md and doc/chain_scan.png are written from the run, with the run's wall time.
CHAIN_RUN := signoff sim $(CONFIG) chain --corner typical --out build/signoff/chain

.PHONY: chain
chain: netlist layout build/rtl/chain_logic.vvp
	@start=$$(date +%s); $(CHAIN_RUN) || exit 1; stop=$$(date +%s); \
	$(PYTHON) -m pertherm.chain record build/signoff/chain --run "$(CHAIN_RUN)" --seconds $$((stop - start))

# ---- Ring stops at twelve phases: the tap buffer after the bias cut, and its record ----
# doc/stops.md is written from every run by pertherm/stops.py, which fails on a run that is
# missing or printed no figures; signoff's output is kept for the netlist that it names.
STOPS_RUN := signoff sim $(CONFIG) stops --corner typical,slow_cold --at phase=0,1,2,3,4,5,6,7,8,9,10,11 -j 2 --out build/signoff/stops

.PHONY: stops
stops: netlist layout
	@mkdir -p build/signoff
	@set -o pipefail; start=$$(date +%s); \
	$(STOPS_RUN) 2>&1 | tee build/signoff/stops.log; sim=$$?; stop=$$(date +%s); \
	$(PYTHON) -m pertherm.stops build/signoff/stops --run "$(STOPS_RUN)" \
	  --log build/signoff/stops.log --seconds $$((stop - start)) || exit 1; \
	test $$sim -eq 0 || { echo "make stops: signoff sim reported a failed run"; exit 1; }
