* The sequencer's d_cosim instance and its bridges (hand-written), for decks that include
* spice/meiba_buf.spice. $ROOT is the project's root (signoff sets it).
* meiba_seq.vvp: `make cosim` compiles rtl/meiba_seq_cosim.sv and rtl/meiba_seq.sv with Icarus.
.model meiba_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/meiba_seq.vvp"]
* inputs: one threshold at half the supply (the CMOS levels come from inverters with real edges)
.model meiba_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
* outputs: the kit's sg13g2_buf_2 into a few fF gives 20-80% edges of about 20 ps (typical Liberty);
* 40 ps from rail to rail
.model meiba_dac dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
