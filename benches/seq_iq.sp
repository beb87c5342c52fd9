* seq_iq: supply current of the routed sequencer alone, at transistor level, in each steady state:
* low power and fast (EN high, HOLD low, READY high, BIASOK high, RST_N high, CLK 1 MHz), and shutdown
* (EN low: every flop held in reset, HOLD high, BFAST, CFAST and READY low).
* The sequencer is the flow's routed netlist over the kit's standard-cell SPICE (build/seqtl, made by
* `make seqtl`: flow/seq_spice.sh). Clocking it through its wake and settling counts (up to 280
* clocks) at transistor level is far too slow, so each instance starts in its steady state from the
* operating point: build/seqtl/meiba_seq_ic.spice (low power, fast) and meiba_seq_off_ic.spice
* (shutdown) set every flop's storage node to its register's value in that state, as an Icarus run of
* rtl/meiba_seq.sv found it (tb/meiba_seq_state_tb.sv), with CLK low at t = 0. The transient then runs
* all three for six periods; each must hold its state (every flop at its level, HOLD, READY, BFAST and
* CFAST at the state's levels), else the bench fails and prints no figure.
* Three instances (xlp: MODE low; xfast: MODE high; xoff: EN low), each on its own supply and pin
* sources; CLK, MODE, RST_N, BIASOK and EN from 1 kohm with 1 ns edges; BFAST and CFAST loaded with
* 10 fF (meiba_ctl's inverters and wiring), HOLD with 20 fF (the core's hold switches and the wire to
* them), READY with 20 fF.
* Shutdown: the buffer's CLK pin keeps running, but meiba_ctl gates it by EN before the sequencer
* (CLKI = CLK AND EN), so the sequencer's CLK input is held low here; BIASOK is low (meiba_ctl's ENB
* cuts meiba_biasok's branch) and MODE low (MODE's keeper holds a floating pin low).
* Figures, means over periods 3 to 6 (4 us, whole periods), VDD and the five pin sources together:
*   lp_ua, fast_ua, off_ua              the sequencer's current in each state
*   lp_vdd_ua, fast_vdd_ua, off_vdd_ua  VDD's part
.include $ROOT/build/seqtl/meiba_seq.spice
.include $ROOT/build/seqtl/meiba_seq_ic.spice
.include $ROOT/build/seqtl/meiba_seq_off_ic.spice
.subckt seq_only VDD CLK MODE RST_N BIASOK EN BFAST CFAST HOLD READY
xseq BFAST BIASOK CFAST CLK EN HOLD MODE READY RST_N VDD 0 meiba_seq
cb BFAST 0 10f
cc CFAST 0 10f
ch HOLD 0 20f
cr READY 0 20f
.ends seq_only
* low power
vddl vddl 0 {vdd}
vclkl clkls 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclkl clkls clkl 1k
vmodel modells 0 0
rmodel modells model 1k
vrstl rstls 0 {vdd}
rrstl rstls rstl 1k
vbokl bokls 0 {vdd}
rbokl bokls bokl 1k
venl enls 0 {vdd}
renl enls enl 1k
xlp vddl clkl model rstl bokl enl bfl cfl hdl rdyl seq_only
* fast
vddf vddf 0 {vdd}
vclkf clkfs 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclkf clkfs clkf 1k
vmodef modefs 0 {vdd}
rmodef modefs modef 1k
vrstf rstfs 0 {vdd}
rrstf rstfs rstf 1k
vbokf bokfs 0 {vdd}
rbokf bokfs bokf 1k
venf enfs 0 {vdd}
renf enfs enf 1k
xfast vddf clkf modef rstf bokf enf bff cff hdf rdyf seq_only
* shutdown: EN low; CLK held low (gated by EN in meiba_ctl before the sequencer), BIASOK low, MODE low
vddo vddo 0 {vdd}
vclko clkos 0 0
rclko clkos clko 1k
vmodeo modeos 0 0
rmodeo modeos modeo 1k
vrsto rstos 0 {vdd}
rrsto rstos rsto 1k
vboko bokos 0 0
rboko bokos boko 1k
veno enos 0 0
reno enos eno 1k
xoff vddo clko modeo rsto boko eno bfo cfo hdo rdyo seq_only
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
save i(vddl) i(vclkl) i(vmodel) i(vrstl) i(vbokl) i(venl) v(bfl) v(cfl) v(hdl) v(rdyl)
save i(vddf) i(vclkf) i(vmodef) i(vrstf) i(vbokf) i(venf) v(bff) v(cff) v(hdf) v(rdyf)
save i(vddo) i(vclko) i(vmodeo) i(vrsto) i(vboko) i(veno) v(bfo) v(cfo) v(hdo) v(rdyo)
.include $ROOT/build/seqtl/meiba_seq_save.inc
.include $ROOT/build/seqtl/meiba_seq_off_save.inc
let npts = 0
tran 1n 6u 0 50n
* a transient that did not run leaves no time vector (npts stays 0); one that stopped early ends
* before its end time, and a meas over a window past its end does not fail
let npts = length(time)
if npts < 10
  echo "seq_iq: error: the transient did not run"
  quit 1
