* wake: the whole buffer (meiba_buf with its sequencer) woken from shutdown into mode `mode`, one wake a
* run. VDD ramps up in 5 us with EN low (a pin held low from power-up: the buffer shut down); CLK
* (1 MHz) runs from power-up and RST_N is released at 6 us; MODE is held at `mode` throughout. EN rises
* at ten = 20 us (1 kohm, 1 ns edges); the sequencer brings the bias back with HOLD high, moves BFAST and
* CFAST to the mode asked, clears HOLD a count after the synchronised BIASOK, and raises READY a
* settling count later. IN (50 ohm) is held at `vin` throughout.
* Loads (to 0.25 V), chosen by `load`: 1: 100 ohm with 5 pF, 2: 1 kohm with 300 pF (fast mode);
* 3: 7 kohm with 300 pF, 4: 1 Mohm with 5 pF, 5: 1 Mohm with 300 pF (low power). A shut-down OUT
* sits where the load and the output devices' leakage leave it (below 0.25 V at 1 Mohm).
* Figures:
*   exc_mv       how far OUT leaves the span between its level at EN's rise and IN, from EN's rise to
*                READY's rise (0 if it stays inside)
*   out_en_v     OUT at EN's rise
*   hold_us      EN's rise to HOLD's fall (X's release)
*   ready_us     EN's rise to READY's rise
*   settle_us    HOLD's fall until OUT stays within 1 mV of its level 10 us after READY's rise
*   ready_margin (READY's rise - HOLD's fall) / settle_us: the settling count over the wake's settling
*   ready_err_mv |OUT - IN| at READY's rise
.param mode = 1
.param load = 2
.param vin = 0.35
.param ten = 20u
.param tend = {ten + ternary_fcn(mode > 0.5, 60u, 340u)}
.param rload = {ternary_fcn(load < 1.5, 100, ternary_fcn(load < 2.5, 1k, ternary_fcn(load < 3.5, 7k, 1Meg)))}
.param cload = {ternary_fcn(load < 1.5, 5p, ternary_fcn(load < 3.5, 300p, ternary_fcn(load < 4.5, 5p, 300p)))}
.csparam ten = {ten}
.csparam tend = {tend}
.csparam vin = {vin}
.csparam vddh = {vdd/2}
.csparam modev = {mode}
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/spice/meiba_seq_models.spice
vdd vdd 0 pwl(0 0 5u {vdd})
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vmode modes 0 pwl(0 0 5u {mode*vdd})
rmode modes mode 1k
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren ens en 1k
* the sequencer's clock, 1 MHz from power-up, and its reset, released at 6 us: each from 1 kohm with
* 1 ns edges; READY loaded with 20 fF (the next stage's input)
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 6u 0 6.001u {vdd})
rrst rsts rst_n 1k
cready ready 0 20f
vin ins 0 {vin}
rin ins in 50
x1 vdd 0 in out iref mode clk rst_n ready en meiba_buf
rl out vl {rload}
vl vl 0 0.25
cl out 0 {cload}
.option reltol=1e-4 method=gear
.control
save v(out) v(ready) v(x1.hold) v(en)
* the step limit: 50 ns into fast mode, 200 ns into low power (its loop is some 50 times slower; CLK's
* edges set their own breakpoints)
let tmax = 50n
if modev < 0.5
  let tmax = 200n
end
tran 10n $&tend 0 $&tmax
* the waveforms for the datasheet's plot of the wake (doc/plots)
wrdata wake_wave.dat v(out) v(en) v(x1.hold) v(ready)
let npts = length(time)
let tlast = time[npts - 1]
if tlast < tend * 0.9999
  echo "wake: error: the transient stopped at $&tlast s"
  quit 1
end
* ---- the events: HOLD's fall and READY's rise after EN's rise, each once
let thold = -1
let trdy = -1
meas tran thold when v(x1.hold)=$&vddh fall=1 td=$&ten
meas tran trdy when v(ready)=$&vddh rise=1 td=$&ten
if thold < ten
  echo "wake: error: HOLD did not fall after EN's rise"
  quit 1
end
if trdy < thold
  echo "wake: error: READY did not rise after HOLD's fall"
  quit 1
end
let thr = trdy + 10u
if thr > tend - 10n
  echo "wake: error: the run ends too soon after READY's rise"
  quit 1
end
* READY and HOLD before EN's rise: the buffer shut down from power-up
meas tran rmax max v(ready) from=6u to=$&ten
meas tran hmin min v(x1.hold) from=6u to=$&ten
if rmax > vddh | hmin < vddh
  echo "wake: error: READY high or HOLD low before EN's rise"
  quit 1
end
* ---- the excursion: OUT against the span [OUT at EN's rise, IN], from EN's rise to READY's rise
meas tran oen find v(out) at=$&ten
let lo = oen
let hi = vin
if oen > vin
  let lo = vin
  let hi = oen
end
meas tran omax max v(out) from=$&ten to=$&trdy
meas tran omin min v(out) from=$&ten to=$&trdy
let exc = 0
if (omax - hi)*1000 > exc
  let exc = (omax - hi)*1000
end
if (lo - omin)*1000 > exc
  let exc = (lo - omin)*1000
end
echo "exc_mv = $&exc"
echo "out_en_v = $&oen"
let hold_us = (thold - ten)*1e6
echo "hold_us = $&hold_us"
let ready_us = (trdy - ten)*1e6
echo "ready_us = $&ready_us"
* ---- the settling from X's release, and READY's margin over it
meas tran vfin find v(out) at=$&thr
let dev = abs(v(out) - vfin)*1000
let tls = -1
meas tran tls when dev=1 cross=last from=$&thold to=$&thr
if tls < thold
  let tls = thold
end
let settle_us = (tls - thold)*1e6
echo "settle_us = $&settle_us"
if tls > thold
  let ready_margin = (trdy - thold)/(tls - thold)
else
  let ready_margin = 1000
end
echo "ready_margin = $&ready_margin"
meas tran orr find v(out) at=$&trdy
let rerr = abs(orr - vin)*1000
echo "ready_err_mv = $&rerr"
.endc
.end
