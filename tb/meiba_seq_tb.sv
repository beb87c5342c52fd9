// meiba_seq_tb: self-checking bench of the mode sequencer around the buffer's real-number model
// (hand-written; Icarus, iverilog -g2012). The sequencer's BFAST drives the model's MODE pin.
// CLK runs free; the sequencer's clock is CLK AND EN, as meiba_ctl gates it (CLKI), so a rise of EN
// while CLK is high gives the sequencer a clock edge at once.
//
// The checks come from the sequencer's specification (rtl/meiba_seq.sv header, architecture.md,
// "Mode changes" and "Stage 4b"), not from its code; the counts are read from the instance's
// parameters. "Reset" is RST_N low or EN low; "the release" is the instant at which both are high
// again. W is the wake count for a mode (WAKE_FAST_CLKS or WAKE_LP_CLKS), N its settling count
// (FAST_CLKS or LP_CLKS).
//   S1  BFAST = 1 with CFAST = 0 never occurs: looked at on every move of either (a zero-width
//       glitch too), and every period of CLK in which it occurred, or which starts in it, counts as
//       one failure (review W3), through every case: mode changes, reset, EN and RST_N in any state.
//   S2  (BFAST, CFAST) moves only 00 -> 01 -> 11 and 11 -> 01 -> 00, on a rising edge of the
//       sequencer's clock, and stays MIX_CLKS clocks in the mixed state 01; only reset moves it to
//       00 otherwise, at once.
//   R1  READY high only with RST_N and EN high, HOLD low, and the applied mode final and equal to
//       MODE, checked one femtosecond after any input or output moves (the design has no delays, so
//       READY falls in the same time step as MODE, with no clock edge).
//   R2  Reset: READY, BFAST and CFAST low and HOLD high at once (in the time step of RST_N's or
//       EN's fall), and so while it lasts.
//   R3  READY low from the second rising clock edge after BIASOK falls, while BIASOK stays low.
//   R4  At READY's rise: at least N clocks (for the mode reached) since the final state was entered,
//       since BIASOK last rose, since the release and since HOLD fell.
//   R5  READY rises, by the latest time the count allows: N clocks after HOLD fell, or, while HOLD
//       stands, W + N clocks after the final state for MODE was entered, after BIASOK rose (and its
//       two flops) and after the release (and the flops); plus half a clock.
//   R6  At READY's rise, |OUT - IN| of the model under 5 mV.
//   R7  Outputs (HOLD among them) never X or Z once reset has been applied.
//   R8  READY never falls with MODE equal to the applied state and RST_N, EN and BIASOK high: high
//       READY means the mode is settled, so a MODE pulse already caught by the synchroniser must
//       not let it rise before the sequencer has gone through it.
//   H1  HOLD rises only at reset.
//   H2  HOLD falls only on a rising edge of the sequencer's clock, with RST_N and EN high, in a final
//       state (00 or 11), equal to MODE if MODE has been still for the two clocks of its
//       synchroniser; at least W clocks (for that state) after the state was entered and after the
//       release (a rise of EN with CLK high gives the first clock edge at the release itself), at
//       least W + 1 after a rise of BIASOK later than the release (its two flops, then the count),
//       and not with BIASOK low for more than two clocks.
//   H3  HOLD falls, by the latest time the count allows: W clocks after the final state for MODE,
//       BIASOK's two flops and the release's; plus half a clock (with R5, in the same wait).
// Every failed check counts (failures = N at the end); the bench exits non-zero only if it could
// not run to its end (a watchdog stops it otherwise). Random phases and widths come from one fixed seed.
`timescale 1ns / 1fs
module meiba_seq_tb;
  localparam real TCLK = 1000.0;   // ns: CLK 1 MHz
  localparam real EPS = 1.0e-6;    // ns: 1 fs, "after the time step"
  localparam real ERR_V = 5.0e-3;  // V: |OUT - IN| at READY's rise
  localparam int MAX_MSG = 40;     // messages printed; every failure counts
  localparam real PIPE = 4.0;      // clocks from the MODE pin to the applied mode, at most (R5)

  logic CLK = 1'b0, RST_N, EN, MODE, BIASOK;
  wire CLKI = CLK & EN;            // the sequencer's clock, gated by EN as meiba_ctl does
  wire BFAST, CFAST, HOLD, READY;
  real IN, OUT;

  meiba_seq   u_seq (.CLK(CLKI), .RST_N(RST_N), .EN(EN), .MODE(MODE), .BIASOK(BIASOK),
                     .BFAST(BFAST), .CFAST(CFAST), .HOLD(HOLD), .READY(READY));
  // the load: 7 kohm and 300 pF to 0.25 V, valid in both modes (low power: 7 kohm and up)
  meiba_model #(.RL(7.0e3), .CL(300.0e-12)) u_buf (.MODE(BFAST), .IN(IN), .OUT(OUT));

  always #(TCLK / 2.0) CLK = ~CLK;

  // the counts, from the instance
  int mix_clks, fast_clks, lp_clks, wake_fast_clks, wake_lp_clks;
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

  function automatic bit in_reset();
    return RST_N !== 1'b1 || EN !== 1'b1;
  endfunction

  // ---------------------------------------------------------------- observed history
  real t_posedge = -1.0e9;        // last rising edge of the sequencer's clock
  real t_final = 0.0;             // when the current final state (00 or 11) was entered
  real t_mixed = 0.0;             // when the mixed state 01 was entered
  real t_bias_rise = 0.0;         // last BIASOK rise
  real t_bias_fall = -1.0e9;      // last BIASOK fall
  real t_rel = 0.0;               // last release of reset (RST_N and EN both high again)
  real t_mode = 0.0;              // last move of MODE
  real t_hold_fall = -1.0e9;      // last fall of HOLD
  int bias_low_edges = 0;         // rising clock edges since BIASOK fell, while it stays low
  logic [1:0] st = 2'b00;         // (BFAST, CFAST) as last seen
  logic [1:0] st_before_mix;      // the final state the mixed state was entered from
  int n_mixed = 0, n_mixed_back = 0, n_reset_mixed = 0, n_ready_mode_fall = 0, n_ready_bias_fall = 0;
  int n_ready_fall_inner = 0;     // READY falls with MODE equal to the state, reset released, BIASOK high
  int n_hold_fall_fast = 0, n_hold_fall_lp = 0;  // releases into each mode
  int n_en_fall_mixed = 0, n_en_fall_hold = 0, n_en_fall_ready = 0, n_rst_fall_hold = 0;
  int n_runt = 0;                 // EN rises with CLK high: a clock edge at the release
  int n_bad_clocks = 0;           // S1: clocks with BFAST 1 and CFAST 0
  logic rdy = 1'b0;               // READY as last seen
  logic hld = 1'bx;               // HOLD as last seen
  bit rst_was = 1'b1;             // reset as last seen
  bit bad_seen = 1'b0;            // S1: BFAST 1 with CFAST 0 seen since the last CLK rise

  function automatic int count_for(input logic fast);
    return fast ? fast_clks : lp_clks;
  endfunction
  function automatic int wake_for(input logic fast);
    return fast ? wake_fast_clks : wake_lp_clks;
  endfunction

  always @(posedge CLKI) begin
    t_posedge = $realtime;
    if (BIASOK === 1'b0) bias_low_edges++;
  end
  always @(negedge BIASOK) begin
    bias_low_edges = 0;
    t_bias_fall = $realtime;
  end
  always @(posedge BIASOK) t_bias_rise = $realtime;
  always @(MODE) t_mode = $realtime;
  always @(posedge EN) if (CLK === 1'b1 && RST_N === 1'b1) n_runt++;
  // the release, and the coverage of where reset came
  always @(RST_N or EN) begin
    if (!in_reset() && rst_was) t_rel = $realtime;
    if (in_reset() && !rst_was && mon_on) begin
      if (EN !== 1'b1 && {BFAST, CFAST} == 2'b01) n_en_fall_mixed++;
      if (EN !== 1'b1 && HOLD === 1'b1) n_en_fall_hold++;
      if (EN !== 1'b1 && READY === 1'b1) n_en_fall_ready++;
      if (RST_N !== 1'b1 && HOLD === 1'b1) n_rst_fall_hold++;
    end
    rst_was = in_reset();
  end

  // S1: every delta of BFAST and CFAST, and one count a CLK period
  always @(BFAST or CFAST) if (BFAST === 1'b1 && CFAST === 1'b0) bad_seen = 1'b1;
  always @(posedge CLK) begin
    if (mon_on && (bad_seen || (BFAST === 1'b1 && CFAST === 1'b0))) begin
      n_bad_clocks++;
      fail("a clock with BFAST 1 and CFAST 0");
    end
    bad_seen = (BFAST === 1'b1 && CFAST === 1'b0);
  end

  // every move of an input or output: look again 1 fs later, when the time step has settled
  always @(CLKI or RST_N or EN or MODE or BIASOK or BFAST or CFAST or HOLD or READY) begin
    #(EPS);
    if (mon_on) settle_check();
  end

  task automatic settle_check();
    // R7
    check((^{BFAST, CFAST, HOLD, READY}) !== 1'bx,
          $sformatf("output unknown: BFAST %b CFAST %b HOLD %b READY %b", BFAST, CFAST, HOLD, READY));
    if ((^{BFAST, CFAST, HOLD, READY}) !== 1'bx) settle_check_known();
  endtask

  task automatic settle_check_known();
    logic [1:0] now_st;
    real n_ns, w_ns;
    now_st = {BFAST, CFAST};
    // S1
    check(now_st != 2'b10, "BFAST 1 with CFAST 0");
    // S2
    if (now_st != st) begin
      if (in_reset()) begin
        check(now_st == 2'b00, $sformatf("under reset the state went to %b, not 00", now_st));
        if (st == 2'b01) n_reset_mixed++;
      end else begin
        check($realtime - t_posedge < 2.0 * EPS,
              $sformatf("state %b -> %b away from a rising clock edge", st, now_st));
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
    if (in_reset())
      check(READY === 1'b0 && now_st == 2'b00 && HOLD === 1'b1,
            $sformatf("reset (RST_N %b, EN %b): READY %b, BFAST %b, CFAST %b, HOLD %b",
                      RST_N, EN, READY, BFAST, CFAST, HOLD));
    // H1, H2
    if (HOLD !== hld) begin
      if (HOLD === 1'b1)
        check(in_reset(), "HOLD rose with RST_N and EN high");
      else if (hld === 1'b1) begin
        t_hold_fall = $realtime;
        check(!in_reset(), "HOLD fell under reset");
        check($realtime - t_posedge < 2.0 * EPS, "HOLD fell away from a rising clock edge");
        check(now_st == 2'b00 || now_st == 2'b11,
              $sformatf("HOLD fell in the state %b, not a final one", now_st));
        if (now_st == 2'b11) n_hold_fall_fast++;
        else n_hold_fall_lp++;
        if ($realtime - t_mode > 2.0 * TCLK + 1.0)
          check(now_st == {MODE, MODE},
                $sformatf("HOLD fell in the state %b with MODE %b still for two clocks", now_st, MODE));
        w_ns = wake_for(BFAST) * TCLK;
        check($realtime - t_final >= w_ns - 1.0,
              $sformatf("HOLD fell %0.1f clocks into the final state, wake count %0d",
                        ($realtime - t_final) / TCLK, wake_for(BFAST)));
        check($realtime - t_rel >= w_ns - 1.0,
              $sformatf("HOLD fell %0.1f clocks after the release, wake count %0d",
                        ($realtime - t_rel) / TCLK, wake_for(BFAST)));
        // a BIASOK risen after the release: its two flops, then the count (the first clock edge
        // may come at the release itself, from EN's rise with CLK high: see the release's check)
        if (t_bias_rise > t_rel)
          check($realtime - t_bias_rise >= w_ns + TCLK - 1.0,
                $sformatf("HOLD fell %0.1f clocks after BIASOK rose, wake count %0d and two flops",
                          ($realtime - t_bias_rise) / TCLK, wake_for(BFAST)));
        check(!(BIASOK === 1'b0 && $realtime - t_bias_fall > 2.0 * TCLK + 1.0),
              "HOLD fell with BIASOK low for more than two clocks");
      end
      hld = HOLD;
    end
    // R3
    if (BIASOK === 1'b0 && bias_low_edges >= 2)
      check(READY === 1'b0, "READY high two clock edges after BIASOK fell");
    // R1
    if (READY === 1'b1)
      check(!in_reset() && HOLD === 1'b0 && BFAST === CFAST && MODE === BFAST,
            $sformatf("READY high with MODE %b, BFAST %b, CFAST %b, HOLD %b, RST_N %b, EN %b",
                      MODE, BFAST, CFAST, HOLD, RST_N, EN));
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
      check($realtime - t_rel >= n_ns - 1.0,
            $sformatf("READY rose %0.1f clocks after the release, count %0d",
                      ($realtime - t_rel) / TCLK, count_for(BFAST)));
      check($realtime - t_hold_fall >= n_ns - 1.0,
            $sformatf("READY rose %0.1f clocks after HOLD fell, count %0d",
                      ($realtime - t_hold_fall) / TCLK, count_for(BFAST)));
      check((OUT - IN < ERR_V) && (IN - OUT < ERR_V),
            $sformatf("at READY's rise |OUT - IN| is %0.2f mV (IN %0.3f V, %s mode)",
                      1.0e3 * ((OUT > IN) ? OUT - IN : IN - OUT), IN, BFAST ? "fast" : "low-power"));
    end
    if (READY === 1'b0 && rdy === 1'b1) begin
      if (MODE !== BFAST) n_ready_mode_fall++;
      if (BIASOK === 1'b0) n_ready_bias_fall++;
      if (MODE === BFAST && BFAST === CFAST && !in_reset() && BIASOK === 1'b1) begin
        n_ready_fall_inner++;
        // R8
        fail("READY fell with MODE equal to the state, RST_N, EN and BIASOK high");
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

  function automatic real max3(input real a, input real b, input real c);
    real m;
    m = (a > b) ? a : b;
    return (m > c) ? m : c;
  endfunction

  // wait for READY until the latest time the specification allows (R5, H3), then look at the state.
  // A MODE move reaches the applied mode through two synchroniser flops and the applied mode's
  // register (PIPE, with a clock's margin), after a release too; the state then passes through at
  // most two mixed states (a change caught while another one runs) to the final state for MODE. Once
  // in that state, entered after the pipeline has run dry, and with BIASOK's and the release's two
  // flops through, HOLD is due W clocks later and READY N clocks after HOLD's fall; half a clock of
  // margin. A wait begins with BIASOK high and reset released.
  // the latest time by which the state is final for mode m, with BIASOK's and the release's two flops
  // through
  function automatic real due_base(input logic m);
    real t_in;
    t_in = (t_mode > t_rel) ? t_mode : t_rel;
    if ({BFAST, CFAST} == {m, m} && t_final >= t_in + PIPE * TCLK)
      return max3(t_final, t_bias_rise + 2.0 * TCLK, t_rel + 2.0 * TCLK);
    else
      return max3(t_in + (PIPE + 2.0 * mix_clks) * TCLK, t_bias_rise + 2.0 * TCLK, t_rel + 2.0 * TCLK);
  endfunction

  task automatic wait_ready(input string what);
    real base, hold_due, deadline, t0;
    logic m;
    bit late, late_hold, first, over;
    #(2.0 * EPS);                 // the monitors have seen the last moves
    t0 = $realtime;
    late = 1'b0;
    late_hold = 1'b0;
    over = 1'b0;
    first = 1'b1;                 // a READY already high at the start has no rise to judge
    while (!over) begin
      m = MODE;
      base = due_base(m);
      if (HOLD === 1'b1) begin
        hold_due = base + (wake_for(m) + 0.5) * TCLK;
        deadline = hold_due + count_for(m) * TCLK;
        if ($realtime > hold_due) late_hold = 1'b1;
      end else begin
        deadline = ((base > t_hold_fall) ? base : t_hold_fall) + (count_for(m) + 0.5) * TCLK;
      end
      late = ($realtime > deadline && !(first && READY === 1'b1));
      over = late || late_hold || READY === 1'b1;
      first = 1'b0;
      if (!over) begin
        @(posedge CLK or READY or HOLD or BFAST or CFAST or BIASOK or RST_N or EN or MODE);
        #(2.0 * EPS);
      end
    end
    check(!late_hold, $sformatf("%s: HOLD not low by the end of its count, %0.1f clocks after the wait began",
                                what, ($realtime - t0) / TCLK));
    check(!late, $sformatf("%s: READY not high by the end of its count, %0.1f clocks after the wait began (READY %b)",
                           what, ($realtime - t0) / TCLK, READY));
    // a late HOLD or READY: wait a while longer for it, so that the next case starts from a settled state
    if (late || late_hold)
      while (READY !== 1'b1 && $realtime < t0 + 2.0 * (lp_clks + fast_clks + wake_lp_clks + wake_fast_clks) * TCLK)
        @(posedge CLK or READY);
    check({BFAST, CFAST} == {MODE, MODE} && HOLD === 1'b0,
          $sformatf("%s: settled in (BFAST, CFAST) %b%b with MODE %b, HOLD %b", what, BFAST, CFAST, MODE, HOLD));
  endtask

  // wait for HOLD's fall until the latest time its count allows (H3), then for the state that MODE
  // asks (a MODE move caught as HOLD fell runs through after it); READY is not waited for. A wait
  // begins with BIASOK high and reset released.
  task automatic wait_hold(input string what);
    real due, t0;
    bit late, over;
    #(2.0 * EPS);
    t0 = $realtime;
    late = 1'b0;
    over = 1'b0;
    while (!over) begin
      due = due_base(MODE) + (wake_for(MODE) + 0.5) * TCLK;
      late = (HOLD === 1'b1 && $realtime > due);
      over = late || HOLD === 1'b0;
      if (!over) begin
        @(posedge CLK or HOLD or BFAST or CFAST or BIASOK or RST_N or EN or MODE);
        #(2.0 * EPS);
      end
    end
    check(!late, $sformatf("%s: HOLD not low by the end of its count, %0.1f clocks after the wait began",
                           what, ($realtime - t0) / TCLK));
    if (late) while (HOLD !== 1'b0 && $realtime < t0 + 2.0 * (wake_lp_clks + wake_fast_clks) * TCLK)
      @(posedge CLK or HOLD);
    wait_state({MODE, MODE});
  endtask

  // the state final for mode m with HOLD low, READY not waited for (used between the shutdown cases,
  // which then begin during the settling count)
  task automatic settle_fin(input logic m);
    if (!(HOLD === 1'b0 && MODE === m && {BFAST, CFAST} == {m, m})) begin
      MODE = m;
      wait_hold("settling between cases");
    end
  endtask

  // the end of a shutdown case: READY waited for after a wake into fast mode (a few clocks) or when
  // full is set; else HOLD's fall and the state (the low-power count, 240 clocks of the model, is
  // waited for in a few cases only: the bench's run time)
  task automatic wake_end(input bit full, input string what);
    if (full || MODE === 1'b1) wait_ready(what);
    else wait_hold(what);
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

  // EN low for w, then high: at its fall HOLD rises and BFAST, CFAST, READY fall in the same step
  task automatic en_pulse(input real w);
    EN = 1'b0;
    #(EPS * 2.0);
    check(HOLD === 1'b1 && BFAST === 1'b0 && CFAST === 1'b0 && READY === 1'b0,
          $sformatf("EN fell: HOLD %b, BFAST %b, CFAST %b, READY %b in its time step", HOLD, BFAST, CFAST, READY));
    #(w - EPS * 2.0);
    EN = 1'b1;
  endtask

  // from the release, HOLD stands for n clocks at least: looked at every clock
  task automatic hold_stands(input int n, input string what);
    repeat (n) begin
      @(posedge CLK);
      #(TCLK / 4.0);
      check(HOLD === 1'b1 && READY === 1'b0, $sformatf("%s: HOLD %b READY %b", what, HOLD, READY));
    end
  endtask

  // wait until HOLD has stood for n clocks of the wake and the state is s (a wake with HOLD still high)
  task automatic wait_wake(input logic [1:0] s, input int n);
    wait_state(s);
    repeat (n) @(posedge CLK);
    #(rclk(0.1, 0.9));
    check(HOLD === 1'b1 && {BFAST, CFAST} == s,
          $sformatf("the wake's hold in %b not caught: HOLD %b, state %b%b", s, HOLD, BFAST, CFAST));
  endtask

  // ---------------------------------------------------------------- the cases
  initial begin : main
    real w;
    int i, n;
    mix_clks = u_seq.MIX_CLKS;
    fast_clks = u_seq.FAST_CLKS;
    lp_clks = u_seq.LP_CLKS;
    wake_fast_clks = u_seq.WAKE_FAST_CLKS;
    wake_lp_clks = u_seq.WAKE_LP_CLKS;
    $display("meiba_seq_tb: MIX_CLKS %0d, FAST_CLKS %0d, LP_CLKS %0d, WAKE_FAST_CLKS %0d, WAKE_LP_CLKS %0d (from the instance), seed %0d",
             mix_clks, fast_clks, lp_clks, wake_fast_clks, wake_lp_clks, seed);
    IN = 0.25;
    MODE = 1'b0; BIASOK = 1'b1; RST_N = 1'b1; EN = 1'b1;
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

    // The shutdown cases (10-17) wait for READY after a wake into fast mode and in a few wakes into
    // low power; else for HOLD's fall and the final state, and the next step then comes during the
    // settling count (READY low).

    // 10: EN low during a mode change (in the mixed state), during the settling count (READY low)
    //     and with READY high, each way; low for a fraction of a clock or a few clocks; the wake
    //     then goes to the mode that MODE asks
    for (i = 0; i < 10; i++) begin
      logic to;
      to = (i % 2 == 0);
      if (i < 8) settle_fin(!to);
      else settle_in(!to);
      if (i < 4) case_name = "in the mixed state";
      else if (i < 8) case_name = "during the count";
      else case_name = "with READY high";
      case_name = $sformatf("EN low %s, MODE to %b", case_name, to);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      MODE = to;
      if (i < 4) wait_state(2'b01);
      else begin
        wait_state({to, to});
        if (i < 8) #(rclk(1.0, count_for(to) - 1.0));
        else wait_ready(case_name);
      end
      #(rclk(0.1, 0.9));
      en_pulse((i % 4 < 2) ? rclk(0.1, 0.9) : rclk(1.0, 6.0));
      wake_end(i == 5, case_name);
    end

    // 11: EN low during the wake, while HOLD stands: in the hold count into low power, in the wake's
    //     mixed state into fast mode, in the hold count of fast mode; then a wake to the end
    for (i = 0; i < 6; i++) begin
      logic to;
      to = (i % 3 != 0);
      settle_fin(to);
      case_name = (i % 3 == 0) ? "in the hold count into low power" :
                  (i % 3 == 1) ? "in the wake's mixed state into fast mode" : "in the hold count into fast mode";
      case_name = $sformatf("EN low during the wake, %s", case_name);
      #(rclk(0.1, 0.9));
      en_pulse(rclk(1.0, 4.0));
      if (i % 3 == 1) wait_wake(2'b01, 1);
      else wait_wake({to, to}, (wake_for(to) > 2) ? wake_for(to) / 2 : 0);
      en_pulse((i < 3) ? rclk(0.1, 0.9) : rclk(1.0, 6.0));
      wake_end(1'b0, case_name);
    end

    // 12: EN pulses shorter than a clock in each mode, at phases across the clock (a rise with CLK
    //     high gives the sequencer a clock edge at once): in fast mode with READY high, in low power
    //     the first with READY high, the rest during the count
    for (i = 0; i < 16; i++) begin
      logic from;
      from = (i < 8);
      if (from || i == 8) settle_in(from);
      else settle_fin(from);
      case_name = $sformatf("EN pulse %0d shorter than a clock in mode %b", i % 8, from);
      IN = pick_in();
      #(rclk(0.0, 1.0));
      en_pulse(rclk(0.05, 0.95));
      wake_end(1'b0, case_name);
    end

    // 13: EN low with BIASOK low (IREF absent): BIASOK lost before EN's fall, or during the
    //     shutdown; EN back with BIASOK still low (HOLD stands as long as BIASOK is low), BIASOK back
    //     a few clocks after EN or with it, or flickering during the hold count; each mode
    for (i = 0; i < 8; i++) begin
      logic to;
      to = (i % 2 == 0);
      settle_fin(!to);
      case_name = (i < 2) ? "BIASOK lost before EN's fall, back long after EN's rise" :
                  (i < 4) ? "BIASOK lost in shutdown, back a few clocks after EN's rise" :
                  (i < 6) ? "BIASOK lost in shutdown, back with EN" :
                            "BIASOK back after EN, flickering during the hold count";
      case_name = $sformatf("EN low with BIASOK low: %s, MODE to %b", case_name, to);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      if (i < 2) begin
        BIASOK = 1'b0;
        #(rclk(0.5, 3.0));
      end
      EN = 1'b0;
      #(rclk(0.5, 2.0));
      MODE = to;
      BIASOK = 1'b0;
      #(rclk(1.0, 4.0));
      if (i >= 4 && i < 6) begin
        EN = 1'b1;
        BIASOK = 1'b1;
      end else begin
        EN = 1'b1;
        if (i < 2) hold_stands(wake_lp_clks + wake_fast_clks + mix_clks + 8, "BIASOK low after the wake began");
        else hold_stands(2, "BIASOK low after the wake began");
        #(rclk(0.1, 0.9));
        BIASOK = 1'b1;
        if (i >= 6) begin
          repeat (4) begin
            #(rclk(2.0, wake_for(to) / 2.0 + 2.0));
            BIASOK = 1'b0;
            #(rclk(2.0, 5.0));
            BIASOK = 1'b1;
          end
        end
      end
      wake_end(i == 1, case_name);
    end

    // 14: EN and MODE moving in the same clock: in the same time step, MODE a fraction of a clock
    //     before or after; at EN's fall (MODE changed in shutdown) and at its rise; in the last
    //     two of each eight, MODE back within the next clock as the wake begins
    for (i = 0; i < 16; i++) begin
      logic to;
      real d;
      to = (i % 2 == 0);
      settle_fin(!to);
      d = (i % 8 < 2) ? 0.0 : (i % 8 < 4) ? rclk(0.05, 0.95) : (i % 8 < 6) ? -rclk(0.05, 0.95) : 0.0;
      case_name = $sformatf("EN %s and MODE to %b in the same clock (MODE %0.2f clocks after EN)",
                            (i < 8) ? "falling" : "rising", to, d / TCLK);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      if (i < 8) begin
        // EN's fall with MODE's move
        if (d < 0.0) begin MODE = to; #(-d); EN = 1'b0; end
        else if (d > 0.0) begin EN = 1'b0; #(d); MODE = to; end
        else begin EN = 1'b0; MODE = to; end
        #(rclk(1.0, 3.0));
        EN = 1'b1;
      end else begin
        // EN's rise with MODE's move (MODE moves on the shutdown side or the waking side)
        EN = 1'b0;
        #(rclk(1.0, 3.0));
        if (d < 0.0) begin MODE = to; #(-d); EN = 1'b1; end
        else if (d > 0.0) begin EN = 1'b1; #(d); MODE = to; end
        else begin EN = 1'b1; MODE = to; end
      end
      if (i % 8 >= 6) begin
        #(rclk(0.1, 0.9));
        MODE = !to;
      end
      wake_end(1'b0, case_name);
    end

    // 15: RST_N during the wake: in its hold count and in its mixed state; RST_N low over EN's
    //     rise, released before it, after it, or in the same time step
    for (i = 0; i < 10; i++) begin
      logic to;
      to = (i % 2 == 0);
      settle_fin(!to);
      case_name = (i < 2) ? "RST_N low in the wake's hold count" :
                  (i < 4) ? "RST_N low in the wake's mixed state (wake into fast)" :
                  (i < 6) ? "RST_N low over EN's rise, released after it" :
                  (i < 8) ? "RST_N low in shutdown, released before EN's rise" :
                            "RST_N and EN released in the same time step";
      case_name = $sformatf("%s, MODE %b", case_name, to);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      if (i < 4) begin
        // the mixed state of a wake is one into fast mode: MODE high for it, to its mode after
        MODE = (i < 2) ? to : 1'b1;
        en_pulse(rclk(1.0, 3.0));
        if (i < 2) wait_wake({to, to}, (wake_for(to) > 2) ? wake_for(to) / 2 : 0);
        else wait_wake(2'b01, 1);
        RST_N = 1'b0;
        #(rclk(0.5, 3.0));
        RST_N = 1'b1;
        MODE = to;
      end else begin
        MODE = to;
        EN = 1'b0;
        #(rclk(0.5, 2.0));
        RST_N = 1'b0;
        #(rclk(0.5, 2.0));
        if (i < 6) begin
          EN = 1'b1;
          #(rclk(0.5, 3.0));
          RST_N = 1'b1;
        end else if (i < 8) begin
          RST_N = 1'b1;
          #(rclk(0.5, 3.0));
          EN = 1'b1;
        end else begin
          RST_N = 1'b1;
          EN = 1'b1;
        end
      end
      wake_end(1'b0, case_name);
    end

    // 16: MODE moved during the wake's hold: the hold count restarts and HOLD clears in the new mode
    for (i = 0; i < 4; i++) begin
      logic to;
      to = (i % 2 == 0);
      settle_fin(!to);
      case_name = $sformatf("MODE to %b during the wake's hold (%s)", to, (i < 2) ? "in its count" : "in its last clocks");
      IN = pick_in();
      #(rclk(0.1, 0.9));
      en_pulse(rclk(1.0, 3.0));
      // the count's last clocks: three before its end, so that the move (two flops) comes before it
      wait_wake({!to, !to}, (i < 2) ? wake_for(!to) / 2 : ((wake_for(!to) > 3) ? wake_for(!to) - 3 : 0));
      MODE = to;
      wake_end(1'b0, case_name);
    end

    // 17: a long shutdown with CLK running and MODE moving in it, then the wake, each mode
    for (i = 0; i < 2; i++) begin
      logic to;
      to = (i == 0);
      settle_fin(!to);
      case_name = $sformatf("long shutdown, MODE moving in it, wake into %b", to);
      IN = pick_in();
      #(rclk(0.1, 0.9));
      EN = 1'b0;
      repeat (6) begin
        #(rclk(2.0, 20.0));
        MODE = !MODE;
      end
      MODE = to;
      #(rclk(2.0, 20.0));
      EN = 1'b1;
      wake_end(1'b1, case_name);
    end

    #(3.0 * TCLK);
    $display("meiba_seq_tb: %0d checks, %0d rises of READY", checks, ready_rises);
    $display("meiba_seq_tb: coverage: %0d mixed states, %0d of them left back to the state they began in",
             n_mixed, n_mixed_back);
    $display("meiba_seq_tb: coverage: %0d resets in the mixed state, READY fell %0d times by MODE and %0d by BIASOK",
             n_reset_mixed, n_ready_mode_fall, n_ready_bias_fall);
    $display("meiba_seq_tb: coverage: HOLD cleared %0d times into fast mode and %0d into low power",
             n_hold_fall_fast, n_hold_fall_lp);
    $display("meiba_seq_tb: coverage: EN fell %0d times in the mixed state, %0d with HOLD high, %0d with READY high; RST_N fell %0d times with HOLD high; %0d rises of EN with CLK high",
             n_en_fall_mixed, n_en_fall_hold, n_en_fall_ready, n_rst_fall_hold, n_runt);
    $display("meiba_seq_tb: clocks with BFAST 1 and CFAST 0: %0d", n_bad_clocks);
    $display("meiba_seq_tb: note: READY fell %0d times with MODE equal to the state, RST_N, EN and BIASOK high",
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
