// meiba_seq_state_tb: the sequencer's steady states, from its RTL (hand-written; Icarus, iverilog -g2012;
// run by flow/seq_spice.sh). It takes rtl/meiba_seq.sv from reset into each steady state with IREF
// present (BIASOK high), RST_N and EN high: low power (MODE low) settled with HOLD low and READY high,
// then fast (MODE high) settled likewise. In each, once READY has been high for a while, it checks
// over a further STILL clocks that no register moves and that READY, HOLD, BFAST and CFAST stay at
// the mode's levels. Then the shutdown state: EN low, which holds every flop in reset and, through
// meiba_ctl's gate (CLK AND EN, modelled here), the sequencer's clock low, with BIASOK low (meiba_ctl's
// ENB cuts meiba_biasok's branch) and MODE low; the same checks, with HOLD high and BFAST, CFAST and
// READY low. For each state it prints every register bit of the design, mid-period with CLK low:
//     state <lp|fast|off> <register>[<bit>] <0|1>     (a 1-bit register without the brackets)
// flow/seq_states.tcl maps them onto the routed flops by name and fails on any register or flop left
// over, so a register added to the RTL and not listed below fails there.
// Exits non-zero (a $fatal) if a state is not reached, moves, or holds an unknown bit.
`timescale 1ns / 1ps
module meiba_seq_state_tb;
  localparam real TCLK = 1000.0;  // ns: CLK 1 MHz
  localparam int STILL = 8;       // clocks over which the state must not move

  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b1, MODE = 1'b0, BIASOK = 1'b1;
  wire CLKI = CLK & EN;           // the sequencer's clock, gated by EN as meiba_ctl does
  wire BFAST, CFAST, HOLD, READY;
  meiba_seq u_seq (.CLK(CLKI), .RST_N(RST_N), .EN(EN), .MODE(MODE), .BIASOK(BIASOK),
                   .BFAST(BFAST), .CFAST(CFAST), .HOLD(HOLD), .READY(READY));

  always #(TCLK / 2.0) CLK = ~CLK;

  // every register of meiba_seq, as one vector, and its bits' names (the flops' names in the netlist)
  function automatic logic [255:0] regs();
    return {u_seq.m1, u_seq.m2, u_seq.k1, u_seq.k2, u_seq.tgt, u_seq.BFAST, u_seq.CFAST,
            u_seq.dwell, u_seq.cnt, u_seq.released, u_seq.done};
  endfunction
  string names[$];
  initial begin
    names = {"m1", "m2", "k1", "k2", "tgt", "BFAST", "CFAST"};
    for (int i = $bits(u_seq.dwell) - 1; i >= 0; i--) names.push_back($sformatf("dwell[%0d]", i));
    for (int i = $bits(u_seq.cnt) - 1; i >= 0; i--) names.push_back($sformatf("cnt[%0d]", i));
    names.push_back("released");
    names.push_back("done");
  end

  // STILL clocks with no register moving and the ports at the state's levels (HOLD h, READY r, BFAST
  // and CFAST m), then every register printed, mid-period with CLK low
  task automatic still(input string st, input logic m, input logic h, input logic r);
    logic [255:0] r0;
    int k;
    repeat (4) @(posedge CLK);
    #(TCLK / 4.0);
    r0 = regs();
    repeat (STILL) begin
      @(posedge CLK);
      #(TCLK / 4.0);
      if (regs() !== r0) $fatal(1, "meiba_seq_state_tb: %s: a register moved in the steady state", st);
      if (HOLD !== h || READY !== r || BFAST !== m || CFAST !== m)
        $fatal(1, "meiba_seq_state_tb: %s: HOLD %b READY %b BFAST %b CFAST %b", st, HOLD, READY, BFAST, CFAST);
    end
    #(TCLK / 2.0);  // mid-period with CLK low
    if (CLK !== 1'b0) $fatal(1, "meiba_seq_state_tb: CLK not low where the state is read");
    if ((^r0) === 1'bx) $fatal(1, "meiba_seq_state_tb: %s: a register is unknown", st);
    k = names.size() - 1;
    foreach (names[i]) $display("state %s %s %0b", st, names[i], r0[k - i]);
  endtask

  task automatic settle(input string st, input logic m);
    int n;
    MODE = m;
    #1;             // READY falls at once on a change of MODE: look after it has
    n = 0;
    // READY within twice the longer counts and the pipeline
    while (READY !== 1'b1 &&
           n < 2 * (u_seq.LP_CLKS + u_seq.FAST_CLKS + u_seq.WAKE_LP_CLKS + u_seq.WAKE_FAST_CLKS) + 20) begin
      @(posedge CLK);
      n++;
    end
    if (READY !== 1'b1) $fatal(1, "meiba_seq_state_tb: %s: READY not high after %0d clocks", st, n);
    still(st, m, 1'b0, 1'b1);
  endtask

  // shutdown: EN low (the sequencer's clock held low with it), BIASOK low, MODE low
  task automatic shutdown(input string st);
    #(TCLK / 4.0);
    EN = 1'b0;
    BIASOK = 1'b0;
    MODE = 1'b0;
    #1;
    if (HOLD !== 1'b1 || READY !== 1'b0 || BFAST !== 1'b0 || CFAST !== 1'b0)
      $fatal(1, "meiba_seq_state_tb: %s: not at once at EN's fall", st);
    still(st, 1'b0, 1'b1, 1'b0);
  endtask

  initial begin
    #(2.3 * TCLK);
    RST_N = 1'b1;
    settle("lp", 1'b0);
    settle("fast", 1'b1);
    shutdown("off");
    $display("meiba_seq_state_tb: end");
    $finish;
  end
endmodule
