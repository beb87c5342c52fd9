* thd: harmonic distortion, fast mode, whole buffer (meiba_buf with its sequencer, MODE held high: RST_N
* is released at 6 us and fast mode is applied about 8 us later), 20 kHz and 80 mV amplitude about
* 0.25 V through 50 ohm, into 100 ohm to 0.25 V. Two periods settle (100 us); the next
* five (100 - 350 us) are written uniformly (linearize, 100 ns) to thd_out.dat, and the post script
* benches/thd.tcl takes a DFT over exactly those whole periods and prints thd_db.
.include $ROOT/spice/meiba_core.spice
.include $ROOT/spice/meiba_buf.spice
.include $ROOT/spice/meiba_seq_models.spice
vdd vdd 0 pwl(0 0 5u {vdd})
iref 0 iref 5u
* the bench reference reaches IREF through its pad and trace: about 10 pF with the source
cref iref 0 10p
vmode modes 0 {vdd}
rmode modes mode 1k
vin ins 0 sin(0.25 0.08 20k 0 0 0)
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
.option reltol=1e-5 method=gear
.control
save v(out)
tran 100n 349.9u 100u 20n
linearize v(out)
set numdgt = 15
wrdata thd_out.dat v(out)
.endc
.end
