# MEIBA: the two commands are `make` (netlists, then every bench at typical with its figures) and
# `make test` (the measurements' tests, the layout and its own rule checks, then the whole sign-off on
# each configuration in signoff/, and the pending list).

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# the Python with KLayout's module (the layout's EXTBlock step, its picture, the own rule checks)
PYTHON_EXE ?= /opt/eda/bin/python3
LEAVES   := meiba_bias meiba_in meiba_aux meiba_out meiba_comp meiba_ctl meiba_biasok
CORE_LEAVES := meiba_bias meiba_in meiba_aux meiba_out meiba_comp
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES)) build/xschem/meiba_core.spice
BENCHES  := loopgain drive iq seq_iq off levels noise thd offset follow wake rnoise biasok pins psrr model logic flow
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist cosim seqtl benches test test-thd signoff crossings pending clean

all: benches

# the project's own rule checks (LU.b, wide-metal spacing) and their tests: test-rules, check-rules
include layout/rules/rules.mk
# the drawn core: layout (build/layout/meiba_core.gds), lvs-netlist, layout-png
include layout/layout.mk
# the leaf schematics as SVG pictures in doc/schematics: schematic-svg
include xschem/svg.mk
# the sequencer's logic benches (make logic), its layout flow (make flow) and its routed netlist for
# ngspice with its steady states (make seqtl: SEQTL)
include tb/logic.mk
include flow/flow.mk
# the model's rules: test-settle (the settling measurement's tests) and thd-long (the model's long THD record)
include model/model.mk
# the datasheet's curves: make plots
include doc/plots/plots.mk

netlist: $(NETLISTS)

# the sequencer for ngspice's d_cosim (Icarus): the shell first, for its timescale; the kit's clock
# gate (sg13g2_lgcp_1) from its verilog model and UDPs, read as libraries (only the cells used)
KIT_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM := build/cosim/meiba_seq.vvp
cosim: $(COSIM)
$(COSIM): rtl/meiba_seq_cosim.sv rtl/meiba_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s meiba_seq_cosim -o $@ $^ -l $(KIT_V)/sg13g2_stdcell.v -l $(KIT_V)/sg13g2_udp.v >build/cosim/compile.log 2>&1 \
	  || { cat build/cosim/compile.log; rm -f $@; exit 1; }

# xschem needs ~/.xschem; 'set undo_type memory' keeps parallel runs apart
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt"; exit 1; }

# the core's schematic view for simulation: its five leaves and the hand-written level above them
build/xschem/meiba_core.spice: $(patsubst %,build/xschem/%.spice,$(CORE_LEAVES)) spice/meiba_core.spice
	@{ echo "* meiba_core, schematic: the five leaves (xschem) and spice/meiba_core.spice; made by make"; \
	   cat $^; } >$@

# every bench at the typical corner (nominal, no mismatch), on the extracted core; the figures and rows
# go to build/results.
# A row that is missed or not built is printed, not fatal (the sign-off judges); a sim that does not
# finish fails.
benches: $(NETLISTS) $(COSIM) $(SEQTL) layout
	@mkdir -p build/results
	@set -e; for b in $(BENCHES); do \
	  echo "== $$b (tt)"; \
	  signoff sim signoff/meiba.toml $$b --corner tt --samples 0 >build/results/$$b.txt 2>&1 || true; \
	  grep -q '^Not a sign-off' build/results/$$b.txt || { cat build/results/$$b.txt; echo "signoff sim $$b did not finish"; exit 1; }; \
	  grep -E "^$$b tt" build/results/$$b.txt || true; \
	done
	@echo; echo "== results at typical (the drawn core extracted; meiba_ctl and meiba_biasok schematics; the sequencer its RTL)"; grep -h '^row' $(patsubst %,build/results/%.txt,$(BENCHES))

test-thd:
	tclsh tests/test_thd.tcl

signoff: $(NETLISTS) $(COSIM) $(SEQTL) layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# outside CI: the binding rows, the main function and THD at the crossings of the specification's
# ranges (signoff/outside/crossings.toml); recorded in doc/crossings.md. A miss does not stop make.
crossings: $(NETLISTS) $(COSIM) $(SEQTL)
	@mkdir -p build
	signoff run signoff/outside/crossings.toml >build/crossings.log 2>&1 || true
	@grep -E '^(PASS|FAIL|OPEN|ERROR)|fail |SIGNOFF' build/crossings.log
	@echo "figures: build/signoff/crossings/spec/values.csv"

# the one list of what is not met or not built (signoff prints the items it judges; this prints all)
pending:
	@echo "== signoff/pending: not met or not built"; grep -v '^\s*\(#\|$$\)' signoff/pending

test: test-thd test-settle test-rules layout check-rules signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
