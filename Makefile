# OverLockCheck: the CCP array's flow, one target a step a designer takes.
#   make            compile the default blocks (N=8: the CCP array and the VCO), sign them off (DRC, LVS, PEX), simulate them pre and post layout
#                   at every corner, check it against spec/spec.toml and print the figures
#                   and print the loop's design point (hand analysis, crates/loopmodel: `ccploop design`)
#   make test       cargo tests, the flow above, and the planted faults (each must fail); ends `N passed, N failed`
# Steps: gds drc lvs pex signoff sim sim-<bench> check figures faults loop loop-vco vco-long array-long loop-docs mutants.  Knobs: N TRIM CAP B (build folder);
# a knob changed in an existing build folder rebuilds what depends on it. The conditions (PVT points, model set)
# come from spec/spec.toml alone. Planted bugs are patches that tests/faults.sh applies to a copy of the project.

SHELL := /bin/bash
.DELETE_ON_ERROR:
# `make` alone runs the main job: `all` is the first target (its prerequisites are given further down; the
# conditions' rule would otherwise be the first)
all:

# ---- Rust, found as .ci/run finds it, so that `make` works with an empty HOME too: the machine's rustup
# toolchain when HOME has none, and crates cached in the build's own folder when HOME has no cargo home ----
ifeq ($(origin RUSTUP_HOME),undefined)
  ifeq ($(wildcard $(HOME)/.rustup),)
    RUSTUP_FOUND := $(firstword $(wildcard /root/.rustup /usr/local/rustup))
    ifneq ($(RUSTUP_FOUND),)
      export RUSTUP_HOME := $(RUSTUP_FOUND)
    endif
  endif
endif
ifeq ($(shell command -v cargo 2>/dev/null),)
  CARGO_BIN_FOUND := $(firstword $(wildcard /root/.cargo/bin/cargo /usr/local/cargo/bin/cargo))
  ifneq ($(CARGO_BIN_FOUND),)
    export PATH := $(dir $(CARGO_BIN_FOUND)):$(PATH)
  endif
endif
ifeq ($(origin CARGO_HOME),undefined)
  ifeq ($(wildcard $(HOME)/.cargo),)
    export CARGO_HOME := $(CURDIR)/target/cargo-home
  endif
endif

# ---- design knobs ----
PDK ?= sky130A
N ?= 8
TRIM ?= 0.5
CAP ?= 10
B ?= build

# the flow's blocks take N = 4, 8 or 16 (the VCO splits its tuning current into 16 units); 8 is the loop's design point
ifeq ($(filter $(N),4 8 16),)
  $(error N=$(N): the flow builds the array and the VCO for N = 4, 8 or 16 (ccpc alone draws any array of 4 to 16))
endif

