* iq: supply current at rest in both modes, the whole buffer meiba_buf with its sequencer at transistor
* level, each mode in its steady state (READY high), one transient for both.
* What it measures: two instances of meiba_buf in one deck, xlp (MODE held low) and xfast (MODE held
* high), each on its own VDD source and its own pin sources. The sequencer is the flow's routed netlist
* over the kit's standard-cell SPICE (build/seqtl/meiba_seq.spice, `make seqtl`), clocked at 1 MHz;
* d_cosim, which the other benches use, draws no supply current.
* What it counts: all that VDD and the pins' sources deliver, averaged over periods 3 and 4 of CLK (2 to
* 4 us, whole periods): VDD, MODE and EN (meiba_ctl's keepers draw only leakage from a pin held
* high), CLK, RST_N and IN. IREF comes from its own source and is excluded (the bench reference); so is the load's return.
* Why the states come from .ic: reaching READY through the sequencer's settling count (240 clocks into
* low power) at transistor level takes far too long. build/seqtl/meiba_seq_ic.spice sets every flop's
* storage node of xlp.xseq and xfast.xseq to its register's value in that mode's steady state, as an
* Icarus run of rtl/meiba_seq.sv found it (tb/meiba_seq_state_tb.sv), with CLK low at t = 0; the
* operating point starts each buffer settled in its mode, and the transient clocks it for four periods.
* The run fails, printing no figure, unless throughout: every flop keeps its level, READY is high,
* BFAST and CFAST (meiba_ctl's outputs) are at the mode's level; and, over the averaged periods, OUT
* follows IN (within 10 mV: the untrimmed offset under mismatch, which the locked follow row bounds
* so, reaches 3.7 mV in low power at tt; nominal runs sit within 0.3 mV), OUT's mean moves by under
* 0.05 mV and VDD's current by under 0.2 % from period 3 to period 4 (a failed operating point
* silently becomes a transient one: the transient shows it).
* Sources: CLK 1 MHz from 1 kohm with 1 ns edges, MODE, EN and RST_N (high) from 1 kohm, IREF 5 uA with
* 10 pF (the bench reference's pad and trace), IN = 0.25 V through 50 ohm, load 1 Mohm to 0.25 V and
* 30 pF, READY loaded with 20 fF (the next stage's input).
* Figures (uA): lp_ua, fast_ua, the totals (rows iq_lp, iq_fast, iq_fast_mismatch); each source's part
* as lp_vdd_ua, lp_mode_ua, lp_en_ua, lp_clk_ua, lp_rst_ua, lp_in_ua and fast_*; the checks' figures
* lp_out_err_mv, lp_out_move_mv, lp_drift_pct and fast_*.
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/build/seqtl/meiba_seq.spice
.include $ROOT/build/seqtl/meiba_seq_ic.spice
* ---- low power
vddl vddl 0 {vdd}
irefl 0 irefl 5u
crefl irefl 0 10p
vmodel models_l 0 0
rmodel models_l model 1k
vclkl clks_l 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclkl clks_l clkl 1k
vrstl rsts_l 0 {vdd}
rrstl rsts_l rstl 1k
vinl ins_l 0 0.25
rinl ins_l inl 50
creadyl readyl 0 20f
venl ens_l 0 {vdd}
renl ens_l enl 1k
xlp vddl 0 inl outl irefl model clkl rstl readyl enl meiba_buf
rll outl vll 1Meg
vll vll 0 0.25
cll outl 0 30p
* ---- fast
vddf vddf 0 {vdd}
ireff 0 ireff 5u
creff ireff 0 10p
vmodef models_f 0 {vdd}
rmodef models_f modef 1k
vclkf clks_f 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclkf clks_f clkf 1k
vrstf rsts_f 0 {vdd}
rrstf rsts_f rstf 1k
vinf ins_f 0 0.25
rinf ins_f inf 50
creadyf readyf 0 20f
venf ens_f 0 {vdd}
renf ens_f enf 1k
xfast vddf 0 inf outf ireff modef clkf rstf readyf enf meiba_buf
rlf outf vlf 1Meg
vlf vlf 0 0.25
clf outf 0 30p
* rshunt: 1 Tohm from every node to ground, of the order of the gmin that ngspice puts across every
* junction already (1 pS). The standard cells' stacked inner nodes between two off transistors are all
* but floating at slow (ss, -20 C): without it, the operating point fails at that corner (gmin and
* source stepping both). It adds about 1 pA a node held at VDD: nA in all, under 0.1 % of iq_lp.
* KLU and a 50 ns step limit: some 3,000 standard-cell transistors make this deck slow, and the time
* goes into their models; against the sparse solver and 20 ns (run at tt) the figures agree within
* 0.001 % for a quarter less CPU time. reltol stays 1e-4: at 1e-3 the step control stalled at a clock
* edge in one mismatch sample at slow (doc/failures.md F15).
.option reltol=1e-4 method=gear rshunt=1e12 klu
.control
save i(vddl) i(vmodel) i(venl) i(vclkl) i(vrstl) i(vinl) v(outl) v(inl) v(readyl) v(xlp.bfast) v(xlp.cfast)
save i(vddf) i(vmodef) i(venf) i(vclkf) i(vrstf) i(vinf) v(outf) v(inf) v(readyf) v(xfast.bfast) v(xfast.cfast)
.include $ROOT/build/seqtl/meiba_seq_save.inc
let npts = 0
tran 1n 4u 0 50n
* a transient that did not run leaves no time vector (npts stays 0); one that stopped early ends
* before its end time, and a meas over a window past its end does not fail
let npts = length(time)
if npts < 10
  echo "iq: error: the transient did not run"
  quit 1
end
let tlast = time[npts - 1]
if tlast < 4e-6 * 0.9999
  echo "iq: error: the transient stopped at $&tlast s"
  quit 1
end
* ---- the states held: every flop, READY, BFAST and CFAST
.include $ROOT/build/seqtl/meiba_seq_check.inc
if seq_moved > 0
  echo "iq: error: $&seq_moved flops left their steady state"
  quit 1
end
let lo = seq_vdd / 4
let hi = seq_vdd * 3 / 4
let bad = 0
if vecmin(v(readyl)) < hi
  echo "iq: error: READY of the low-power buffer fell"
  let bad = bad + 1
end
if vecmin(v(readyf)) < hi
  echo "iq: error: READY of the fast buffer fell"
  let bad = bad + 1
end
if vecmax(v(xlp.bfast)) > lo | vecmax(v(xlp.cfast)) > lo
  echo "iq: error: BFAST or CFAST of the low-power buffer left 0"
  let bad = bad + 1
end
if vecmin(v(xfast.bfast)) < hi | vecmin(v(xfast.cfast)) < hi
  echo "iq: error: BFAST or CFAST of the fast buffer left VDD"
  let bad = bad + 1
end
if bad > 0
  quit 1
end
* ---- the currents: each source's delivered current, uA
let il_vdd = -i(vddl) * 1e6
let il_mode = -i(vmodel) * 1e6
let il_en = -i(venl) * 1e6
let il_clk = -i(vclkl) * 1e6
let il_rst = -i(vrstl) * 1e6
let il_in = -i(vinl) * 1e6
let il = il_vdd + il_mode + il_en + il_clk + il_rst + il_in
let if_vdd = -i(vddf) * 1e6
let if_mode = -i(vmodef) * 1e6
let if_en = -i(venf) * 1e6
let if_clk = -i(vclkf) * 1e6
let if_rst = -i(vrstf) * 1e6
let if_in = -i(vinf) * 1e6
let ifast = if_vdd + if_mode + if_en + if_clk + if_rst + if_in
let errl = abs(v(outl) - v(inl)) * 1000
let errf = abs(v(outf) - v(inf)) * 1000
* a failed meas keeps an old value: each starts from one that can't be a figure
let m_lp = -1e30
let m_lp_vdd = -1e30
let m_lp_mode = -1e30
let m_lp_en = -1e30
let m_lp_clk = -1e30
let m_lp_rst = -1e30
let m_lp_in = -1e30
let m_fast = -1e30
let m_fast_vdd = -1e30
let m_fast_mode = -1e30
let m_fast_en = -1e30
let m_fast_clk = -1e30
let m_fast_rst = -1e30
let m_fast_in = -1e30
let m_lp_p3 = -1e30
let m_lp_p4 = -1e30
let m_fast_p3 = -1e30
let m_fast_p4 = -1e30
let m_lp_err = -1e30
let m_fast_err = -1e30
let m_lp_o3 = -1e30
let m_lp_o4 = -1e30
let m_fast_o3 = -1e30
let m_fast_o4 = -1e30
meas tran m_lp avg il from=2u to=4u
meas tran m_lp_vdd avg il_vdd from=2u to=4u
meas tran m_lp_mode avg il_mode from=2u to=4u
meas tran m_lp_en avg il_en from=2u to=4u
meas tran m_lp_clk avg il_clk from=2u to=4u
meas tran m_lp_rst avg il_rst from=2u to=4u
meas tran m_lp_in avg il_in from=2u to=4u
meas tran m_fast avg ifast from=2u to=4u
meas tran m_fast_vdd avg if_vdd from=2u to=4u
meas tran m_fast_mode avg if_mode from=2u to=4u
meas tran m_fast_en avg if_en from=2u to=4u
meas tran m_fast_clk avg if_clk from=2u to=4u
meas tran m_fast_rst avg if_rst from=2u to=4u
meas tran m_fast_in avg if_in from=2u to=4u
meas tran m_lp_p3 avg il_vdd from=2u to=3u
meas tran m_lp_p4 avg il_vdd from=3u to=4u
meas tran m_fast_p3 avg if_vdd from=2u to=3u
meas tran m_fast_p4 avg if_vdd from=3u to=4u
meas tran m_lp_err max errl from=2u to=4u
meas tran m_fast_err max errf from=2u to=4u
meas tran m_lp_o3 avg v(outl) from=2u to=3u
meas tran m_lp_o4 avg v(outl) from=3u to=4u
meas tran m_fast_o3 avg v(outf) from=2u to=3u
meas tran m_fast_o4 avg v(outf) from=3u to=4u
let nbad = 0
foreach v m_lp m_lp_vdd m_lp_mode m_lp_en m_lp_clk m_lp_rst m_lp_in m_fast m_fast_vdd m_fast_mode m_fast_en m_fast_clk m_fast_rst m_fast_in m_lp_p3 m_lp_p4 m_fast_p3 m_fast_p4 m_lp_err m_fast_err m_lp_o3 m_lp_o4 m_fast_o3 m_fast_o4
  if $v < -1e29
    echo "iq: error: $v was not measured"
    let nbad = nbad + 1
  end
end
if nbad > 0
  quit 1
end
let m_lp_still = abs(m_lp_o4 - m_lp_o3) * 1000
let m_fast_still = abs(m_fast_o4 - m_fast_o3) * 1000
if m_lp_err > 10 | m_fast_err > 10
  echo "iq: error: OUT is not within 10 mV of IN (low power $&m_lp_err mV, fast $&m_fast_err mV)"
  quit 1
end
if m_lp_still > 0.05 | m_fast_still > 0.05
  echo "iq: error: OUT moves from period 3 to 4 (low power $&m_lp_still mV, fast $&m_fast_still mV)"
  quit 1
end
let lp_drift = abs(m_lp_p4 - m_lp_p3) / m_lp_p3 * 100
let fast_drift = abs(m_fast_p4 - m_fast_p3) / m_fast_p3 * 100
if lp_drift > 0.2 | fast_drift > 0.2
  echo "iq: error: the supply current drifts from period 3 to 4 (low power $&lp_drift %, fast $&fast_drift %)"
  quit 1
end
echo "lp_ua = $&m_lp"
echo "fast_ua = $&m_fast"
echo "lp_vdd_ua = $&m_lp_vdd"
echo "lp_mode_ua = $&m_lp_mode"
echo "lp_en_ua = $&m_lp_en"
echo "lp_clk_ua = $&m_lp_clk"
echo "lp_rst_ua = $&m_lp_rst"
echo "lp_in_ua = $&m_lp_in"
echo "fast_vdd_ua = $&m_fast_vdd"
echo "fast_mode_ua = $&m_fast_mode"
echo "fast_en_ua = $&m_fast_en"
echo "fast_clk_ua = $&m_fast_clk"
echo "fast_rst_ua = $&m_fast_rst"
echo "fast_in_ua = $&m_fast_in"
echo "lp_out_err_mv = $&m_lp_err"
echo "fast_out_err_mv = $&m_fast_err"
echo "lp_out_move_mv = $&m_lp_still"
echo "fast_out_move_mv = $&m_fast_still"
echo "lp_drift_pct = $&lp_drift"
echo "fast_drift_pct = $&fast_drift"
.endc
.end