end
let tlast = time[npts - 1]
if tlast < 6e-6 * 0.9999
  echo "seq_iq: error: the transient stopped at $&tlast s"
  quit 1
end
.include $ROOT/build/seqtl/meiba_seq_check.inc
.include $ROOT/build/seqtl/meiba_seq_off_check.inc
* READY high, HOLD low and BFAST, CFAST at the mode's levels throughout; in shutdown HOLD high,
* READY, BFAST and CFAST low
let lo = seq_vdd / 4
let hi = seq_vdd * 3 / 4
let bad = 0
if vecmin(v(rdyl)) < hi
  let bad = bad + 1
end
if vecmin(v(rdyf)) < hi
  let bad = bad + 1
end
if vecmax(v(bfl)) > lo
  let bad = bad + 1
end
if vecmax(v(cfl)) > lo
  let bad = bad + 1
end
if vecmin(v(bff)) < hi
  let bad = bad + 1
end
if vecmin(v(cff)) < hi
  let bad = bad + 1
end
if vecmax(v(hdl)) > lo
  let bad = bad + 1
end
if vecmax(v(hdf)) > lo
  let bad = bad + 1
end
if vecmin(v(hdo)) < hi
  let bad = bad + 1
end
if vecmax(v(rdyo)) > lo
  let bad = bad + 1
end
if vecmax(v(bfo)) > lo
  let bad = bad + 1
end
if vecmax(v(cfo)) > lo
  let bad = bad + 1
end
if bad > 0
  echo "seq_iq: error: HOLD, READY, BFAST or CFAST left the state's level ($&bad of 12)"
  quit 1
end
if seq_moved > 0
  echo "seq_iq: error: $&seq_moved flops left their steady state (low power, fast)"
  quit 1
end
if seq_off_moved > 0
  echo "seq_iq: error: $&seq_off_moved flops left their steady state (shutdown)"
  quit 1
end
let il = -(i(vddl) + i(vclkl) + i(vmodel) + i(vrstl) + i(vbokl) + i(venl)) * 1e6
let ivl = -i(vddl) * 1e6
let ifa = -(i(vddf) + i(vclkf) + i(vmodef) + i(vrstf) + i(vbokf) + i(venf)) * 1e6
let ivf = -i(vddf) * 1e6
let io = -(i(vddo) + i(vclko) + i(vmodeo) + i(vrsto) + i(vboko) + i(veno)) * 1e6
let ivo = -i(vddo) * 1e6
* a failed meas keeps an old value: start each from one that can't be a figure
let lp = -1e30
let lpv = -1e30
let fa = -1e30
let fav = -1e30
let offm = -1e30
let offv = -1e30
meas tran lp avg il from=2u to=6u
meas tran lpv avg ivl from=2u to=6u
meas tran fa avg ifa from=2u to=6u
meas tran fav avg ivf from=2u to=6u
meas tran offm avg io from=2u to=6u
meas tran offv avg ivo from=2u to=6u
if lp < -1e29 | lpv < -1e29 | fa < -1e29 | fav < -1e29 | offm < -1e29 | offv < -1e29
  echo "seq_iq: error: a mean was not measured"
  quit 1
end
echo "lp_ua = $&lp"
echo "lp_vdd_ua = $&lpv"
echo "fast_ua = $&fa"
echo "fast_vdd_ua = $&fav"
echo "off_ua = $&offm"
echo "off_vdd_ua = $&offv"
.endc
.end
