#!/bin/sh
# flow/seq_spice.sh: the routed sequencer for ngspice and its steady states (hand-written; `make seqtl`
# runs it after the flow). Run from the project's root:
#     sh flow/seq_spice.sh
# Writes into build/seqtl (build products, not committed):
#   meiba_seq.cdl        write_cdl of the flow's 6_final.odb over the kit's CDL (flow/seq_cdl.tcl, openroad)
#   meiba_seq.spice      .subckt meiba_seq BFAST BIASOK CFAST CLK EN HOLD MODE READY RST_N VDD VSS,
#                        the kit's cells from its sg13g2_stdcell.spice (flow/seq_spice.tcl)
#   meiba_seq.flops      the sequential instances, each with its register and storage node
#   state.log            tb/meiba_seq_state_tb.sv's run of rtl/meiba_seq.sv (Icarus): every register in
#                        the low-power and the fast steady state and in shutdown (EN low)
#   meiba_seq_ic.spice, meiba_seq_save.inc, meiba_seq_check.inc
#                        the two running states as .ic on the routed flops of the instances xlp.xseq
#                        (low power) and xfast.xseq (fast), and the control lines that save and check
#                        them, counting into the vector seq_moved (flow/seq_states.tcl)
#   meiba_seq_off_ic.spice, meiba_seq_off_save.inc, meiba_seq_off_check.inc
#                        the shutdown state likewise on the instance xoff.xseq, counting into
#                        seq_off_moved
# benches/iq.sp and benches/seq_iq.sp name their instances so, and include the set of each state
# they instantiate.
# Exits non-zero if a tool, a file or the flow's result is missing, or any step finds anything
# unexpected.
set -eu

fail() { echo "seqtl: $*" >&2; exit 1; }

[ -f rtl/meiba_seq.sv ] || fail "run from the project's root (rtl/meiba_seq.sv not found)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for t in openroad tclsh iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || fail "tool missing: $t"
done
LIBREF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_CDL=$LIBREF/cdl/sg13g2_stdcell.cdl
KIT_SPICE=$LIBREF/spice/sg13g2_stdcell.spice
KIT_LIB=$LIBREF/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_V=$LIBREF/verilog
ODB=build/flow/results/ihp-sg13g2/meiba_seq/base/6_final.odb
for f in "$KIT_CDL" "$KIT_SPICE" "$KIT_LIB" "$KIT_V/sg13g2_stdcell.v" "$KIT_V/sg13g2_udp.v" \
         flow/seq_cdl.tcl flow/seq_spice.tcl flow/seq_states.tcl tb/meiba_seq_state_tb.sv; do
  [ -f "$f" ] || fail "missing: $f"
done
[ -f "$ODB" ] || fail "missing: $ODB (the flow's result: make flow)"

OUT=build/seqtl
rm -rf "$OUT"
mkdir -p "$OUT"

echo "seqtl: write_cdl of $ODB; log $OUT/cdl.log"
ODB="$ODB" CDL_MASTERS="$KIT_CDL" CDL_OUT="$OUT/meiba_seq.cdl" \
  openroad -no_init -exit flow/seq_cdl.tcl >"$OUT/cdl.log" 2>&1 \
  || { tail -n 20 "$OUT/cdl.log" >&2; fail "write_cdl failed"; }
grep -q '^seq_cdl: ' "$OUT/cdl.log" || { tail -n 20 "$OUT/cdl.log" >&2; fail "flow/seq_cdl.tcl did not finish"; }

tclsh flow/seq_spice.tcl "$OUT/meiba_seq.cdl" "$KIT_CDL" "$KIT_SPICE" "$KIT_LIB" \
  "$OUT/meiba_seq.spice" "$OUT/meiba_seq.flops"

echo "seqtl: the steady states from the RTL (tb/meiba_seq_state_tb.sv); log $OUT/state.log"
iverilog -g2012 -Wall -o "$OUT/state.vvp" -s meiba_seq_state_tb tb/meiba_seq_state_tb.sv \
  rtl/meiba_seq.sv -l "$KIT_V/sg13g2_stdcell.v" -l "$KIT_V/sg13g2_udp.v" >"$OUT/state.compile.log" 2>&1 \
  || { cat "$OUT/state.compile.log" >&2; fail "tb/meiba_seq_state_tb.sv: compile failed"; }
rc=0
vvp -n "$OUT/state.vvp" >"$OUT/state.log" 2>&1 || rc=$?
grep -q '^meiba_seq_state_tb: end$' "$OUT/state.log" && [ "$rc" -eq 0 ] \
  || { tail -n 20 "$OUT/state.log" >&2; fail "tb/meiba_seq_state_tb.sv did not reach its end (vvp exit $rc)"; }

# the shutdown set first: meiba_seq_check.inc, make's target, is written last
tclsh flow/seq_states.tcl "$OUT/meiba_seq.flops" "$OUT/state.log" "$OUT/meiba_seq_off" seq_off_moved off=xoff.xseq
tclsh flow/seq_states.tcl "$OUT/meiba_seq.flops" "$OUT/state.log" "$OUT/meiba_seq" seq_moved lp=xlp.xseq fast=xfast.xseq
