* pins: the mode pins of meiba_ctl, MODE and EN, with their keepers, one transient. Three copies of
* meiba_ctl, each alone with its own MODE and EN pins and its next stages' loads, share one VDD that
* ramps 0 -> vdd in 5 us; in each copy EN is in the same case as MODE (the two pins share no device
* inside meiba_ctl):
*   a  MODE driven high through 1 kohm from a source that follows VDD's ramp (a driver on the same
*      supply); mode_high_na is that source's mean current over 80-100 us, in nA. EN the same, from a
*      source of its own: en_high_na
*   b  MODE left floating: only the pad's 2 pF to VSS and a 1 Gohm leak to the 0.25 V load return,
*      present from t = 0: the operating point at VDD = 0 starts MODE where the leak meets the
*      keeper's leakage (0.23 V at tt, 0.25 V at slow, 6 mV at fast), the harder start than a
*      discharged pad at 0 V. mode_float_v is MODE's level at 100 us, mode_float_modei_v the highest
*      MODEI from the ramp's end (5 us) to 100 us, and mode_float_low 1 if MODEI stayed below VDD/2
*      there, else 0. The highest MODEI during the ramp itself is printed as a note: while VDD is
*      under about twice MODE's starting level the inverter reads 0.25 V as high (the sequencer is
*      held in reset then). EN the same, with its own pad and leak: en_float_v; en_float_enb_v, the
*      highest ENB from 5 us to 100 us; en_float_low 1 if it stayed below VDD/2 there (the buffer stays
*      shut down: its bias cut, its sequencer in reset with its clock stopped at the entry), else 0
*   c  MODE driven through 1 kohm, low, then high at 20 us, then low at 60 us, with 1 ns edges;
*      mode_follow_ok is 1 if MODEI was low before the first edge and crossed VDD/2 within tfol
*      (50 ns) of the source's crossing of VDD/2 at each edge, else 0; mode_follow_ns, the longer of
*      the two delays, is printed when MODEI followed both edges (within each edge's 40 us window).
*      EN through its own 1 kohm from the same source: en_follow_ok and en_follow_ns the same on ENB;
*      en_edge_ns the longer of ENB's 10-90 % rise and fall times
* Each pin has the pad's 2 pF. Loads: MODEI 20 fF (the sequencer's input), BFAST 250 fF and CFAST
* 60 fF (the core's switch gates, about 18 and 3.3 um2 of gate at ~13 fF/um2, and 10 fF of wire
* each as in meiba_buf); ENB 33 fF (the core's bias-cut and hold switch gates, about 20 fF, 10 fF of
* wire as in meiba_buf, and the sequencer's EN, 3 fF); BSEQ and CSEQ low from a source (the sequencer
* at reset: low power).
.param tfol = 50n
.csparam vddh = {vdd/2}
.csparam tfol = {tfol}
.csparam vddv = {vdd}
.csparam vdd10 = {0.1*vdd}
.csparam vdd90 = {0.9*vdd}
vdd vdd 0 pwl(0 0 5u {vdd})
vl vl 0 0.25
vseq seq 0 0
* a: MODE and EN driven high through 1 kohm, each from its own source
vma mas 0 pwl(0 0 5u {vdd})
rma mas modea 1k
cpa modea 0 2p
vea eas 0 pwl(0 0 5u {vdd})
rea eas epa 1k
cea epa 0 2p
xa vdd 0 modea seq seq modeia bfa cfa epa enba meiba_ctl
cia modeia 0 20f
cba bfa 0 250f
cca cfa 0 60f
ceba enba 0 33f
* b: MODE and EN floating, each with the pad's capacitance and a 1 Gohm leak to the 0.25 V load return
cpb modeb 0 2p
rlb modeb vl 1G
ceb epb 0 2p
rleb epb vl 1G
xb vdd 0 modeb seq seq modeib bfb cfb epb enbb meiba_ctl
cib modeib 0 20f
cbb bfb 0 250f
ccb cfb 0 60f
cebb enbb 0 33f
* c: MODE and EN driven low, high, low through 1 kohm each with 1 ns edges
vmc mcs 0 pwl(0 0 20u 0 20.001u {vdd} 60u {vdd} 60.001u 0)
rmc mcs modec 1k
cpc modec 0 2p
rec mcs epc 1k
cec epc 0 2p
xc vdd 0 modec seq seq modeic bfc cfc epc enbc meiba_ctl
cic modeic 0 20f
cbc bfc 0 250f
ccc cfc 0 60f
cebc enbc 0 33f
.option reltol=1e-4 method=gear
.control
save i(vma) v(modea) v(modeb) v(modeib) v(mcs) v(modec) v(modeic)
save i(vea) v(epa) v(epb) v(enbb) v(enbc)
tran 1n 100u 0 0.2u
* a: the pin source's current at rest (it sources current out of its + node: i(vma) < 0)
let ipin = -i(vma)*1e9
let ha = -1e30
meas tran ha avg ipin from=80u to=100u
if ha < -1e29
  echo "pins: error: no mean pin current over 80-100 us"
  quit 1
end
let va = -1
meas tran va find v(modea) at=100u
* b: the floating pin
let fb = -1e30
let hb = -1e30
meas tran fb find v(modeb) at=100u
meas tran hb max v(modeib) from=5u to=100u
if fb < -1e29 or hb < -1e29
  echo "pins: error: no level of the floating MODE or its MODEI"
  quit 1
