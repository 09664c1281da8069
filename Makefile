# OverLockCheck: the CCP array's flow, one target a step a designer takes.
#   make            compile the default array (N=4), sign it off (DRC, LVS, PEX), simulate it pre and post layout
#                   at every corner, check it against spec/spec.toml and print the figures
#                   and print the loop's design point (hand analysis, crates/loopmodel: `ccploop design`)
#   make test       cargo tests, the flow above, and the planted faults (each must fail); ends `N passed, N failed`
# Steps: gds drc lvs pex sim check figures faults loop loop-docs mutants.  Knobs: N TRIM CAP VDD B (build folder) FAULT (a fault file);
# a knob changed in an existing build folder rebuilds what depends on it.

SHELL := /bin/bash
.DELETE_ON_ERROR:

# ---- conditions (spec/spec.toml [conditions] holds the same; crates/spec/tests/conditions.rs compares them) ----
PDK ?= sky130A
VDD ?= 1.2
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

# ---- the design point: two stamp files, rewritten (at parse time) only when their content changes, so a changed
# knob rebuilds what depends on it and nothing else:
#   geometry.txt  N TRIM CAP FAULT      -> layout and netlist, sign-off, extraction
#   design.txt    the same and VDD      -> harness and benches; it heads signoff.txt (docs/INTERFACES.md)
GEOM_LINES = 'design_n $(N)' 'design_trim_um $(TRIM)' 'design_cap_um $(CAP)' 'design_fault $(or $(FAULT),none)'
DESIGN_LINES = $(GEOM_LINES) 'design_vdd_V $(VDD)'
write_if_changed = printf '%s\n' $(2) > $(1).new && if cmp -s $(1).new $(1); then rm -f $(1).new; else mv -f $(1).new $(1); fi
STAMPS := $(shell mkdir -p $(B) && $(call write_if_changed,$(B)/geometry.txt,$(GEOM_LINES)) \
  && $(call write_if_changed,$(B)/design.txt,$(DESIGN_LINES)) && echo ok)
ifneq ($(STAMPS),ok)
  $(error cannot write the design-point stamps in $(B): check that B names a writable folder)
endif

# benches and sign-off run side by side, one ngspice thread each
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)
CARGO ?= cargo
BIN := target/release
CCPC := $(BIN)/ccpc
SPECCHECK := $(BIN)/speccheck
CCPLOOP := $(BIN)/ccploop
MEAS := $(B)/measure
SIMS := $(foreach c,$(CORNERS),$(foreach v,$(VIEWS),$(MEAS)/cp_gain_$(c)_$(v).txt))

.PHONY: all kit tools gds drc lvs pex sim check figures views faults loop loop-docs mutants test clean
all: figures check loop

kit: $(CCPC)
	$(CCPC) kit

# the two binaries follow their own crates' sources; cargo leaves a binary alone when nothing it links changed,
# so they are touched, or every later make would call cargo again and `make -n` would list the whole flow
tools: $(CCPC) $(SPECCHECK) $(CCPLOOP)
$(CCPC) $(SPECCHECK) $(CCPLOOP) &: $(shell find crates/ccp crates/spec crates/loopmodel -name '*.rs' -not -path '*/tests/*') \
  crates/ccp/Cargo.toml crates/spec/Cargo.toml crates/loopmodel/Cargo.toml Cargo.toml
	$(CARGO) build --release --quiet --bins
	@touch $(CCPC) $(SPECCHECK) $(CCPLOOP)

# ---- compile: netlist, GDS (one file a cell under cells/ and the whole library), LEF, bench harness ----
# ccpc writes every view but leaves a file whose bytes are already there untouched: the layout follows the
# geometry knobs, the harness every knob, so a new VDD re-runs the benches and not the sign-off.
CCPC_RUN = $(CCPC) --nodes $(N) --trim $(TRIM) --cap $(CAP) --vdd $(VDD) --out $(B) $(if $(FAULT),--fault $(FAULT))
gds: $(B)/$(TOP).gds
$(B)/$(TOP).gds $(B)/$(TOP).spice &: $(CCPC) $(FAULT) $(B)/geometry.txt
	$(CCPC) kit >/dev/null
	$(CCPC_RUN)
	@touch $(B)/$(TOP).gds $(B)/$(TOP).spice
$(B)/$(TOP).harness.spice: $(CCPC) $(FAULT) $(B)/design.txt
	$(CCPC) kit >/dev/null
	$(CCPC_RUN)
	@touch $@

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

# a unique match is not enough: netgen says "match uniquely" beside W/L/MiM property errors
lvs: $(B)/signoff/lvs.txt
	@awk 'BEGIN { want["lvs_match"] = 1; want["lvs_property_errors"] = 0; want["lvs_pin_errors"] = 0 } \
	  $$1 in want { seen[$$1] = 1; if ($$2 != want[$$1]) { print "LVS miss in " FILENAME ": " $$0 " (want " want[$$1] "; see $(B)/run/lvs/lvs_report.txt)"; bad = 1 } } \
	  END { for (k in want) if (!(k in seen)) { print "LVS miss in " FILENAME ": no " k " (rerun signoff/lvs.sh)"; bad = 1 }; exit bad }' $<
$(B)/signoff/lvs.txt: $(B)/$(TOP).gds $(B)/$(TOP).spice signoff/lvs.sh signoff/extract.sh signoff/magic_ext.tcl
	@mkdir -p $(@D)
	signoff/lvs.sh $< $(TOP) $(B)/$(TOP).spice $(B)/run/lvs $@

# the design point heads it, as it heads every bench's file
$(MEAS)/signoff.txt: $(B)/design.txt $(B)/signoff/drc_magic.txt $(B)/signoff/drc_klayout.txt $(B)/signoff/lvs.txt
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

# ---- hand analysis of the loop (crates/loopmodel): the design point, and the thesis' 1-node/10-node comparison ----
loop: $(CCPLOOP)
	$(CCPLOOP) design
	$(CCPLOOP) compare $(B)/loop > /dev/null
	@echo "loop: the thesis comparison's table and plots are in $(B)/loop"
# the committed copies README shows (crates/loopmodel/tests/cli.rs checks they are current)
loop-docs: $(CCPLOOP)
	$(CCPLOOP) compare docs/loop > /dev/null
# planted changes in the loop model, each must fail its tests
mutants:
	tests/mutants.sh $(B)/mutants

test: tools
	tests/run.sh

clean:
	rm -rf $(B)
