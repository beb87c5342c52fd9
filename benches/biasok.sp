* biasok: the bias-present flag (meiba_biasok) on the core's IREF gate line. BFAST comes from its own
* source through 1 kohm (`mode`); the core rests as a follower at IN = 0.25 V into 1 Mohm. IREF ramps
* 0 -> 6 uA over 200 us (from 10 us), holds 10 us, and ramps back to 0 over 200 us. BIASOK drives 20 fF
* (the sequencer's input). Figures: the IREF at which BIASOK crosses VDD/2, rising (trip_up_ua) and
* falling (trip_dn_ua); trip_hi_ua and trip_lo_ua are the larger and the smaller of the two.
* The nominal IREF is 5 uA: BIASOK must be high there with margin, and low when IREF is missing or
* starved.
.param mode=1
.csparam vddh = {vdd/2}
.include $ROOT/spice/meiba_core.spice
vdd vdd 0 {vdd}
iref 0 iref pwl(0 0 10u 0 210u 6u 220u 6u 420u 0)
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vbf bfs 0 {mode*vdd}
rbf bfs bf 1k
vin ins 0 0.25
rin ins in 50
* ENB and HOLD: the bias on (the supply) and the output released (VSS), as meiba_ctl and the sequencer
* leave them once awake
x1 vdd 0 in out out iref bf bf vdd 0 meiba_core
rl out vl 1Meg
vl vl 0 0.25
xb vdd 0 iref bf bok meiba_biasok
cb bok 0 20f
.option reltol=1e-4 method=gear
.control
save v(bok)
tran 0.1u 420u 0 0.2u
let tup = -1
let tdn = -1
meas tran tup when v(bok)=$&vddh rise=1
meas tran tdn when v(bok)=$&vddh fall=1
if tup < 10u or tup > 210u or tdn < 220u or tdn > 420u
  echo "biasok: error: BIASOK did not cross VDD/2 once on each ramp"
  quit 1
end
let trip_up_ua = (tup - 10u)/200u*6
let trip_dn_ua = (420u - tdn)/200u*6
echo "trip_up_ua = $&trip_up_ua"
echo "trip_dn_ua = $&trip_dn_ua"
let hi = trip_up_ua
let lo = trip_dn_ua
if trip_dn_ua > hi
  let hi = trip_dn_ua
  let lo = trip_up_ua
end
echo "trip_hi_ua = $&hi"
echo "trip_lo_ua = $&lo"
.endc
.end
