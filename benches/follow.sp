* follow: the whole buffer (meiba_buf with its sequencer) doing its job, ending in mode `mode` (m);
* o is the other mode. VDD ramps up in 5 us with MODE at o; CLK (1 MHz) runs from power-up and RST_N
* is released at 6 us. MODE (1 kohm source, 1 ns edges) then changes o -> m at ta with IN at 0.35 V,
* m -> o at tb, IN moves to 0.15 V, o -> m at tc (second review, case 2). IREF is removed for 10 us at
* td while READY is high (review T4). At ts, once READY is back, EN (1 kohm, 1 ns edges) falls for 20 us
* (shutdown) and rises again (the wake, stage 4b), with IN at 0.15 V; the plateaus after it show the
* buffer working again. From te, IN (50 ohm, 100 ns edges) holds plateaus of tp each at
* 0.25, 0.35, 0.15 and 0.25 V. Fast: tp = 20 us, 1 kohm + 300 pF to 0.25 V; low power: tp = 200 us,
* 7 kohm + 300 pF. Windows: wf (40 us) after a change into fast, wl (300 us, READY comes 247.5 us after
* MODE's edge in stage 4) after a change into low power.
* Figures:
*   err_mv        the largest |OUT - IN| at the four plateau ends
*   ready_err_mv  the larger |OUT - IN| at READY's rise after the changes into m at ta and at tc
*   ready_us      the longer time from the MODE edge to READY's rise, over those two changes
*   glitch_mv     the peak |OUT - IN| from those MODE edges to READY's rise (R7)
*   chg_settle_us the longer time from those MODE edges until OUT stays within 1 mV of its value at
*                 the window's end (what the sequencer's settling count is set from)
*   ready_margin  ready_us / chg_settle_us (the sequencer aims at 2 or more)
*   iref_drop     1 if READY fell while IREF was missing, else 0
*   iref_back_us  time from IREF's return to READY's rise
*   wake_us       time from EN's rise at ts + 20 us to READY's rise
*   settle_us     1% settling (within 1 mV, 1% of the 0.1 V step, of OUT's final value) after the last
*                 plateau edge, 0.15 -> 0.25 V
* `mode` comes from the row (no default here: the deck's timing follows it).
.param wf = 40u
.param wl = 300u
.param ta = {ternary_fcn(mode > 0.5, 300u, 60u)}
.param wm = {ternary_fcn(mode > 0.5, wf, wl)}
.param wo = {ternary_fcn(mode > 0.5, wl, wf)}
.param tb = {ta + wm}
.param tc = {tb + wo}
.param td = {tc + wm}
.param ts = {td + 10u + wm}
.param wk = {ternary_fcn(mode > 0.5, 60u, 320u)}
.param te = {ts + 20u + wk}
.param tp = {ternary_fcn(mode > 0.5, 20u, 200u)}
.param rload = {ternary_fcn(mode > 0.5, 1k, 7k)}
.param tr = 100n
.param vo = {(1-mode)*vdd}
.param vm = {mode*vdd}
.csparam ta = {ta}
.csparam tb = {tb}
.csparam tc = {tc}
.csparam td = {td}
.csparam ts = {ts}
.csparam te = {te}
.csparam tp = {tp}
.csparam vddh = {vdd/2}
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/spice/meiba_seq_models.spice
vdd vdd 0 pwl(0 0 5u {vdd})
iref 0 iref pwl(0 5u {td} 5u {td+10n} 0 {td+10u} 0 {td+10u+10n} 5u)
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vmode modes 0 pwl(0 {vo} {ta} {vo} {ta+1n} {vm} {tb} {vm} {tb+1n} {vo} {tc} {vo} {tc+1n} {vm})
rmode modes mode 1k
* the sequencer's clock, 1 MHz from power-up, and its reset, released at 6 us: each from 1 kohm with
* 1 ns edges; READY loaded with 20 fF (the next stage's input)
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 6u 0 6.001u {vdd})
rrst rsts rst_n 1k
cready ready 0 20f
vin ins 0 pwl(0 0.35 {tb+wo/2} 0.35 {tb+wo/2+tr} 0.15 {te} 0.15 {te+tr} 0.25 {te+tp} 0.25 {te+tp+tr} 0.35 {te+2*tp} 0.35 {te+2*tp+tr} 0.15 {te+3*tp} 0.15 {te+3*tp+tr} 0.25)
rin ins in 50
* EN driven high from power-up through 1 kohm from a driver on VDD; low from ts for 20 us
ven ens 0 pwl(0 0 5u {vdd} {ts} {vdd} {ts+1n} 0 {ts+20u} 0 {ts+20u+1n} {vdd})
ren ens en 1k
x1 vdd 0 in out iref mode clk rst_n ready en meiba_buf
rl out vl {rload}
vl vl 0 0.25
cl out 0 300p
.option reltol=1e-4 method=gear
.control
save v(out) v(in) v(mode) v(ready) v(x1.bfast) v(x1.cfast)
let tend = te + 4*tp
let tmax = tp/200
tran 10n $&tend 0 $&tmax
* the waveforms for the datasheet's plot of a mode change (doc/plots)
wrdata follow_wave.dat v(out) v(in) v(ready) v(mode)
let err = abs(v(out) - v(in))*1000
* ---- the plateaus
let t1 = te + tp - 10n
let t2 = te + 2*tp - 10n
let t3 = te + 3*tp - 10n
let t4 = te + 4*tp - 10n
meas tran e1 find err at=$&t1
meas tran e2 find err at=$&t2
meas tran e3 find err at=$&t3
meas tran e4 find err at=$&t4
let emax = e1
if e2 > emax
  let emax = e2
end
if e3 > emax
  let emax = e3
end
if e4 > emax
  let emax = e4
end
echo "err_mv = $&emax"
* ---- the two changes into m: READY's rise within the window, the error there, the dip, the settling
let rerr = 0
let rdy = 0
let gmax = 0
let smax = 0
foreach k 1 2
  if $k = 1
    let tk = ta
    let tw = tb
  else
    let tk = tc
    let tw = td
  end
  let trise = -1
  meas tran trise when v(ready)=$&vddh rise=1 td=$&tk
  if trise < tk or trise > tw
    echo "follow: error: READY did not rise within the window after the change into mode $&mode (change $k)"
    quit 1
  end
  meas tran rk find err at=$&trise
  if rk > rerr
    let rerr = rk
  end
  if trise - tk > rdy
    let rdy = trise - tk
  end
  meas tran gk max err from=$&tk to=$&trise
  if gk > gmax
    let gmax = gk
  end
  let twe = tw - 10n
  meas tran vend find v(out) at=$&twe
  let devk = abs(v(out) - vend)*1000
  let tlk = -1
  meas tran tlk when devk=1 cross=last from=$&tk to=$&twe
  if tlk < tk
    echo "follow: error: OUT never moved 1 mV from its settled value after change $k"
    quit 1
  end
  if tlk - tk > smax
    let smax = tlk - tk
  end
end
echo "ready_err_mv = $&rerr"
let ready_us = rdy*1e6
echo "ready_us = $&ready_us"
echo "glitch_mv = $&gmax"
let chg_settle_us = smax*1e6
echo "chg_settle_us = $&chg_settle_us"
let ready_margin = rdy/smax
echo "ready_margin = $&ready_margin"
* ---- IREF removed while READY is high: READY must fall, and rise again after IREF returns
let tdr = td + 10u
meas tran rmin min v(ready) from=$&td to=$&tdr
let iref_drop = 0
if rmin < vddh
  let iref_drop = 1
end
echo "iref_drop = $&iref_drop"
let tback = -1
meas tran tback when v(ready)=$&vddh rise=1 td=$&tdr
if tback < tdr or tback > ts
  echo "follow: error: READY did not rise again after IREF returned"
  quit 1
end
let iref_back_us = (tback - tdr)*1e6
echo "iref_back_us = $&iref_back_us"
* ---- shutdown and wake: READY falls at once at EN's fall and rises again within the window
let tsd = ts + 100n
meas tran rsd find v(ready) at=$&tsd
if rsd > vddh
  echo "follow: error: READY did not fall at EN's fall"
  quit 1
end
let tsw = ts + 20u
let twk = -1
meas tran twk when v(ready)=$&vddh rise=1 td=$&tsw
if twk < tsw or twk > te
  echo "follow: error: READY did not rise after the wake"
  quit 1
end
let wake_us = (twk - tsw)*1e6
echo "wake_us = $&wake_us"
* ---- settling after the last plateau edge
let tedge = te + 3*tp
meas tran vfin find v(out) at=$&t4
let dev = abs(v(out) - vfin)*1000
let tlast = -1
meas tran tlast when dev=1 cross=last from=$&tedge to=$&t4
if tlast < tedge
  echo "follow: error: OUT never moved 1 mV from its final value after the last edge"
  quit 1
end
let settle_us = (tlast - tedge)*1e6
echo "settle_us = $&settle_us"
.endc
.end
