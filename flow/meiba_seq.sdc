# Constraints of meiba_seq, the mode sequencer (hand-written). Ports and leaf pins only: the
# sign-off timing reads the routed design flat.
current_design meiba_seq

# CLK: 1 MHz, gated by EN at this block's entry (the kit's clock gate u_en_cg; held low in shutdown);
# its edge from the chip's clock buffer, 0.5 ns (units: ns, Liberty's).
# The uncertainty is split: a bare set_clock_uncertainty applies to hold as well as setup. Given so
# (0.5 ns at both), it asked every flop-to-flop path for 0.5 ns of hold beyond the routed tree's own
# skew, and the flow's repair (HOLD_SLACK_MARGIN 0.25 on top) met it with 58 sg13g2_dlygate4sd3_1
# among 18 flops: a clock-to-Q of 0.11 ns at fast against 0.75 ns asked.
#   setup 0.5 ns: the clock's jitter from one edge to the next, and the tree's skew beyond the model.
#   hold 0.05 ns: one edge launches and captures, so jitter does not enter; the tree's skew is timed
#     from the routed tree (propagated, its extracted wiring), and the 5 % derate of flow/sta.tcl,
#     early on the launch side and late on the capture side, spreads its cells apart by 10 % of
#     their delay. This covers the tree's skew beyond that model and derate: the error of its
#     extracted wiring, short next to its buffers' delay. The tree is 0.58 to 0.71 ns deep at slow
#     and 0.25 to 0.31 ns at fast (routed, make flow on 6bcfecb): 0.05 ns is 7 % of the deepest.
set clk_period 1000.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.5 [get_clocks CLK]

# a pin of the chip's digital section or one of the buffer's own leaves (meiba_ctl: MODEI and ENB;
# meiba_biasok) drives each input; each output drives a gate of the buffer's switch logic
# (meiba_ctl's inverters, the core's hold switches for HOLD) and its wiring, 20 fF (Liberty's unit: pF)
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {MODE BIASOK RST_N EN}]
set_load 0.02 [get_ports {BFAST CFAST HOLD READY}]

# MODE and BIASOK are asynchronous: each enters two flops on CLK (the synchroniser), so their paths
# into a flop carry no clock relation; each is only held short, 10 ns from the pin to the first
# flop's D, with no clock latency
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {MODE BIASOK}] -to [all_registers -data_pins]

# READY falls combinationally when MODE differs from the applied mode, so it is asynchronous to CLK
# for its reader too: every path to it, from MODE (no clock) and from the flops (from the clock's
# edge at the source, tree included), is held to 10 ns, a hundredth of the period
set_max_delay 10.0 -to [get_ports READY]

# RST_N is an asynchronous reset whose release comes from the chip's reset logic in the CLK domain:
# its assertion is asynchronous, its release is timed (recovery and removal at every flop) against an
# arrival at a fifth of the period
set_input_delay [expr {0.2 * $clk_period}] -clock CLK [get_ports RST_N]

# EN (ENB from meiba_ctl) is an asynchronous input into the reset logic (reset = RST_N AND EN): its
# fall resets every flop at once; its release can't be timed against CLK, since the entry gate
# u_en_cg starts the clock with EN itself, so the first edge may come with the release or at any time
# after it. In reset every flop's next value is its reset value, the synchronisers' first flops (m1, k1)
# apart, so an edge anywhere within the release's spread moves nothing; the release is held short,
# 10 ns from the pin to every flop's reset pin (and so to HOLD and READY through them), so that it is
# over long before the clock's next edge
set_max_delay 10.0 -ignore_clock_latency -from [get_ports EN]

# BFAST, CFAST and HOLD go to the buffer's switches (meiba_ctl; the core's hold switches), given a
# fifth of the period
set_output_delay [expr {0.2 * $clk_period}] -clock CLK [get_ports {BFAST CFAST HOLD}]