end
let hr = -1
meas tran hr max v(modeib) from=0 to=5u
echo "pins: b: highest MODEI during the ramp (0-5 us, VDD below its range): $&hr V"
let lowb = 0
if hb < $&vddh
  let lowb = 1
end
* c: MODEI follows each edge of the driven pin; MODEI must be low before the first edge
let c0 = 1e30
meas tran c0 max v(modeic) from=5u to=19u
let tsr = -1
let tsf = -1
let tir = -1
let tif = -1
meas tran tsr when v(mcs)=$&vddh rise=1
meas tran tsf when v(mcs)=$&vddh fall=1
if tsr < 0 or tsf < 0 or c0 > 1e29
  echo "pins: error: the driven pin's source has no edges, or MODEI no level before them"
  quit 1
end
meas tran tir when v(modeic)=$&vddh rise=1 from=19u to=59u
meas tran tif when v(modeic)=$&vddh fall=1 from=59u to=100u
let okc = 1
if c0 > $&vddh
  echo "pins: c: MODEI was high before the first edge ($&c0 V)"
  let okc = 0
end
if tir < 0 or tif < 0
  echo "pins: c: MODEI did not follow the driven pin: rise at $&tir s, fall at $&tif s (-1: none)"
  let okc = 0
else
  let dr = (tir - tsr)*1e9
  let df = (tif - tsf)*1e9
  let dmax = dr
  if df > dr
    let dmax = df
  end
  if dmax > $&tfol*1e9
    let okc = 0
  end
  echo "pins: c: MODEI rise delay $&dr ns, fall delay $&df ns"
  echo "mode_follow_ns = $&dmax"
end
* a: EN's source current at rest, as MODE's
let ipe = -i(vea)*1e9
let hea = -1e30
meas tran hea avg ipe from=80u to=100u
if hea < -1e29
  echo "pins: error: no mean EN pin current over 80-100 us"
  quit 1
end
let vpe = -1
meas tran vpe find v(epa) at=100u
* b: EN floating: EN's level, the highest ENB from the ramp's end
let feb = -1e30
let heb = -1e30
meas tran feb find v(epb) at=100u
meas tran heb max v(enbb) from=5u to=100u
if feb < -1e29 or heb < -1e29
  echo "pins: error: no level of the floating EN or its ENB"
  quit 1
end
let her = -1
meas tran her max v(enbb) from=0 to=5u
echo "pins: b: highest ENB during the ramp (0-5 us, VDD below its range): $&her V"
let lowe = 0
if heb < $&vddh
  let lowe = 1
end
* c: ENB follows each edge of the driven EN; ENB must be low before the first edge
let e0 = 1e30
meas tran e0 max v(enbc) from=5u to=19u
if e0 > 1e29
  echo "pins: error: ENB has no level before the driven pin's edges"
  quit 1
end
let ter = -1
let tef = -1
meas tran ter when v(enbc)=$&vddh rise=1 from=19u to=59u
meas tran tef when v(enbc)=$&vddh fall=1 from=59u to=100u
let oke = 1
if e0 > $&vddh
  echo "pins: c: ENB was high before the first edge ($&e0 V)"
  let oke = 0
end
if ter < 0 or tef < 0
  echo "pins: c: ENB did not follow the driven EN: rise at $&ter s, fall at $&tef s (-1: none)"
  let oke = 0
else
  let der = (ter - tsr)*1e9
  let def = (tef - tsf)*1e9
  let demax = der
  if def > der
    let demax = def
  end
  if demax > $&tfol*1e9
    let oke = 0
  end
  echo "pins: c: ENB rise delay $&der ns, fall delay $&def ns"
  echo "en_follow_ns = $&demax"
  * ENB's edges, 10-90 %
  let t1r = -1
  let t9r = -1
  let t9f = -1
  let t1f = -1
  meas tran t1r when v(enbc)=$&vdd10 rise=1 from=19u to=59u
  meas tran t9r when v(enbc)=$&vdd90 rise=1 from=19u to=59u
  meas tran t9f when v(enbc)=$&vdd90 fall=1 from=59u to=100u
  meas tran t1f when v(enbc)=$&vdd10 fall=1 from=59u to=100u
  if t1r > 0 and t9r > 0 and t9f > 0 and t1f > 0
    let edr = (t9r - t1r)*1e9
    let edf = (t1f - t9f)*1e9
    let edmax = edr
    if edf > edr
      let edmax = edf
    end
    echo "pins: c: ENB rise time $&edr ns, fall time $&edf ns (10-90 %)"
    echo "en_edge_ns = $&edmax"
  else
    echo "pins: c: ENB did not pass 10 % and 90 % of VDD at both edges"
  end
end
echo "pins: a: MODE held at $&va V"
echo "mode_high_na = $&ha"
echo "mode_float_v = $&fb"
echo "mode_float_modei_v = $&hb"
echo "mode_float_low = $&lowb"
echo "mode_follow_ok = $&okc"
echo "pins: a: EN held at $&vpe V"
echo "en_high_na = $&hea"
echo "en_float_v = $&feb"
echo "en_float_enb_v = $&heb"
echo "en_float_low = $&lowe"
echo "en_follow_ok = $&oke"
.endc
.end
