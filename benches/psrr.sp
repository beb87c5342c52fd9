* psrr: supply rejection, OUT against a small tone on VDD (AC), the core alone as a unity-gain follower
* (INN tied to OUT) at IN = 0.25 V (50 ohm source), into 10 kohm and 30 pF to 0.25 V. As in the
* loopgain bench, BFAST and CFAST come from their own sources through 1 kohm (AC sees the operating
* point before any clock edge of the sequencer); their high level follows VDD, tone included, as
* meiba_ctl's output inverters on VDD would give it (a VCVS of gain `mode` from VDD); low is VSS.
* IREF: 5 uA from its own source with its 10 pF.
* Figures: psrr_1k_db and psrr_100k_db = 20 log10 |v(out)/v(vdd)| at 1 kHz and 100 kHz (dB, negative
* is rejection). The curve (10 Hz to 100 MHz) goes to psrr_curve.dat: frequency, then the dB
* magnitude and the phase in degrees, each as a wrdata pair (frequency and value).
.param mode=1
.include $ROOT/spice/meiba_core.spice
vdd vdd 0 dc {vdd} ac 1
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
ebf bfs 0 vdd 0 {mode}
rbf bfs bf 1k
ecf cfs 0 vdd 0 {mode}
rcf cfs cf 1k
vin ins 0 0.25
rin ins inp 50
* ENB and HOLD: the bias on (the supply) and the output released (VSS), as meiba_ctl and the sequencer
* leave them once awake
x1 vdd 0 inp out out iref bf cf vdd 0 meiba_core
rl out vl 10k
vl vl 0 0.25
cl out 0 30p
.option reltol=1e-4 method=gear
.control
save v(out) v(vdd)
ac dec 40 10 100Meg
let psr = db(v(out)/v(vdd))
let psrph = 180/PI*cph(v(out)/v(vdd))
wrdata psrr_curve.dat psr psrph
let p1k = 1e30
let p100k = 1e30
meas ac p1k find psr at=1e3
meas ac p100k find psr at=1e5
if p1k > 1e29 or p100k > 1e29
  echo "psrr: error: no PSRR figure at 1 kHz or 100 kHz"
  quit 1
end
let pmax = 1e30
meas ac pmax max psr from=10 to=100e6
echo "psrr: the highest |v(out)/v(vdd)| from 10 Hz to 100 MHz: $&pmax dB"
echo "psrr_1k_db = $&p1k"
echo "psrr_100k_db = $&p100k"
.endc
.end