# ---- blocks: each a top cell the compiler draws, named by its values; sign-off and benches take them by kind ----
TOP_ccp_array = ccp_array_n$(N)
TOP_vco = vco_n$(N)
# resistors the benches' post view shorts (signoff/pex_reduce.awk): under 1 kOhm, with the 30 fF or less on a VCO
# node, RC is under 30 ps, below the benches' 50 ps time step; the array's under 100 ohm (RC far under a ps; its
# pump currents move by 0.2 % at most against the whole extraction, cp_gain at tt 27 C, while the fractions of an
# ohm it also holds made the run four times slower)
PEX_RMIN_ccp_array = 100
PEX_RMIN_vco = 1000
# the digital block (issue 7: PFD, divide-by-8 and pump drivers of sc_hd cells placed by reference), the same for
# every N; its post view shorts resistors under 100 ohm (a few fF a node: RC under 2 ps, far below any bench step,
# while the cells' li and the rails' hundreds of ohms stay)
TOP_pfd = pfd_div8
PEX_RMIN_pfd = 100
# the pump block (issue 15: the current-source pump slices of the study, one a node, and their bias generator at
# its left end), drawn for every N; its post view shorts resistors under 1 kOhm: its lines carry at most a few uA, so
# 1 kOhm drops a few mV at most, and with the few fF a net holds RC is under a ps. At tt 27 C after layout the bench
# read Icp 0.09 % higher and the worst UP/DN mismatch (code 11 at 1.1 V, where the P sources leave saturation)
# 0.9 points lower than with the resistors from 100 ohm to 1 kOhm kept, the other rows' figures within 0.1 %, in
# 42 s against 118 s (bench/pump; the three resistors above 1 kOhm join one VSS node to VSS and carry no current)
TOP_pump = ccp_pump_n$(N)
PEX_RMIN_pump = 1000
# how each block is extracted for its post view: R and C (pex) unless named here. The pump block's is C with
# coupling and no wire R (pexc): Magic's R+C flow counts each coupling capacitor of a node it splits twice (its
# issue 550; study/nodec run NC1: the block's capacitors sum to 2452 fF against 1247 fF, a node reads 84.9 fF against
# 59.5), and the pump's wires carry microamps (the 1 kOhm reduction above kept none of them on a current path)
PEX_MODE_pump = pexc
# every view a block has: netlist, extracted netlist, harness
dut_pre = $(B)/$(TOP_$(1)).spice
dut_post = $(B)/pex/$(TOP_$(1)).spice
harness = $(B)/$(TOP_$(1)).harness.spice

# ---- the design point: a stamp file, rewritten (at parse time) only when its content changes, so a changed knob
# rebuilds what depends on it and nothing else. Its tag names every measurement file (docs/INTERFACES.md).
DESIGN_LINES = 'design_n $(N)' 'design_trim_um $(TRIM)' 'design_cap_um $(CAP)'
DP := n$(N)_t$(TRIM)_c$(CAP)
# (its temporary file named by the shell's pid: makes that parse at once in one build folder, as `make drc lvs`'s
# gates do, would otherwise take each other's)
write_if_changed = printf '%s\n' $(2) > $(1).new.$$$$ && if cmp -s $(1).new.$$$$ $(1); then rm -f $(1).new.$$$$; else mv -f $(1).new.$$$$ $(1); fi
STAMPS := $(shell mkdir -p $(B) && $(call write_if_changed,$(B)/design.txt,$(DESIGN_LINES)) && echo ok)
ifneq ($(STAMPS),ok)
  $(error cannot write the design-point stamp in $(B): check that B names a writable folder)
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

# ---- conditions: written from spec/spec.toml, their one source (speccheck --make-vars: the PVT points each
# bench's rows name, the blocks with sign-off rows, the model set, the RC corners) ----
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(B)/conditions.mk
endif
$(B)/conditions.mk: spec/spec.toml $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --make-vars > $@.new && mv -f $@.new $@

.PHONY: all kit tools gds drc lvs pex signoff sim check check-measured figures views faults loop loop-vco vco-long array-long loop-docs mutants test clean
# the views after layout first (.WAIT, GNU make 4.4 on: nothing right of it starts before everything left of it is
# done), so that the runs after layout, which the run order puts first, can start first: make walks the runs in
# order and starts each as a core frees, and a run whose extraction was still going when the walk passed it started
# only after every run behind it (in the 2-core run of 3613275 the runs after layout started last, at 407 s)
WAIT_FOR_VIEWS := $(if $(filter-out 3.% 4.0% 4.1% 4.2% 4.3%,$(MAKE_VERSION)),.WAIT)
all: pex $(WAIT_FOR_VIEWS) figures check loop loop-vco

kit: $(CCPC)
	$(CCPC) kit

