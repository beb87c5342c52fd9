* offset: untrimmed input offset, fast mode, whole buffer (meiba_buf with its sequencer; MODE high from
* 1 us, RST_N released at 6 us, fast mode applied about 8 us later) as a follower at
* IN = 0.25 V into 1 Mohm + 30 pF to 0.25 V (no load current). Run under mismatch samples; vos_mv is
* OUT - IN at the end of a 100 us transient (from power-up, not from .op alone).
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/spice/meiba_seq_models.spice
vdd vdd 0 pwl(0 0 5u {vdd})
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vmode modes 0 pwl(0 0 1u 0 1.2u {vdd})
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
* EN driven high from power-up through 1 kohm from the supply (a driver on VDD)
ren vdd en 1k
x1 vdd 0 in out iref mode clk rst_n ready en meiba_buf
rl out vl 1Meg
vl vl 0 0.25
cl out 0 30p
.option reltol=1e-4 method=gear
.control
save v(out) v(in)
tran 0.1u 100u 0 0.5u
let vos = (v(out) - v(in))*1000
meas tran vosavg avg vos from=90u to=100u
echo "vos_mv = $&vosavg"
.endc
.end
