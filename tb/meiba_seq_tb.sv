// meiba_seq_tb: self-checking bench of the mode sequencer around the buffer's real-number model
// (hand-written; Icarus, iverilog -g2012). The sequencer's BFAST drives the model's MODE pin.
//
// The checks come from the sequencer's specification (rtl/meiba_seq.sv header, architecture.md,
// "Mode changes"), not from its code; the settling counts are read from the instance's parameters.
//   S1  BFAST = 1 with CFAST = 0 never occurs.
//   S2  (BFAST, CFAST) moves only 00 -> 01 -> 11 and 11 -> 01 -> 00, on a rising CLK edge, and stays
//       MIX_CLKS clocks in the mixed state 01; only RST_N low moves it to 00 otherwise, at once.
//   R1  READY high only with RST_N high and the applied mode final and equal to MODE, checked one
//       femtosecond after any input or output moves (the design has no delays, so READY falls in
//       the same time step as MODE, with no clock edge).
//   R2  RST_N low: READY, BFAST and CFAST low at once.
//   R3  READY low from the second rising CLK edge after BIASOK falls, while BIASOK stays low.
//   R4  At READY's rise: at least N clocks (FAST_CLKS or LP_CLKS, for the mode reached) since the
//       final state was entered, since BIASOK last rose and since RST_N last rose.
//   R5  READY rises, by the latest time the count allows: N clocks after the final state for MODE
//       was entered, after BIASOK rose (and its two flops) and after RST_N rose; plus half a clock.
//   R6  At READY's rise, |OUT - IN| of the model under 5 mV.
//   R7  Outputs never X or Z once reset has been applied.
//   R8  READY never falls with MODE equal to the applied state and RST_N and BIASOK high: high
//       READY means the mode is settled, so a MODE pulse already caught by the synchroniser must
//       not let it rise before the sequencer has gone through it.
// Every failed check counts (failures = N at the end); the bench exits non-zero only if it could
// not run to its end (a watchdog stops it otherwise). Random phases and widths come from one fixed seed.
`timescale 1ns / 1fs
module meiba_seq_tb;
  localparam real TCLK = 1000.0;   // ns: CLK 1 MHz
  localparam real EPS = 1.0e-6;    // ns: 1 fs, "after the time step"
  localparam real ERR_V = 5.0e-3;  // V: |OUT - IN| at READY's rise
  localparam int MAX_MSG = 40;     // messages printed; every failure counts
  localparam real PIPE = 4.0;      // clocks from the MODE pin to the applied mode, at most (R5)

  logic CLK = 1'b0, RST_N, MODE, BIASOK;
  wire BFAST, CFAST, READY;
  real IN, OUT;

  meiba_seq   u_seq (.CLK(CLK), .RST_N(RST_N), .MODE(MODE), .BIASOK(BIASOK),
                     .BFAST(BFAST), .CFAST(CFAST), .READY(READY));
  // the load: 7 kohm and 300 pF to 0.25 V, valid in both modes (low power: 7 kohm and up)
  meiba_model #(.RL(7.0e3), .CL(300.0e-12)) u_buf (.MODE(BFAST), .IN(IN), .OUT(OUT));

  always #(TCLK / 2.0) CLK = ~CLK;

  // the counts, from the instance
  int mix_clks, fast_clks, lp_clks;
  int seed = 20261225;
  int failures = 0;
  int checks = 0;
  int ready_rises = 0;
  string case_name = "power-up";
  bit mon_on = 1'b0;              // monitors start once reset has been applied

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_MSG)
      $display("FAIL at %0.3f us [%s] %s", $realtime / 1000.0, case_name, what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // ---------------------------------------------------------------- observed history
  real t_posedge = -1.0e9;        // last rising CLK edge
  real t_final = 0.0;             // when the current final state (00 or 11) was entered
  real t_mixed = 0.0;             // when the mixed state 01 was entered
  real t_bias_rise = 0.0;         // last BIASOK rise
  real t_rst_rise = 0.0;          // last RST_N rise
  real t_mode = 0.0;              // last move of MODE
  int bias_low_edges = 0;         // rising CLK edges since BIASOK fell, while it stays low
  logic [1:0] st = 2'b00;         // (BFAST, CFAST) as last seen
  logic [1:0] st_before_mix;      // the final state the mixed state was entered from
  int n_mixed = 0, n_mixed_back = 0, n_reset_mixed = 0, n_ready_mode_fall = 0, n_ready_bias_fall = 0;
  int n_ready_fall_inner = 0;     // READY falls with MODE equal to the state, RST_N high, BIASOK high
  logic rdy = 1'b0;               // READY as last seen

  function automatic int count_for(input logic fast);
    return fast ? fast_clks : lp_clks;
  endfunction

  always @(posedge CLK) begin
    t_posedge = $realtime;
    if (BIASOK === 1'b0) bias_low_edges++;
  end
  always @(negedge BIASOK) bias_low_edges = 0;
  always @(posedge BIASOK) t_bias_rise = $realtime;
  always @(posedge RST_N) t_rst_rise = $realtime;
  always @(MODE) t_mode = $realtime;

  // every move of an input or output: look again 1 fs later, when the time step has settled
  always @(CLK or RST_N or MODE or BIASOK or BFAST or CFAST or READY) begin
    #(EPS);
    if (mon_on) settle_check();
  end

  task automatic settle_check();
    // R7
    check((^{BFAST, CFAST, READY}) !== 1'bx, $sformatf("output unknown: BFAST %b CFAST %b READY %b",
          BFAST, CFAST, READY));
    if ((^{BFAST, CFAST, READY}) !== 1'bx) settle_check_known();
  endtask

  task automatic settle_check_known();
    logic [1:0] now_st;
    real n_ns;
    now_st = {BFAST, CFAST};
    // S1
    check(now_st != 2'b10, "BFAST 1 with CFAST 0");
    // S2
    if (now_st != st) begin
      if (RST_N === 1'b0) begin
        check(now_st == 2'b00, $sformatf("under reset the state went to %b, not 00", now_st));
        if (st == 2'b01) n_reset_mixed++;
      end else begin
        check($realtime - t_posedge < 2.0 * EPS,
              $sformatf("state %b -> %b away from a rising CLK edge", st, now_st));
        case ({st, now_st})
          4'b00_01, 4'b11_01: begin
            t_mixed = $realtime;
            st_before_mix = st;
            n_mixed++;
          end
          4'b01_11, 4'b01_00: begin
            if (now_st == st_before_mix) n_mixed_back++;
            check($realtime - t_mixed > (mix_clks - 0.5) * TCLK &&
                  $realtime - t_mixed < (mix_clks + 0.5) * TCLK,
                  $sformatf("%0.1f clocks in the mixed state, not MIX_CLKS (%0d)",
                            ($realtime - t_mixed) / TCLK, mix_clks));
          end
          default: fail($sformatf("state %b -> %b is not a step through the mixed state", st, now_st));
        endcase
      end
      if (now_st == 2'b00 || now_st == 2'b11) t_final = $realtime;
      st = now_st;
    end
    // R2
    if (RST_N === 1'b0)
      check(READY === 1'b0 && now_st == 2'b00, "RST_N low: READY, BFAST or CFAST high");
    // R3
    if (BIASOK === 1'b0 && bias_low_edges >= 2)
      check(READY === 1'b0, "READY high two clock edges after BIASOK fell");
    // R1
    if (READY === 1'b1)
      check(RST_N === 1'b1 && BFAST === CFAST && MODE === BFAST,
            $sformatf("READY high with MODE %b, BFAST %b, CFAST %b, RST_N %b", MODE, BFAST, CFAST, RST_N));
    // R4, R6 at READY's rise
    if (READY === 1'b1 && rdy !== 1'b1) begin
      ready_rises++;
      n_ns = count_for(BFAST) * TCLK;
      check($realtime - t_final >= n_ns - 1.0,
            $sformatf("READY rose %0.1f clocks into the final state, count %0d",
                      ($realtime - t_final) / TCLK, count_for(BFAST)));
      check($realtime - t_bias_rise >= n_ns - 1.0,
            $sformatf("READY rose %0.1f clocks after BIASOK rose, count %0d",
                      ($realtime - t_bias_rise) / TCLK, count_for(BFAST)));
      check($realtime - t_rst_rise >= n_ns - 1.0,
            $sformatf("READY rose %0.1f clocks after RST_N rose, count %0d",
                      ($realtime - t_rst_rise) / TCLK, count_for(BFAST)));
      check((OUT - IN < ERR_V) && (IN - OUT < ERR_V),
            $sformatf("at READY's rise |OUT - IN| is %0.2f mV (IN %0.3f V, %s mode)",
                      1.0e3 * ((OUT > IN) ? OUT - IN : IN - OUT), IN, BFAST ? "fast" : "low-power"));
    end
    if (READY === 1'b0 && rdy === 1'b1) begin
      if (MODE !== BFAST) n_ready_mode_fall++;
      if (BIASOK === 1'b0) n_ready_bias_fall++;
      if (MODE === BFAST && BFAST === CFAST && RST_N === 1'b1 && BIASOK === 1'b1) begin
        n_ready_fall_inner++;
        // R8
        fail("READY fell with MODE equal to the state, RST_N and BIASOK high");
      end
    end
    rdy = READY;
  endtask

  // ---------------------------------------------------------------- stimulus helpers
  // a random wait of lo to hi clocks, ending 20 ns or more away from any CLK edge (edges fall on
  // multiples of half a period)
  function automatic real rclk(input real lo, input real hi);
    real t, ph;
    t = (lo + (hi - lo) * ($unsigned($random(seed)) % 100000) / 100000.0) * TCLK;
    ph = ($realtime + t) / (TCLK / 2.0);
    ph = ph - $floor(ph);
    if (ph < 0.04) t = t + 20.0;
    if (ph > 0.96) t = t - 20.0;
    return t;
  endfunction

  function automatic real pick_in();
    int k;
    k = $unsigned($random(seed)) % 3;
    return (k == 0) ? 0.15 : (k == 1) ? 0.25 : 0.35;
  endfunction

  // wait for READY until the latest time the specification allows (R5), then look at the state.
  // A MODE move reaches the applied mode through two synchroniser flops and the applied mode's
  // register (PIPE, with a clock's margin), after a reset too; the state then passes through at most
  // two mixed states (a change caught while another one runs) to the final state for MODE. Once in
  // that state, entered after the pipeline has run dry, READY is due N clocks later, N clocks after
  // BIASOK's two flops see it high, and N clocks after reset's release and those flops; half a
  // clock of margin.
  task automatic wait_ready(input string what);
    real deadline, t0, t_in;
    logic m;
    bit late, first, over;
    #(2.0 * EPS);                 // the monitors have seen the last moves
    t0 = $realtime;
    late = 1'b0;
    over = 1'b0;
    first = 1'b1;                 // a READY already high at the start has no rise to judge
    while (!over) begin
      m = MODE;
      t_in = (t_mode > t_rst_rise) ? t_mode : t_rst_rise;
      if ({BFAST, CFAST} == {m, m} && t_final >= t_in + PIPE * TCLK)
        deadline = max3(t_final, t_bias_rise + 2.0 * TCLK, t_rst_rise + 2.0 * TCLK);
      else
        deadline = max3(t_in + (PIPE + 2.0 * mix_clks) * TCLK, t_bias_rise + 2.0 * TCLK,
                        t_rst_rise + 2.0 * TCLK);
      deadline = deadline + (count_for(m) + 0.5) * TCLK;
      late = ($realtime > deadline && !(first && READY === 1'b1));
      over = late || READY === 1'b1;
      first = 1'b0;
      if (!over) begin
        @(posedge CLK or READY or BFAST or CFAST or BIASOK or RST_N or MODE);
        #(2.0 * EPS);
      end
    end
    check(!late, $sformatf("%s: READY not high by the end of its count, %0.1f clocks after the wait began (READY %b)",
                           what, ($realtime - t0) / TCLK, READY));
    // a late READY: wait a while longer for it, so that the next case starts from a settled state
    if (late) while (READY !== 1'b1 && $realtime < t0 + 2.0 * (lp_clks + fast_clks) * TCLK)
      @(posedge CLK or READY);
    check({BFAST, CFAST} == {MODE, MODE},
          $sformatf("%s: settled in (BFAST, CFAST) %b%b with MODE %b", what, BFAST, CFAST, MODE));
  endtask

  // wait for the state (BFAST, CFAST) = s within the pipeline and two mixed states; a state that
  // does not come is a failure, and the case goes on
  task automatic wait_state(input logic [1:0] s);
    real deadline;
    deadline = $realtime + (PIPE + 2.0 * mix_clks + 1.0) * TCLK;
    while ({BFAST, CFAST} != s && $realtime < deadline) @(posedge CLK or BFAST or CFAST);
    #(2.0 * EPS);
    check({BFAST, CFAST} == s, $sformatf("(BFAST, CFAST) %b did not come; %b%b", s, BFAST, CFAST));
  endtask

  function automatic real max3(input real a, input real b, input real c);
    real m;
    m = (a > b) ? a : b;
    return (m > c) ? m : c;
  endfunction

  // a full change into mode m, IN moved first (READY then falls for a whole count)
  task automatic change_to(input logic m, input string what);
    case_name = what;
    IN = pick_in();
    #(rclk(0.2, 1.8));
    MODE = m;
    #(EPS * 2.0);
    check(READY === 1'b0, "READY still high in the time step of a MODE change");
    wait_ready(what);
  endtask

  // settle in mode m first (no check of IN; used between cases)
  task automatic settle_in(input logic m);
    if (!(READY === 1'b1 && MODE === m)) begin
      MODE = m;
      wait_ready("settling between cases");
    end
  endtask

  // ---------------------------------------------------------------- the cases
  initial begin : main
    real w;
    int i, n;
    mix_clks = u_seq.MIX_CLKS;
    fast_clks = u_seq.FAST_CLKS;
    lp_clks = u_seq.LP_CLKS;
    $display("meiba_seq_tb: MIX_CLKS %0d, FAST_CLKS %0d, LP_CLKS %0d (from the instance), seed %0d",
             mix_clks, fast_clks, lp_clks, seed);
    IN = 0.25;
    MODE = 1'b0; BIASOK = 1'b1; RST_N = 1'b1;
    #(0.3 * TCLK);
    RST_N = 1'b0;
    #(EPS * 2.0);
    mon_on = 1'b1;
    settle_check();
    #(rclk(2.0, 3.0));
    RST_N = 1'b1;
    wait_ready("power-up into low power");

    // 1, 2: the plain changes, both ways, IN at each of its levels
    for (i = 0; i < 3; i++) begin
      change_to(1'b1, "low power -> fast");
      change_to(1'b0, "fast -> low power");
    end

    // 3: back before the end of the mixed state: MODE held for 1 .. MIX_CLKS + 3 clocks only,
    //    from each mode (the mixed state starts some clocks after the pin moves)
    for (i = 0; i < 2 * (mix_clks + 3); i++) begin
      logic from;
      from = (i >= mix_clks + 3);
      n = i % (mix_clks + 3) + 1;
      settle_in(from);
      case_name = $sformatf("MODE %b for %0d clocks, back before the mixed state ends", !from, n);
      #(rclk(0.1, 0.9));
      MODE = !from;
      #(rclk(n, n + 0.9));
      MODE = from;
      wait_ready(case_name);
    end

    // 4: back before READY: the final state reached, then MODE back halfway through the count
    for (i = 0; i < 2; i++) begin
      logic to;
      to = (i == 0);
      settle_in(!to);
      case_name = $sformatf("MODE to %b, back halfway through the count", to);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      MODE = to;
      wait_state({to, to});
      #(rclk(count_for(to) / 2.0, count_for(to) / 2.0 + 1.0));
      check(READY === 1'b0, "READY high before the count ended");
      MODE = !to;
      wait_ready(case_name);
    end

    // 5: MODE toggled faster than READY can rise: 30 toggles 0.3 to FAST_CLKS clocks apart
    settle_in(1'b0);
    case_name = "MODE toggled faster than READY can rise";
    IN = pick_in();               // with a first move held long enough to be taken up
    #(rclk(0.1, 0.9));
    MODE = 1'b1;
    #(rclk(PIPE, PIPE + 1.0));
    for (i = 0; i < 30; i++) begin
      #(rclk(0.3, fast_clks));
      MODE = !MODE;
    end
    wait_ready(case_name);

    // 6: MODE pulses shorter than a clock, from each mode, at phases across the clock
    for (i = 0; i < 16; i++) begin
      logic from;
      from = (i >= 8);
      settle_in(from);
      case_name = $sformatf("MODE pulse %0d shorter than a clock from %b", i % 8, from);
      #(rclk(0.0, 1.0));
      MODE = !from;
      #(rclk(0.05, 0.95));
      MODE = from;
      wait_ready(case_name);
    end

    // 7: RST_N mid-change: in the mixed state, during the count, with READY high, each way
    for (i = 0; i < 6; i++) begin
      logic to;
      to = (i % 2 == 0);
      settle_in(!to);
      if (i < 2) case_name = "in the mixed state";
      else if (i < 4) case_name = "during the count";
      else case_name = "with READY high";
      case_name = $sformatf("RST_N low %s, MODE to %b", case_name, to);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      MODE = to;
      if (i < 2) wait_state(2'b01);
      else begin
        wait_state({to, to});
        if (i < 4) #(rclk(1.0, count_for(to) - 1.0));
        else wait_ready(case_name);
      end
      #(rclk(0.1, 0.9));
      RST_N = 1'b0;
      #(rclk(1.0, 4.0));
      RST_N = 1'b1;
      wait_ready(case_name);
    end

    // 8: BIASOK lost mid-change (mixed state, during the count, for longer than the count) and
    //    while READY is high; READY falls, the count clears and restarts
    for (i = 0; i < 8; i++) begin
      logic to;
      to = (i % 2 == 0);
      settle_in(!to);
      if (i < 2) case_name = "in the mixed state";
      else if (i < 4) case_name = "during the count";
      else if (i < 6) case_name = "for longer than the count";
      else case_name = "with READY high";
      case_name = $sformatf("BIASOK lost %s, MODE to %b", case_name, to);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      MODE = to;
      if (i < 2) wait_state(2'b01);
      else begin
        wait_state({to, to});
        if (i < 6) #(rclk(1.0, count_for(to) / 2.0));
        else wait_ready(case_name);
      end
      #(rclk(0.1, 0.9));
      BIASOK = 1'b0;
      if (i < 4) w = rclk(1.0, 5.0);
      else if (i < 6) w = rclk(count_for(to) + 2.0, count_for(to) + 4.0);
      else w = rclk(3.0, 6.0);
      #(w);
      BIASOK = 1'b1;
      wait_ready(case_name);
    end

    // 9: BIASOK flickering (lows of 2 to 6 clocks) while a change settles, then steady
    settle_in(1'b1);
    case_name = "BIASOK flickering during a change into low power";
    IN = pick_in();
    MODE = 1'b0;
    for (i = 0; i < 10; i++) begin
      #(rclk(2.0, lp_clks / 8.0));
      BIASOK = 1'b0;
      #(rclk(2.0, 6.0));
      BIASOK = 1'b1;
    end
    wait_ready(case_name);

    #(3.0 * TCLK);
    $display("meiba_seq_tb: %0d checks, %0d rises of READY", checks, ready_rises);
    $display("meiba_seq_tb: coverage: %0d mixed states, %0d of them left back to the state they began in",
             n_mixed, n_mixed_back);
    $display("meiba_seq_tb: coverage: %0d resets in the mixed state, READY fell %0d times by MODE and %0d by BIASOK",
             n_reset_mixed, n_ready_mode_fall, n_ready_bias_fall);
    $display("meiba_seq_tb: note: READY fell %0d times with MODE equal to the state, RST_N and BIASOK high",
             n_ready_fall_inner);
    $display("failures = %0d", failures);
    $display("meiba_seq_tb: end");
    $finish;
  end

  // the watchdog: a bench that hangs has not run to its end
  initial begin
    #(200.0e6);
    $display("meiba_seq_tb: watchdog at 200 ms of simulated time, case '%s'", case_name);
    $fatal(1, "meiba_seq_tb: did not reach its end");
  end
endmodule
