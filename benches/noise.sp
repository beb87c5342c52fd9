* noise: input-referred noise density, fast mode: the core (meiba_core) as a follower into 300 pF and
* 1 Mohm to 0.25 V, with BFAST and CFAST from their own sources through 1 kohm: .noise sees only the
* operating point, before any clock edge of the sequencer (review T1), so the controls are set here.
* IN = 0.25 V through 50 ohm (its 0.9 nV/rtHz is included).
* .noise from the output to the IN source; en_100k_nv at 100 kHz, with the default sparse solver
* (KLU breaks .noise).
.include $ROOT/spice/meiba_core.spice
vdd vdd 0 {vdd}
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vbf bfs 0 {vdd}
rbf bfs bf 1k
vcf cfs 0 {vdd}
rcf cfs cf 1k
vin ins 0 dc 0.25 ac 1
rin ins in 50
* ENB and HOLD: the bias on (the supply) and the output released (VSS), as meiba_ctl and the sequencer
* leave them once awake
x1 vdd 0 in out out iref bf cf vdd 0 meiba_core
rl out vl 1Meg
vl vl 0 0.25
cl out 0 300p
.option reltol=1e-4 method=gear
.control
* .meas does not read noise plots: one single-frequency .noise run for each figure; each run makes
* a spectrum plot (noise1, noise2, noise3)
let en_100k_nv = 0
let en_1k_nv = 0
let en_1meg_nv = 0
noise v(out) vin lin 1 100e3 100e3
noise v(out) vin lin 1 1e3 1e3
noise v(out) vin lin 1 1e6 1e6
let en_100k_nv = noise1.inoise_spectrum*1e9
let en_1k_nv = noise2.inoise_spectrum*1e9
let en_1meg_nv = noise3.inoise_spectrum*1e9
let f1 = noise1.frequency
let f3 = noise2.frequency
let f5 = noise3.frequency
if f1 <> 100e3 or f3 <> 1e3 or f5 <> 1e6
  echo "noise: error: the noise plots are not the frequencies asked for"
  quit 1
end
echo "en_100k_nv = $&en_100k_nv"
echo "en_1k_nv = $&en_1k_nv"
echo "en_1meg_nv = $&en_1meg_nv"
.endc
.end
