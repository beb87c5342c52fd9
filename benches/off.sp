* off: the buffer in shutdown (EN low), the whole buffer meiba_buf with its sequencer at transistor level
* (the flow's routed netlist over the kit's standard-cell SPICE, build/seqtl, `make seqtl`), one transient.
* What it measures: three copies of meiba_buf, each on its own VDD source and its own pin sources, with
* OUT held by a source at 0 V (xa), 0.25 V (xb, the loads' return) and VDD (xc): what a shutdown buffer
* sees on a line that another driver or the load holds.
* What it counts: iq_off_ua, the largest over the three copies of all that VDD and the pins' sources
* deliver (VDD, MODE, EN, CLK, RST_N, IN; IREF excluded, as the bench reference; OUT's source is the
* line, counted apart), averaged over periods 3 and 4 of CLK (2 to 4 us, whole periods), CLK running at
* 1 MHz into its pin; off_leak_ua, the largest current into OUT over the three levels (either sign),
* averaged so. Each copy's parts are printed (off_a_vdd_na, off_a_out_na, ...).
* No .ic: EN low holds every flop of the sequencer in reset and stops its clock at its entry (the kit's
* clock gate), so the operating point is the shutdown state itself; the transient shows it held. IREF's 5 uA stays
* present (the harder case: it must go to VSS through the core's bias cut); MODE is held low, EN low
* and RST_N high, each from 1 kohm; IN at 0.25 V through 50 ohm.
* The run fails, printing no figure, unless throughout each copy: ENB, BFAST, CFAST and READY stay
* low and HOLD high, and VDD's current moves by under 1 % (or 1 nA) from period 3 to period 4.
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/build/seqtl/meiba_seq.spice
* ---- one copy a level of OUT: a 0 V, b 0.25 V, c VDD
vdda vdda 0 {vdd}
irefa 0 irefa 5u
crefa irefa 0 10p
vmoda mods_a 0 0
rmoda mods_a moda 1k
vena ens_a 0 0
rena ens_a ena 1k
vclka clks_a 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclka clks_a clka 1k
vrsta rsts_a 0 {vdd}
rrsta rsts_a rsta 1k
vina ins_a 0 0.25
rina ins_a ina 50
creadya readya 0 20f
xa vdda 0 ina outa irefa moda clka rsta readya ena meiba_buf
vouta outa 0 0
vddb vddb 0 {vdd}
irefb 0 irefb 5u
crefb irefb 0 10p
vmodb mods_b 0 0
rmodb mods_b modb 1k
venb ens_b 0 0
renb ens_b enb 1k
vclkb clks_b 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclkb clks_b clkb 1k
vrstb rsts_b 0 {vdd}
rrstb rsts_b rstb 1k
vinb ins_b 0 0.25
rinb ins_b inb 50
creadyb readyb 0 20f
xb vddb 0 inb outb irefb modb clkb rstb readyb enb meiba_buf
voutb outb 0 0.25
vddc vddc 0 {vdd}
irefc 0 irefc 5u
crefc irefc 0 10p
vmodc mods_c 0 0
rmodc mods_c modc 1k
venc ens_c 0 0
renc ens_c enc 1k
vclkc clks_c 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclkc clks_c clkc 1k
vrstc rsts_c 0 {vdd}
rrstc rsts_c rstc 1k
vinc ins_c 0 0.25
rinc ins_c inc 50
creadyc readyc 0 20f
xc vddc 0 inc outc irefc modc clkc rstc readyc enc meiba_buf
voutc outc 0 {vdd}
* rshunt and KLU as in the iq bench (the standard cells' stacked inner nodes at slow)
.option reltol=1e-4 method=gear rshunt=1e12 klu
.csparam vddh = {vdd/2}
.control
save i(vdda) i(vmoda) i(vena) i(vclka) i(vrsta) i(vina) i(vouta)
save i(vddb) i(vmodb) i(venb) i(vclkb) i(vrstb) i(vinb) i(voutb)
save i(vddc) i(vmodc) i(venc) i(vclkc) i(vrstc) i(vinc) i(voutc)
save v(xa.enb) v(xa.bfast) v(xa.cfast) v(readya) v(xa.hold)
save v(xb.enb) v(xb.bfast) v(xb.cfast) v(readyb) v(xb.hold)
save v(xc.enb) v(xc.bfast) v(xc.cfast) v(readyc) v(xc.hold)
let npts = 0
tran 1n 4u 0 50n
let npts = length(time)
if npts < 10
  echo "off: error: the transient did not run"
  quit 1
end
let tlast = time[npts - 1]
if tlast < 4e-6 * 0.9999
  echo "off: error: the transient stopped at $&tlast s"
  quit 1
end
let iqmax = -1e30
let lkmax = -1e30
let bad = 0
foreach k a b c
  set nd = x$k
  let lo = vddh / 2
  let hi = vddh * 3 / 2
  let w_enb = v({$nd}.enb)
  let w_bf = v({$nd}.bfast)
  let w_cf = v({$nd}.cfast)
  let w_rdy = v(ready$k)
  let w_hold = v({$nd}.hold)
  if vecmax(w_enb) > lo | vecmax(w_bf) > lo | vecmax(w_cf) > lo | vecmax(w_rdy) > lo
    echo "off: error: copy $k: ENB, BFAST, CFAST or READY left 0 in shutdown"
    let bad = bad + 1
  end
  if vecmin(w_hold) < hi
    echo "off: error: copy $k: HOLD left VDD in shutdown"
    let bad = bad + 1
  end
  let i_vdd = -i(vdd$k) * 1e9
  let i_pins = -(i(vmod$k) + i(ven$k) + i(vclk$k) + i(vrst$k) + i(vin$k)) * 1e9
  let i_out = -i(vout$k) * 1e9
  let m_vdd = -1e30
  let m_pins = -1e30
  let m_out = -1e30
  let m_p3 = -1e30
  let m_p4 = -1e30
  meas tran m_vdd avg i_vdd from=2u to=4u
  meas tran m_pins avg i_pins from=2u to=4u
  meas tran m_out avg i_out from=2u to=4u
  meas tran m_p3 avg i_vdd from=2u to=3u
  meas tran m_p4 avg i_vdd from=3u to=4u
  if m_vdd < -1e29 | m_pins < -1e29 | m_out < -1e29 | m_p3 < -1e29 | m_p4 < -1e29
    echo "off: error: copy $k: a current was not measured"
    quit 1
  end
  if abs(m_p4 - m_p3) > 1 & abs(m_p4 - m_p3) > 0.01 * abs(m_p3)
    echo "off: error: copy $k: VDD's current moves from period 3 to 4 ($&m_p3 to $&m_p4 nA)"
    let bad = bad + 1
  end
  let m_tot = m_vdd + m_pins
  echo "off_{$k}_vdd_na = $&m_vdd"
  echo "off_{$k}_pins_na = $&m_pins"
  echo "off_{$k}_out_na = $&m_out"
  if m_tot > iqmax
    let iqmax = m_tot
  end
  if abs(m_out) > lkmax
    let lkmax = abs(m_out)
  end
end
if bad > 0
  quit 1
end
let iq_off_ua = iqmax / 1000
let off_leak_ua = lkmax / 1000
echo "iq_off_ua = $&iq_off_ua"
echo "off_leak_ua = $&off_leak_ua"
.endc
.end
