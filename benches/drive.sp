* drive: static source and sink current, fast mode, whole buffer (meiba_buf with its sequencer, MODE
* held high from power-up: VDD ramps up in 5 us, RST_N is released at 6 us and the sequencer applies
* fast mode about 8 us later). At 40 us IN steps 0.25 -> 0.36 V (held 100 us) -> 0.14 V (held 100 us)
* through 50 ohm with 100 ns edges; load 100 ohm to 0.25 V with 5 pF. source_ma / sink_ma: the least
* load current from 10 to 100 us after each step (the row's window).
.param cload=5p
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/spice/meiba_seq_models.spice
vdd vdd 0 pwl(0 0 5u {vdd})
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vmode modes 0 {vdd}
rmode modes mode 1k
vin ins 0 pwl(0 0.25 40u 0.25 40.1u 0.36 140u 0.36 140.1u 0.14 240u 0.14)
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
rl out vl 100
vl vl 0 0.25
cl out 0 {cload}
.option reltol=1e-4 method=gear
.control
save v(out) v(in)
tran 20n 240u 0 50n
let il = (v(out) - 0.25)/100
let src = il*1000
let snk = -il*1000
meas tran srcmin min src from=50u to=140u
meas tran snkmin min snk from=150u to=240u
echo "source_ma = $&srcmin"
echo "sink_ma = $&snkmin"
.endc
.end
