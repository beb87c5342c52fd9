# The sequencer's layout flow (hand-written make fragment, included by the top Makefile):
# `make flow` runs ORFS on rtl/meiba_seq.sv in build/flow, then times the routed design at the slow
# and fast corners with a 5% derate and counts its DRC (flow/run_flow.sh); it prints
# setup_slack_ns, hold_slack_ns and violations, the figures of signoff's command bench `flow`.
.PHONY: flow
flow:
	sh flow/run_flow.sh
