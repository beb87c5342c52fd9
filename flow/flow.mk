# The sequencer's layout flow and its netlist for ngspice (hand-written make fragment, included by
# the top Makefile). `make flow` runs ORFS on rtl/meiba_seq.sv in build/flow, then times the routed
# design at the slow and fast corners with a 5% derate and counts its DRC (flow/run_flow.sh); it
# prints setup_slack_ns, hold_slack_ns and violations, the figures of signoff's command bench `flow`.
.PHONY: flow
flow:
	sh flow/run_flow.sh

# The routed sequencer for ngspice (`make seqtl`, flow/seq_spice.sh): build/seqtl/meiba_seq.spice from
# the flow's 6_final.odb (write_cdl over the kit's CDL), and the steady states (low power, fast and
# shutdown) from an Icarus run of the RTL as .ic lines with the control lines that check them, one set
# for the two running states and one for shutdown. The iq and seq_iq benches include them;
# the flow runs first if its result is missing or older than its sources. The check lines are written
# last: the target stands for all.
SEQ_ODB := build/flow/results/ihp-sg13g2/meiba_seq/base/6_final.odb
SEQTL   := build/seqtl/meiba_seq_check.inc
.PHONY: seqtl
seqtl: $(SEQTL)
$(SEQ_ODB): rtl/meiba_seq.sv flow/config.mk flow/meiba_seq.sdc flow/run_flow.sh
	sh flow/run_flow.sh
$(SEQTL): $(SEQ_ODB) flow/seq_spice.sh flow/seq_cdl.tcl flow/seq_spice.tcl flow/seq_states.tcl \
          tb/meiba_seq_state_tb.sv rtl/meiba_seq.sv
	sh flow/seq_spice.sh
