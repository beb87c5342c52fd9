# The sequencer's logic benches (hand-written make fragment, included by the top Makefile):
# `make logic` compiles and runs tb/meiba_seq_tb.sv (around model/meiba.sv) and
# tb/meiba_seq_reset_tb.sv in Icarus, in build/logic (tb/run_logic.sh); it prints failures and
# unknown_outputs, the figures of signoff's command bench `logic`.
.PHONY: logic
logic:
	sh tb/run_logic.sh
