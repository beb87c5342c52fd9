* meiba_buf: the MEIBA buffer as delivered (hand-written): the drawn core as a unity-gain follower
* (INN tied to OUT), the mode pins' buffers (meiba_ctl), the bias-present flag (meiba_biasok) and the
* mode sequencer rtl/meiba_seq.sv.
* Ports: VDD VSS IN OUT IREF MODE CLK RST_N READY
*   MODE   1 = fast, 0 = low power; CMOS levels, asynchronous, weak pull-down inside meiba_ctl
*   CLK    1 MHz, always on; RST_N asynchronous reset to low power (READY low)
*   READY  1 once the applied mode has settled; 0 at once when MODE differs from the applied mode
* In simulation the sequencer is its synthesisable RTL compiled by Icarus and run through ngspice's
* d_cosim (model meiba_seq_cosim, rtl/meiba_seq_cosim.sv, built into build/cosim/meiba_seq.vvp by
* `make cosim`). The three models that the instances below name come from
* spice/meiba_seq_models.spice, which each deck including this file includes too:
*   meiba_seq_cosim  d_cosim, simulation="ivlng", sim_args=[the .vvp]
*   meiba_adc        adc_bridge: the sequencer's inputs, threshold at VDD/2
*   meiba_dac        dac_bridge: its outputs, with the edges of the kit's sg13g2_buf_2 at a few fF
.subckt meiba_buf VDD VSS IN OUT IREF MODE CLK RST_N READY
xctl  VDD VSS MODE BSEQ CSEQ MODEI BFAST CFAST meiba_ctl
xbok  VDD VSS IREF BFAST BIASOK meiba_biasok
* din = {BIASOK, MODE, RST_N, CLK}, dout = {READY, CFAST, BFAST}: d_cosim maps a vector MSB first
aadc  [BIASOK MODEI RST_N CLK] [dbok dmode drst dclk] meiba_adc
aseq  [dbok dmode drst dclk] [drdy dcf dbf] meiba_seq_cosim
adac  [drdy dcf dbf] [READY CSEQ BSEQ] meiba_dac
xcore VDD VSS IN OUT OUT IREF BFAST CFAST meiba_core
* estimated wire loads: the control lines run from meiba_ctl across the core to its switches
xwm BFAST VSS cparasitic c=10f
xwc CFAST VSS cparasitic c=10f
.ends meiba_buf
