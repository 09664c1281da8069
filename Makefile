# OverLockCheck: the CCP array's flow, one target a step a designer takes.
#   make            compile the default array (N=4), sign it off (DRC, LVS, PEX), simulate it pre and post layout
#                   at every corner, check it against spec/spec.toml and print the figures
#   make test       cargo tests, the flow above, and the planted faults (each must fail); ends `N passed, N failed`
# Steps: gds drc lvs pex sim check figures faults.  Knobs: N TRIM CAP B (build folder) FAULT (a fault file).

SHELL := /bin/bash
.DELETE_ON_ERROR:

# ---- conditions (spec/spec.toml [conditions] holds the same; crates/spec/tests/conditions.rs compares them) ----
PDK ?= sky130A
VDD = 1.2
CORNERS = tt ss ff
TEMP_tt = 27
TEMP_ss = 85
TEMP_ff = -40
RC_tt = nominal
RC_ss = nominal
RC_ff = nominal
MODELS = $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

# ---- design knobs ----
N ?= 4
TRIM ?= 0.5
CAP ?= 10
B ?= build
FAULT ?=
TOP := ccp_array_n$(N)
VIEWS = pre post

# benches and sign-off run side by side, one ngspice thread each
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)
CARGO ?= cargo
BIN := target/release
CCPC := $(BIN)/ccpc
SPECCHECK := $(BIN)/speccheck
MEAS := $(B)/measure
SIMS := $(foreach c,$(CORNERS),$(foreach v,$(VIEWS),$(MEAS)/cp_gain_$(c)_$(v).txt))

.PHONY: all kit tools gds drc lvs pex sim check figures views faults test clean
all: figures check

kit: $(CCPC)
	$(CCPC) kit

tools: $(CCPC) $(SPECCHECK)
$(CCPC) $(SPECCHECK) &: $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml
	$(CARGO) build --release --quiet --bins

# ---- compile: netlist, GDS (one file a cell under cells/ and the whole library), LEF, bench harness ----
gds: $(B)/$(TOP).gds
$(B)/$(TOP).gds $(B)/$(TOP).spice $(B)/$(TOP).harness.spice &: $(CCPC) $(FAULT)
	$(CCPC) kit >/dev/null
	$(CCPC) --nodes $(N) --trim $(TRIM) --cap $(CAP) --vdd $(VDD) --out $(B) $(if $(FAULT),--fault $(FAULT))

# ---- sign-off ----
# the scripts record what they measured; these two targets fail the build on a miss
drc: $(B)/signoff/drc_magic.txt $(B)/signoff/drc_klayout.txt
	@awk '$$2 != 0 { print "DRC miss in " FILENAME ": " $$0; bad = 1 } END { exit bad }' $^
$(B)/signoff/drc_magic.txt: $(B)/$(TOP).gds signoff/magic_drc.tcl signoff/drc_magic.sh
	@mkdir -p $(@D)
	signoff/drc_magic.sh $< $(TOP) $(B)/run/drc_magic $@
$(B)/signoff/drc_klayout.txt: $(B)/$(TOP).gds signoff/drc_klayout.sh
	@mkdir -p $(@D)
	signoff/drc_klayout.sh $< $(TOP) $(B)/run/drc_klayout $@

lvs: $(B)/signoff/lvs.txt
	@awk '($$1 == "lvs_match") != ($$2 == 1) { print "LVS miss in " FILENAME ": " $$0; bad = 1 } END { exit bad }' $<
$(B)/signoff/lvs.txt: $(B)/$(TOP).gds $(B)/$(TOP).spice signoff/lvs.sh signoff/extract.sh signoff/magic_ext.tcl
	@mkdir -p $(@D)
	signoff/lvs.sh $< $(TOP) $(B)/$(TOP).spice $(B)/run/lvs $@

$(MEAS)/signoff.txt: $(B)/signoff/drc_magic.txt $(B)/signoff/drc_klayout.txt $(B)/signoff/lvs.txt
	@mkdir -p $(@D)
	cat $^ > $@

# parasitic extraction, flat, R and C (Magic's nominal RC: the only RC corner it has)
pex: $(B)/pex/$(TOP).spice
$(B)/pex/$(TOP).spice: $(B)/$(TOP).gds signoff/extract.sh signoff/magic_ext.tcl
	signoff/extract.sh $< $(TOP) $(B)/run/pex $@ pex

# ---- benches: one ngspice run a corner and view, one model load each ----
sim: $(SIMS)
$(MEAS)/cp_gain_%_pre.txt: $(B)/$(TOP).spice $(B)/$(TOP).harness.spice bench/cp_gain/cp_gain.spice bench/run_bench.sh
	bench/run_bench.sh cp_gain $* $(TEMP_$*) $(B)/$(TOP).spice $(B)/$(TOP).harness.spice $(B)/run/cp_gain_$*_pre $@
$(MEAS)/cp_gain_%_post.txt: $(B)/pex/$(TOP).spice $(B)/$(TOP).harness.spice bench/cp_gain/cp_gain.spice bench/run_bench.sh
	bench/run_bench.sh cp_gain $* $(TEMP_$*) $(B)/pex/$(TOP).spice $(B)/$(TOP).harness.spice $(B)/run/cp_gain_$*_post $@

# ---- check against the specification; the unmet list is printed at the end ----
check: $(SIMS) $(MEAS)/signoff.txt $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --measure $(MEAS) --report $(B)/report.md

figures: $(SIMS) $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --measure $(MEAS) --figures

# ---- committed small views of the default array (crates/ccp/tests/cli.rs checks they are current) ----
views: $(B)/$(TOP).gds
	cp $(B)/$(TOP).lef $(B)/$(TOP).spice views/

# ---- planted faults: each must make its check fail ----
faults: tools
	tests/faults.sh $(B)/faults

test: tools
	tests/run.sh

clean:
	rm -rf $(B)
