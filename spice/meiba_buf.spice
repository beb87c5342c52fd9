* meiba_buf: the MEIBA buffer as delivered (hand-written): the drawn core as a unity-gain follower
* (INN tied to OUT), the mode pins' buffers (meiba_ctl), the bias-present flag (meiba_biasok) and the
* mode sequencer rtl/meiba_seq.sv.
* Ports: VDD VSS IN OUT IREF MODE CLK RST_N READY EN
*   MODE   1 = fast, 0 = low power; CMOS levels, asynchronous, keeper pull-down inside meiba_ctl
*   CLK    1 MHz; gated by EN at the sequencer's entry (the kit's clock gate) before its clock tree
*   RST_N  asynchronous reset to low power (READY low, the output held until the wake's count)
*   READY  1 once the applied mode has settled; 0 at once when MODE differs from the applied mode
*   EN     1 on, 0 shutdown; CMOS levels, asynchronous, keeper pull-down inside meiba_ctl (a pin
*          floating from power-up shuts the buffer down). EN low: ENB (meiba_ctl, no clock) cuts the
*          core's bias, IREF's gate line with it, so meiba_biasok's branch too; the sequencer is held in
*          reset with its clock stopped at its entry, so BFAST, CFAST and READY fall at once and HOLD rises at once:
*          X at VDD, MON's gates at VSS, Y and D at VSS, OUT high-impedance. The wake: EN's rise brings
*          the bias back with HOLD high; the sequencer moves BFAST and CFAST to the mode MODE asks and
*          clears HOLD a count after the synchronised BIASOK; READY's settling count starts there.
* The sequencer is one subcircuit, meiba_seq, with the routed netlist's ports (write_cdl's order:
* BFAST BIASOK CFAST CLK EN HOLD MODE READY RST_N, then VDD VSS). A deck that includes this file includes one
* of its two definitions:
*   spice/meiba_seq_models.spice  the RTL compiled by Icarus and run through ngspice's d_cosim, with
*                                 its bridges (`make cosim`): every transistor bench but iq. d_cosim
*                                 draws no supply current.
*   build/seqtl/meiba_seq.spice   the flow's routed netlist over the kit's standard-cell SPICE, at
*                                 transistor level (`make seqtl`): the iq bench, which counts its current.
.subckt meiba_buf VDD VSS IN OUT IREF MODE CLK RST_N READY EN
xctl  VDD VSS MODE BSEQ CSEQ MODEI BFAST CFAST EN ENB meiba_ctl
xbok  VDD VSS IREF BFAST BIASOK meiba_biasok
xseq  BSEQ BIASOK CSEQ CLK ENB HOLD MODEI READY RST_N VDD VSS meiba_seq
xcore VDD VSS IN OUT OUT IREF BFAST CFAST ENB HOLD meiba_core
* estimated wire loads: the control lines run from meiba_ctl and the sequencer across the core to its
* switches
xwm BFAST VSS cparasitic c=10f
xwc CFAST VSS cparasitic c=10f
xwe ENB VSS cparasitic c=10f
xwh HOLD VSS cparasitic c=10f
.ends meiba_buf