# the two binaries follow their own crates' sources; cargo leaves a binary alone when nothing it links changed,
# so they are touched, or every later make would call cargo again and `make -n` would list the whole flow
tools: $(CCPC) $(SPECCHECK) $(CCPLOOP)
$(CCPC) $(SPECCHECK) $(CCPLOOP) &: $(shell find crates libs pdks -name '*.rs' -not -path '*/tests/*') \
  $(wildcard crates/*/Cargo.toml libs/*/Cargo.toml pdks/*/Cargo.toml) Cargo.toml
	$(CARGO) build --release --quiet --bins
	@touch $(CCPC) $(SPECCHECK) $(CCPLOOP)

# ---- compile: netlist, GDS (one file a cell under cells/ and the whole library), LEF, bench harness ----
# ccpc writes every view but leaves a file whose bytes are already there untouched, so a rerun that changes one
# view re-runs only what depends on it.
CCPC_RUN = $(CCPC) --nodes $(N) --trim $(TRIM) --cap $(CAP) --out $(B)
BLOCKS = ccp_array vco
# the digital block's views come from the same ccpc run (issue 7)
BLOCKS += pfd
# the pump block's views too (issue 15)
BLOCKS += pump
gds: $(foreach b,$(BLOCKS),$(B)/$(TOP_$(b)).gds)
# <top>.ports is each block's port declaration (order, name, direction, use), which LVS holds both views to; the
# LEF's SIZE is the block's area (the sign-off's area step)
BLOCK_VIEWS = gds spice harness.spice ports lef
$(foreach b,$(BLOCKS),$(foreach v,$(BLOCK_VIEWS),$(B)/$(TOP_$(b)).$(v))) &: $(CCPC) $(B)/design.txt
	$(CCPC) kit >/dev/null
	$(CCPC_RUN)
	@touch $(foreach b,$(BLOCKS),$(foreach v,$(BLOCK_VIEWS),$(B)/$(TOP_$(b)).$(v)))

# ---- sign-off, one template over the blocks the table holds to it (SIGNOFF_BLOCKS) ----
EXTRACT_SCRIPTS = signoff/extract.sh signoff/magic_ext.tcl signoff/ports.awk signoff/subckt_ports.awk
LVS_SCRIPTS = signoff/lvs.sh signoff/netgen_errors.awk signoff/fingers.awk signoff/kit_cells.awk $(EXTRACT_SCRIPTS)
# the scripts record what they measured; `make drc` and `make lvs` fail the build on a miss
define signoff_rules
$(B)/signoff/$(1)/drc_magic.txt: $(B)/$(TOP_$(1)).gds signoff/magic_drc.tcl signoff/drc_magic.sh
	@mkdir -p $$(@D)
	signoff/drc_magic.sh $$< $(TOP_$(1)) $(B)/run/$(1)__drc_magic $$@
# the KLayout step runs the kit's grid check too (ccpc grid: every shape of every layer on the 5 nm grid)
$(B)/signoff/$(1)/drc_klayout.txt: $(B)/$(TOP_$(1)).gds signoff/drc_klayout.sh signoff/klayout_merge.py signoff/klayout_items.py $(CCPC)
	@mkdir -p $$(@D)
	CCPC=$(CCPC) signoff/drc_klayout.sh $$< $(TOP_$(1)) $(B)/run/$(1)__drc_klayout $$@
# LVS holds the schematic and the layout to each other (netgen) and to the block's port declaration (<top>.ports)
$(B)/signoff/$(1)/lvs.txt: $(B)/$(TOP_$(1)).gds $(B)/$(TOP_$(1)).spice $(B)/$(TOP_$(1)).ports $(LVS_SCRIPTS)
	@mkdir -p $$(@D)
	signoff/lvs.sh $$< $(TOP_$(1)) $(B)/$(TOP_$(1)).spice $(B)/$(TOP_$(1)).ports $(B)/run/$(1)__lvs $$@
# the block's area: its LEF's SIZE, and the GDS top cell's bounding box by KLayout beside it (its cross-check)
$(B)/signoff/$(1)/area.txt: $(B)/$(TOP_$(1)).gds $(B)/$(TOP_$(1)).lef signoff/area.sh signoff/klayout_bbox.py
	@mkdir -p $$(@D)
	signoff/area.sh $$< $(B)/$(TOP_$(1)).lef $(TOP_$(1)) $(B)/run/$(1)__area $$@
# the run point and the design point head it, as they head every bench's file, and the end line `run_end <count of
# key lines>` closes it; written whole into a temporary file and moved into place (docs/INTERFACES.md)
$(MEAS)/$(1)__signoff__$(DP).txt: $(B)/design.txt $(B)/signoff/$(1)/drc_magic.txt $(B)/signoff/$(1)/drc_klayout.txt $(B)/signoff/$(1)/lvs.txt $(B)/signoff/$(1)/area.txt
	@mkdir -p $$(@D)
	{ printf 'run_block %s\nrun_bench signoff\nrun_design %s\n' $(1) $(DP); cat $$^; } \
	  | awk '{ print } NF && !/^[ \t]*#/ { n++ } END { print "run_end", n + 0 }' > $$@.tmp && mv -f $$@.tmp $$@
# parasitic extraction, flat, R and C (Magic's nominal RC: the only RC corner it has), whole in .rc.spice; the
# benches' post view has every resistor under PEX_RMIN_<block> ohm shorted (signoff/pex_reduce.awk; 0: none); its
# ports in the declared order (a bench instances the block by position)
$(B)/pex/$(TOP_$(1)).rc.spice: $(B)/$(TOP_$(1)).gds $(B)/$(TOP_$(1)).ports $(EXTRACT_SCRIPTS)
	signoff/extract.sh $$< $(TOP_$(1)) $(B)/run/$(1)__pex $$@ $(or $(PEX_MODE_$(1)),pex) $(B)/$(TOP_$(1)).ports
$(B)/pex/$(TOP_$(1)).spice: $(B)/pex/$(TOP_$(1)).rc.spice signoff/pex_reduce.awk
	awk -v RMIN=$(PEX_RMIN_$(1)) -f signoff/pex_reduce.awk $$< > $$@.new && mv -f $$@.new $$@
endef
$(foreach b,$(SIGNOFF_BLOCKS),$(eval $(call signoff_rules,$(b))))
SIGNOFF_FILES := $(foreach b,$(SIGNOFF_BLOCKS),$(MEAS)/$(b)__signoff__$(DP).txt)
signoff: $(SIGNOFF_FILES)
# one block's sign-off alone: make signoff-vco
$(foreach b,$(SIGNOFF_BLOCKS),$(eval signoff-$(b): $(MEAS)/$(b)__signoff__$(DP).txt))
# a variable as the Makefile sees it (tests/faults.sh asks for DP, the design tag)
print-%:
	@echo '$($*)'

# the gates: every block's check runs whatever another's gives (make -k), every verdict is printed, one a block and
# deck (signoff/gate.sh), and the gate fails if any fails. A check that cannot run fails: its file missing, or not
# brought up to date (make -q), which is a previous run's and is never read as a verdict. The views come first, in
# this make, so that `make drc lvs` does not compile them twice at once.
DRC_FILES = $(foreach b,$(SIGNOFF_BLOCKS),$(B)/signoff/$(b)/drc_magic.txt $(B)/signoff/$(b)/drc_klayout.txt)
LVS_FILES = $(foreach b,$(SIGNOFF_BLOCKS),$(B)/signoff/$(b)/lvs.txt)
gate = rc=0; $(MAKE) --no-print-directory -k GATE_SUB=1 $(2) || rc=1; \
  stale=$$(for f in $(2); do $(MAKE) --no-print-directory -q GATE_SUB=1 $$f > /dev/null 2>&1 || echo $$f; done); \
  STALE="$$stale" signoff/gate.sh $(1) $(B) $(SIGNOFF_BLOCKS) || rc=1; exit $$rc
drc: gds
	@$(call gate,drc,$(DRC_FILES))
# a unique match is not enough: netgen says "match uniquely" beside W/L/MiM property errors, and pairs pins by name
# only (a swapped .subckt line matches): the ports are held to the declaration (lvs_port_errors)
lvs: gds
	@$(call gate,lvs,$(LVS_FILES))
pex: $(foreach b,$(SIGNOFF_BLOCKS),$(call dut_post,$(b)))

# ---- benches: one template, one rule a bench, PVT point and view; one ngspice run, one model load each ----
# the run's name is its identity: <block>__<bench>__<pvt>__<view>__<design>, for its file and its run folder; each
# run prints a progress line as it starts and as it ends (n of N, seconds since the first run of this make started:
# PROGRESS_FILE keeps the count, the runner reads the time from it; each make starts a new count)
# (not in the gates' own makes, GATE_SUB: they run no bench, and may run beside a make that does)
PROGRESS_RESET := $(if $(GATE_SUB),,$(shell rm -f $(B)/run/progress.txt $(B)/run/long__progress.txt $(B)/run/along__progress.txt))
# bench_rule BENCH PVT VIEW MEASURE-DIR FORM RUNS PREFIX: FORM is the runner's RUN_FORM (short | long), RUNS the
# variable listing the target's runs (its count is the progress lines' N), PREFIX heads the run folder and the
# progress file (empty for the short form, long__ for the VCO's long form, along__ for the array's)
define bench_rule
$(4)/$(BLOCK_$(1))__$(1)__$(2)__$(3)__$(DP).txt: $(call dut_$(3),$(BLOCK_$(1))) $(call harness,$(BLOCK_$(1))) bench/$(1)/$(1).spice bench/run_bench.sh $(B)/design.txt
	RUN_FORM=$(5) PROGRESS_FILE=$(B)/run/$(7)progress.txt PROGRESS_TOTAL=$$(words $$($(6))) bench/run_bench.sh $(1) $(BLOCK_$(1)) $(2) $(3) $(call dut_$(3),$(BLOCK_$(1))) $(call harness,$(BLOCK_$(1))) $(B)/design.txt $(B)/run/$(7)$(BLOCK_$(1))__$(1)__$(2)__$(3)__$(DP) $$@
endef
$(foreach b,$(BENCHES),$(foreach p,$(POINTS_$(b)),$(foreach v,$(VIEWS_$(b)),$(eval $(call bench_rule,$(b),$(p),$(v),$(MEAS),short,SIMS,)))))
runs_of = $(foreach p,$(POINTS_$(1)),$(foreach v,$(VIEWS_$(1)),$(MEAS)/$(BLOCK_$(1))__$(1)__$(p)__$(v)__$(DP).txt))
# the order make starts the runs in (it takes them two at a time, in this order): the longest first, so that the
# short ones fill both cores at the end. In step 2 of a 2-core `.ci/run` of 4edfb84 the digital block's runs after
# layout took 129-210 s each, the VCO's 223-230 s, the VCO's before layout 152-163 s, the digital block's 53-125 s,
# the pump's 10-20 s and the array's 6-14 s (the table's order had put the runs of minutes in the middle). Every run
# of the table is in SIMS once whatever this list says: a bench or view it does not name comes after those it
# names, in the table's order.
RUN_ORDER := pfd_div:post vco_code:post vco_code:pre pfd_div:pre pump:post pump:pre cp_gain:post cp_gain:pre
runs_in_view = $(filter %__$(2)__$(DP).txt,$(call runs_of,$(1)))
SIMS_TABLE := $(foreach b,$(BENCHES),$(call runs_of,$(b)))
SIMS_FIRST := $(foreach o,$(RUN_ORDER),$(if $(filter $(word 1,$(subst :, ,$(o))),$(BENCHES)),$(call runs_in_view,$(word 1,$(subst :, ,$(o))),$(word 2,$(subst :, ,$(o))))))
SIMS := $(SIMS_FIRST) $(filter-out $(SIMS_FIRST),$(SIMS_TABLE))
sim: $(SIMS)
# one bench's runs alone: make sim-cp_gain
$(foreach b,$(BENCHES),$(eval sim-$(b): $(call runs_of,$(b))))

# ---- check against the specification; the unmet list is printed at the end ----
check: $(SIMS) $(SIGNOFF_FILES) $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --measure $(MEAS) --report $(B)/report.md

# the check on what is measured so far, building nothing (a planted fault's build runs only the benches it needs)
check-measured: $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --measure $(MEAS)

figures: $(SIMS) $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --measure $(MEAS) --figures

# ---- committed small views of the default blocks: LEF, netlist, port declaration (crates/ccp/tests/cli.rs checks
# they are current) ----
views: gds
	cp $(foreach b,$(BLOCKS),$(B)/$(TOP_$(b)).lef $(B)/$(TOP_$(b)).spice $(B)/$(TOP_$(b)).ports) views/

# ---- planted faults: each a patch (tests/cases/faults/) applied to a copy of the project, must make its check fail ----
faults: tools
	tests/faults.sh $(B)/faults

# ---- the digital block's logic (issue 7, tests/logic): ccpc's pfd_div8.v in Icarus on the kit's own sc_hd models
# (divide-by-8, PFD sense and reset, UPB/DNB complements, the sign under a frequency difference), and its two views
# equal in netgen (Yosys's netlist of the Verilog against ccpc's SPICE, edited copies that must not match); one
# PASS/FAIL line a check, fails on a miss. The compile step (gds) writes the two views; the run folder is made afresh.
.PHONY: logic
logic: gds
	tests/logic/run.sh $(B)/pfd_div8.v $(B)/pfd_div8.spice $(B)/run/pfd__logic

# the logic checks' own cases (tests/logic/cases.sh): each planted bug of tests/cases/logic/checks/, applied to a
# copy of tests/logic and the Verilog view, must fail exactly the checks it names; each twin just inside a check's
# tolerance must pass them all. One PASS/FAIL line a case, two cases at a time.
.PHONY: logic-cases
logic-cases: gds
	tests/logic/cases.sh $(B)/pfd_div8.v $(B)/pfd_div8.spice $(B)/run/pfd__logic_cases

# ---- hand analysis of the loop (crates/loopmodel): the design point, and the thesis' 1-node/10-node comparison ----
# the loop of the design point with the VCO as measured, every PVT point and view (pre and post layout)
loop-vco: $(call runs_of,vco_code) $(CCPLOOP)
	$(CCPLOOP) vco $(MEAS)

# the VCO's long form: every band at every code, at every point of the long form's axes (spec/spec.toml
# [conditions] long), before and after layout; its table is the datasheet's (build/measure-long)
LONG := $(B)/measure-long
LONG_RUNS := $(foreach p,$(LONG_POINTS),$(foreach v,pre post,$(LONG)/vco__vco_code__$(p)__$(v)__$(DP).txt))
$(foreach p,$(LONG_POINTS),$(foreach v,pre post,$(eval $(call bench_rule,vco_code,$(p),$(v),$(LONG),long,LONG_RUNS,long__))))
vco-long: $(LONG_RUNS) $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --measure $(LONG) --figures

# the array's long form: cp_gain and the pump bench at every point of its long axes (spec/spec.toml [conditions]
# long_array: five process corners at -40, 27 and 125 C and 1.08, 1.2 and 1.32 V), before and after layout
# (build/measure-array-long)
ARRAY_LONG := $(B)/measure-array-long
ARRAY_LONG_BENCHES := cp_gain pump
ARRAY_LONG_RUNS := $(foreach b,$(ARRAY_LONG_BENCHES),$(foreach p,$(LONG_ARRAY_POINTS),$(foreach v,pre post,$(ARRAY_LONG)/$(BLOCK_$(b))__$(b)__$(p)__$(v)__$(DP).txt)))
$(foreach b,$(ARRAY_LONG_BENCHES),$(foreach p,$(LONG_ARRAY_POINTS),$(foreach v,pre post,$(eval $(call bench_rule,$(b),$(p),$(v),$(ARRAY_LONG),long,ARRAY_LONG_RUNS,along__)))))
array-long: $(ARRAY_LONG_RUNS) $(SPECCHECK)
	$(SPECCHECK) --spec spec/spec.toml --measure $(ARRAY_LONG) --figures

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
