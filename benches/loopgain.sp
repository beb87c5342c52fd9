* loopgain: MEIBA core alone, loop broken at OUT (Tian's double injection), AC
* The core is a unity-gain follower: INN (sense pin) is the load side of the break. BFAST and CFAST
* come from their own sources through 1 kohm; bfast/cfast = -1 (the default) follows `mode`, 0 or 1
* sets a mixed state. The operating point is solved at IN = 0.15, 0.25 and 0.35 V so that every load
* is seen at rest and carrying its static current; pm_deg and ugf_mhz are the least of the three.
* Tian: Tv = -v(oa)/v(fb) with the voltage injection, Ti = -(1 + i(vi))/i(vi) with the current
* injection, T = (Tv Ti - 1)/(Tv + Ti + 2); T is positive at DC, PM = 180 + phase(T) at |T| = 1.
.param mode=1 cload=300p rload=1Meg bfast=-1 cfast=-1 vin=0.25
.include $ROOT/spice/meiba_core.spice
vdd vdd 0 {vdd}
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vbf bfs 0 {vdd*ternary_fcn(bfast < 0, mode, bfast)}
rbf bfs bf 1k
vcf cfs 0 {vdd*ternary_fcn(cfast < 0, mode, cfast)}
rcf cfs cf 1k
vin ins 0 {vin}
rin ins inp 50
* ENB and HOLD: the bias on (the supply) and the output released (VSS), as meiba_ctl and the sequencer
* leave them once awake
x1 vdd 0 inp fb oa iref bf cf vdd 0 meiba_core
vi fb oa dc 0 ac 0
ii 0 oa dc 0 ac 0
rl fb vl {rload}
vl vl 0 0.25
cl fb 0 {cload}
.option reltol=1e-4 method=gear
.control
let pmmin = 1000
let ugfmin = 1e12
let npt = 0
let gdc = 0
let t20 = 0
let gm25 = -1
* the first point is IN = 0.25 V: it gives gain_db, t20k_db and gm_db
foreach vi_dc 0.25 0.15 0.35
  alter vin dc = $vi_dc
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 40 10 1G
  let va1 = v(oa)
  let vb1 = v(fb)
  set p1 = $curplot
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 40 10 1G
  let tv = -{$p1}.va1/{$p1}.vb1
  let ti = -(1 + i(vi))/i(vi)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/PI*cph(t)
* the curve at IN = 0.25 V, for the datasheet's plot (doc/plots)
  if $vi_dc = 0.25
    wrdata loopgain_curve.dat tdb tph
  end
  let ugf1 = -1
  let ugf2 = -1
  meas ac ugf1 when tdb=0 cross=1
  meas ac ugf2 when tdb=0 cross=last
  if ugf1 < 0
    echo "loopgain: error: no unity-gain crossing at IN = $vi_dc"
    quit 1
  end
  meas ac ph1 find tph at=ugf1
  meas ac ph2 find tph at=ugf2
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let pmh = pm1
  if pm2 < pm1
    let pmh = pm2
  end
  if pmh < const.pmmin
    let const.pmmin = pmh
  end
  if ugf1 < const.ugfmin
    let const.ugfmin = ugf1
  end
  meas ac g10 find tdb at=10
  meas ac g20k find tdb at=20e3
  let gmd = -1
  let fpc = -1
  meas ac fpc when tph=-180 cross=1
  if fpc > 0
    meas ac gmd find tdb at=fpc
    let gmd = -gmd
  end
  echo "at IN = $vi_dc: ugf $&ugf1 Hz (last crossing $&ugf2), pm $&pmh deg, dc $&g10 dB, 20 kHz $&g20k dB"
  if npt = 0
    let const.gdc = g10
    let const.t20 = g20k
    let const.gm25 = gmd
  end
  let const.npt = const.npt + 1
end
if npt <> 3
  echo "loopgain: error: $&npt of 3 operating points done"
  quit 1
end
let ugf_mhz = ugfmin/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pmmin"
echo "gain_db = $&gdc"
echo "t20k_db = $&t20"
if gm25 > 0
  echo "gm_db = $&gm25"
else
  echo "loopgain: note: the phase of T does not reach -180 deg below 1 GHz at IN = 0.25 V; gm_db not printed"
end
.endc
.end
