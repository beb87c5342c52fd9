// meiba_seq_reset_tb: the sequencer's reset test (hand-written; Icarus, iverilog -g2012).
// From power-up with every input at X (CLK and EN too), then the clock running with the other inputs
// still X, then defined inputs with RST_N low: from the moment reset is applied with defined inputs,
// every output (BFAST, CFAST, HOLD, READY) is looked at for X or Z, in reset and after it in several
// input states (MODE and BIASOK in each combination, a second reset in the middle of a change, a
// third one with MODE high; EN low in the middle of a change, with BIASOK low, with RST_N low over
// it, and EN and RST_N released in either order), at every clock edge and between edges. The
// sequencer's clock is CLK AND EN, as meiba_ctl gates it.
// Prints unknown_outputs = N: the count of outputs found X or Z over all looks. Exits non-zero only
// if it could not run to its end.
`timescale 1ns / 1ps
module meiba_seq_reset_tb;
  localparam real TCLK = 1000.0;  // ns: CLK 1 MHz

  logic CLK, RST_N, EN, MODE, BIASOK;
  wire CLKI = CLK & EN;           // the sequencer's clock, gated by EN as meiba_ctl does
  wire BFAST, CFAST, HOLD, READY;
  meiba_seq u_seq (.CLK(CLKI), .RST_N(RST_N), .EN(EN), .MODE(MODE), .BIASOK(BIASOK),
                   .BFAST(BFAST), .CFAST(CFAST), .HOLD(HOLD), .READY(READY));

  int unknown = 0, looks = 0;
  bit clk_on = 1'b0;
  string phase = "power-up";

  always begin
    if (clk_on) #(TCLK / 2.0) CLK = ~CLK;
    else #(TCLK / 2.0);
  end

  task automatic look();
    logic [3:0] o;
    o = {BFAST, CFAST, HOLD, READY};
    looks++;
    for (int k = 0; k < 4; k++)
      if (o[k] === 1'bx || o[k] === 1'bz) begin
        unknown++;
        if (unknown <= 20)
          $display("UNKNOWN at %0.3f us [%s] %s is %b", $realtime / 1000.0, phase,
                   (k == 3) ? "BFAST" : (k == 2) ? "CFAST" : (k == 1) ? "HOLD" : "READY", o[k]);
      end
  endtask

  // hold the inputs for n clocks, looking at the outputs just after each edge and mid-period
  task automatic hold(input int n);
    repeat (n) begin
      @(posedge CLK);
      #1 look();
      #(TCLK / 2.0) look();
    end
  endtask

  int lp_clks, fast_clks, mix_clks, wake, settle;

  initial begin
    // power-up: every input unknown, the clock too
    CLK = 1'bx; RST_N = 1'bx; EN = 1'bx; MODE = 1'bx; BIASOK = 1'bx;
    #(2.3 * TCLK);
    // the clock starts, the other inputs still unknown
    CLK = 1'b0;
    clk_on = 1'b1;
    #(3.2 * TCLK);
    // defined inputs, RST_N low
    MODE = 1'b0; BIASOK = 1'b0; RST_N = 1'b0; EN = 1'b1;
    #1 phase = "reset applied, MODE 0, BIASOK 0";
    look();
    hold(3);
    MODE = 1'b1; BIASOK = 1'b1;
    #1 phase = "in reset, MODE 1, BIASOK 1";
    look();
    hold(3);
    MODE = 1'b0;

    // after reset: each input state held through a whole change and its count
    lp_clks = u_seq.LP_CLKS;
    fast_clks = u_seq.FAST_CLKS;
    mix_clks = u_seq.MIX_CLKS;
    wake = (u_seq.WAKE_LP_CLKS > u_seq.WAKE_FAST_CLKS) ? u_seq.WAKE_LP_CLKS : u_seq.WAKE_FAST_CLKS;
    settle = 8 + mix_clks + wake + ((lp_clks > fast_clks) ? lp_clks : fast_clks);
    #(0.3 * TCLK);
    RST_N = 1'b1;
    phase = "after reset, MODE 0, BIASOK 1";
    hold(settle);
    MODE = 1'b1;
    phase = "MODE 1, BIASOK 1";
    hold(settle);
    BIASOK = 1'b0;
    phase = "MODE 1, BIASOK 0";
    hold(settle);
    MODE = 1'b0;
    phase = "MODE 0, BIASOK 0";
    hold(settle);
    BIASOK = 1'b1;
    MODE = 1'b1;
    phase = "MODE 1, BIASOK 1, reset again in the mixed state";
    hold(4 + mix_clks / 2);
    #(0.2 * TCLK) RST_N = 1'b0;
    #1 look();
    hold(2);
    RST_N = 1'b1;
    phase = "after the second reset, MODE 1, BIASOK 1";
    hold(settle);
    #(0.4 * TCLK) RST_N = 1'b0;
    phase = "third reset, MODE 1, BIASOK 1";
    #1 look();
    hold(2);
    RST_N = 1'b1;
    phase = "after the third reset, MODE 1, BIASOK 1";
    hold(settle);
    // EN: low in the middle of a change, then back; low with BIASOK low, back with it still low
    MODE = 1'b0;
    phase = "MODE 0, BIASOK 1, EN low in the mixed state";
    hold(4 + mix_clks / 2);
    #(0.3 * TCLK) EN = 1'b0;
    #1 look();
    hold(3);
    EN = 1'b1;
    phase = "after EN's return, MODE 0, BIASOK 1";
    hold(settle);
    #(0.7 * TCLK) BIASOK = 1'b0;
    EN = 1'b0;
    phase = "EN low, BIASOK low, MODE 1";
    MODE = 1'b1;
    #1 look();
    hold(3);
    EN = 1'b1;
    phase = "EN back with BIASOK low, MODE 1";
    hold(wake + 8);
    BIASOK = 1'b1;
    phase = "BIASOK back, MODE 1";
    hold(settle);
    // EN and RST_N low together, released in either order
    #(0.2 * TCLK) EN = 1'b0;
    #1 look();
    hold(1);
    RST_N = 1'b0;
    phase = "EN and RST_N low, MODE 1";
    #1 look();
    hold(2);
    EN = 1'b1;
    phase = "EN back under RST_N, MODE 1";
    hold(2);
    RST_N = 1'b1;
    phase = "after RST_N's release, MODE 1";
    hold(settle);
    #(0.6 * TCLK) RST_N = 1'b0;
    EN = 1'b0;
    #1 look();
    hold(2);
    RST_N = 1'b1;
    phase = "RST_N back under EN, MODE 1";
    hold(2);
    EN = 1'b1;
    phase = "after EN's release, MODE 1";
    hold(settle);

    $display("meiba_seq_reset_tb: %0d looks at 4 outputs", looks);
    $display("unknown_outputs = %0d", unknown);
    $display("meiba_seq_reset_tb: end");
    $finish;
  end

  initial begin
    #(50.0e6);
    $fatal(1, "meiba_seq_reset_tb: did not reach its end (watchdog at 50 ms of simulated time)");
  end
endmodule
