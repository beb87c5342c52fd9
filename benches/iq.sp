* iq: supply current at rest in both modes, whole buffer (meiba_buf) with its sequencer, one transient
* (d_cosim's Icarus run can't be restarted within a deck). VDD ramps up in 5 us with MODE low (1 kohm
* source); low power is measured first, then MODE rises at 600 us and the sequencer takes the core to
* fast mode (low power -> fast: the direction without the bias-switch transient of doc/failures.md
* F5; changes into low power are the follow bench's). IN = 0.25 V through 50 ohm, load 1 Mohm + 30 pF to
* 0.25 V (no static load current). IREF comes from its own source and is not in the figures.
* lp_ua: mean VDD current over 500-600 us; fast_ua: over 680-700 us. The rest levels of the inner
* nodes are the levels bench's.
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/spice/meiba_seq_models.spice
vdd vdd 0 pwl(0 0 5u {vdd})
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vmode modes 0 pwl(0 0 600u 0 600.001u {vdd})
rmode modes mode 1k
vin ins 0 0.25
rin ins in 50
* the sequencer's clock, 1 MHz from power-up, and its reset, released at 6 us: each from 1 kohm with
* 1 ns edges; READY loaded with 20 fF (the next stage's input)
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 6u 0 6.001u {vdd})
rrst rsts rst_n 1k
cready ready 0 20f
x1 vdd 0 in out iref mode clk rst_n ready meiba_buf
rl out vl 1Meg
vl vl 0 0.25
cl out 0 30p
.option reltol=1e-4 method=gear
.control
save i(vdd) v(out)
tran 0.1u 700u 0 0.5u
let isup = -i(vdd)*1e6
meas tran ilp avg isup from=500u to=600u
meas tran ifast avg isup from=680u to=700u
echo "lp_ua = $&ilp"
echo "fast_ua = $&ifast"
.endc
.end
