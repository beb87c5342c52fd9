* levels: rest levels of the core's inner nodes (architecture's levels table, review R3 and V3), core
* alone as a follower (INN tied to OUT at the load), IN = 0.25 V through 50 ohm, 1 Mohm + 30 pF to
* 0.25 V, BFAST = CFAST = mode from their own sources through 1 kohm. Each mode from its own transient
* from power-up (VDD ramps in 5 us); levels read at the end: fast 100 us, low power 600 us. Volts; vsd6
* (MA6's source-drain voltage, the adaptive load's rest point) in mV.
.include $ROOT/spice/meiba_core.spice
vdd vdd 0 pwl(0 0 5u {vdd})
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vbf bfs 0 pwl(0 0 1u 0 1.2u {vdd})
rbf bfs bf 1k
vcf cfs 0 pwl(0 0 1u 0 1.2u {vdd})
rcf cfs cf 1k
vin ins 0 0.25
rin ins inp 50
* ENB and HOLD: the bias on (the supply) and the output released (VSS), as meiba_ctl and the sequencer
* leave them once awake
x1 vdd 0 inp out out iref bf cf vdd 0 meiba_core
rl out vl 1Meg
vl vl 0 0.25
cl out 0 30p
.option reltol=1e-4 method=gear
.control
save v(x1.d) v(x1.y) v(x1.x) v(x1.xaux.as) v(x1.xaux.n6) v(x1.xin.tail) v(vdd)
* fast mode
tran 0.1u 100u 0 0.5u
let vsd6 = (v(vdd) - v(x1.xaux.n6))*1000
meas tran d_fast_v find v(x1.d) at=100u
meas tran y_fast_v find v(x1.y) at=100u
meas tran x_fast_v find v(x1.x) at=100u
meas tran as_fast_v find v(x1.xaux.as) at=100u
meas tran tail_fast_v find v(x1.xin.tail) at=100u
meas tran vsd6_fast_mv find vsd6 at=100u
* low-power mode: BFAST and CFAST held low from power-up
alter @vbf[pwl] = [ 0 0 1u 0 ]
alter @vcf[pwl] = [ 0 0 1u 0 ]
tran 0.1u 600u 0 0.5u
let vsd6 = (v(vdd) - v(x1.xaux.n6))*1000
meas tran d_lp_v find v(x1.d) at=600u
meas tran y_lp_v find v(x1.y) at=600u
meas tran x_lp_v find v(x1.x) at=600u
meas tran as_lp_v find v(x1.xaux.as) at=600u
meas tran tail_lp_v find v(x1.xin.tail) at=600u
meas tran vsd6_lp_mv find vsd6 at=600u
.endc
.end
