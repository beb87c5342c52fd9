* meiba_seq as the RTL in ngspice's d_cosim (hand-written), for decks that include
* spice/meiba_buf.spice and simulate the sequencer's logic only: the subcircuit has the routed
* netlist's ports (build/seqtl/meiba_seq.spice, the transistor-level view that benches/iq.sp takes;
* write_cdl's alphabetical order), and draws no supply current. $ROOT is the project's root (signoff
* sets it).
* meiba_seq.vvp: `make cosim` compiles rtl/meiba_seq_cosim.sv and rtl/meiba_seq.sv with Icarus (the
* clock gate from the kit's verilog model).
.model meiba_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/meiba_seq.vvp"]
* inputs: one threshold at half the supply (the CMOS levels come from inverters with real edges)
.model meiba_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
* outputs: the kit's sg13g2_buf_2 into a few fF gives 20-80% edges of about 20 ps (typical Liberty);
* 40 ps from rail to rail
.model meiba_dac dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.subckt meiba_seq BFAST BIASOK CFAST CLK EN HOLD MODE READY RST_N VDD VSS
* din = {EN, BIASOK, MODE, RST_N, CLK}, dout = {HOLD, READY, CFAST, BFAST}: d_cosim maps a vector MSB
* first
aadc  [EN BIASOK MODE RST_N CLK] [den dbok dmode drst dclk] meiba_adc
aseq  [den dbok dmode drst dclk] [dhold drdy dcf dbf] meiba_seq_cosim
adac  [dhold drdy dcf dbf] [HOLD READY CFAST BFAST] meiba_dac
.ends meiba_seq
