`timescale 1ns / 1ps
// meiba_seq: the mode sequencer of the MEIBA buffer (hand-written, synthesisable SystemVerilog).
//
// Ports
//   CLK     1 MHz; gated by EN at the entry (the kit's clock gate u_en_cg) before every flop and the
//           inner clock gate, so that nothing here toggles in shutdown
//   RST_N   asynchronous reset, active low
//   EN      1 on, 0 shutdown (ENB from meiba_ctl), asynchronous; low, it resets every flop as RST_N
//           low does
//   MODE    the mode pin (1 fast, 0 low power), asynchronous; two flops synchronise it
//   BIASOK  1 while the bench reference IREF is present (leaf meiba_biasok), asynchronous
//   BFAST   bias range of the core (1 fast)
//   CFAST   compensation of the core (1 fast: the low-power Miller section switched out)
//   HOLD    1 while the core's output devices are held (X at VDD, MON off, OUT high-impedance)
//   READY   1 once the applied mode has settled
//
// Behaviour
//   - Reset is RST_N AND EN. At reset BFAST, CFAST and READY fall and HOLD rises at once, with no
//     clock: the low-power mode applied, the output held. While EN is low the clock is stopped as
//     well (u_en_cg, at the entry) and every flop is held in reset; in that state each flop's next value is
//     its reset value, the synchronisers' first flops (m1, k1) apart, so a runt clock edge at EN's
//     change moves nothing.
//   - The wake, after reset: while HOLD stands, the state machine below moves BFAST and CFAST to the
//     mode that the synchronised MODE asks (CFAST first into fast mode), so that the output is
//     released in the target mode. HOLD clears after a count of WAKE_FAST_CLKS (target fast) or
//     WAKE_LP_CLKS (target low power) clocks, counted while the synchronised BIASOK is high, the state
//     is final for the target and the target equals MODE's second flop; a change of any of them
//     restarts the count. Once cleared, HOLD stays low until the next reset.
//   - The core only passes through one mixed state, BFAST = 0 with CFAST = 1, which the loop-gain
//     bench shows stable at every corner (row pm_mixed); the other one (BFAST = 1, CFAST = 0) is
//     unstable (row pm_mixed_other) and is never entered. Into fast mode CFAST moves first and
//     BFAST follows MIX_CLKS clocks later; out of it BFAST falls first and CFAST follows.
//     A reset drops both at once.
//   - READY falls combinationally whenever MODE differs from the mode being applied (so with no
//     clock edge), at reset, and two clocks after BIASOK falls; it stays low while the synchroniser
//     holds a MODE level other than the applied one (a short MODE pulse already caught).
//   - READY rises after a settling count in the final state: FAST_CLKS or LP_CLKS clocks, set so that
//     READY comes at least twice the settling measured on the follow bench. The count starts only
//     once HOLD has cleared (the output's release), so READY is low while HOLD is high; it advances
//     only while the synchronised BIASOK is high, and a BIASOK fall clears it. The hold count and the
//     settling count share one counter: the settling count starts from zero at HOLD's fall.
//
// Clock gating
//   Once the output is released and the applied mode is reached and counted (idle: HOLD low, the
//   count done, BIASOK's flops high, the state final for the target and the target equal to MODE's
//   second flop), no register but the synchronisers (m1, m2, k1, k2) can change at a clock edge:
//   every other one is clocked through the kit's latch-based clock gate sg13g2_lgcp_1, enabled while
//   not idle. Idle is never true while HOLD is high. Each gated register's next value when idle is
//   its own (tgt <= m2 with tgt = m2; no branch of the state and count processes is taken), so the
//   ports behave as without the gate. The gate's latch is transparent while CLK is low and takes the
//   enable at CLK's rise. Synthesis and simulation see the same cell: the flow as the kit's cell
//   (Liberty), Icarus from the kit's verilog model (sg13g2_stdcell.v, sg13g2_udp.v).
module meiba_seq #(
  parameter int unsigned MIX_CLKS  = 4,    // clocks in the mixed state: the compensation switch settles
  // READY comes at least twice the settling after MODE's edge (bench follow, chg_settle_us, worst
  // over the corners: 8.5 us into fast mode; into low power 41 us on the first core, 102 us on
  // stage 4's extracted core at slow and 70 C, where MONB's gate is let down slowly and the
  // low-power tail is a third smaller: doc/failures.md F11); the edge reaches the final state
  // after 2-3 clocks of synchronising and MIX_CLKS in the mixed state
  parameter int unsigned FAST_CLKS = 12,   // READY 19.5 us after MODE's edge into fast mode
  parameter int unsigned LP_CLKS   = 240,  // READY 247.5 us after MODE's edge into low power (was 90)
  // the wake's hold, at least 1 each: HOLD clears this many clocks after the synchronised BIASOK
  // with the state final for the target; set from the wake's bias settling (the bias and Y's return
  // before X is released)
  parameter int unsigned WAKE_FAST_CLKS = 8,   // target fast
  parameter int unsigned WAKE_LP_CLKS   = 40   // target low power
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic EN,
  input  logic MODE,
  input  logic BIASOK,
  output logic BFAST,
  output logic CFAST,
  output logic HOLD,
  output logic READY
);
  localparam int unsigned MAXS = (LP_CLKS > FAST_CLKS) ? LP_CLKS : FAST_CLKS;
  localparam int unsigned MAXW = (WAKE_LP_CLKS > WAKE_FAST_CLKS) ? WAKE_LP_CLKS : WAKE_FAST_CLKS;
  localparam int unsigned MAXC = (MAXS > MAXW) ? MAXS : MAXW;
  localparam int unsigned CW = $clog2(MAXC + 1);
  localparam int unsigned MW = $clog2(MIX_CLKS + 1);

  // reset: RST_N or EN low, asynchronous
  wire arst_n = RST_N & EN;

  logic m1, m2;          // MODE through two flops
  logic k1, k2;          // BIASOK through two flops
  logic tgt;             // the mode being applied, taken from the synchronised MODE
  logic [MW-1:0] dwell;  // clocks spent in the mixed state
  logic [CW-1:0] cnt;    // the hold count while HOLD stands, then the settling count
  logic released;        // the hold count has ended: HOLD is low
  logic done;            // the settling count has reached its end

  // the state is the pair (BFAST, CFAST): (0,0) low power, (0,1) mixed, (1,1) fast
  wire in_final = tgt ? (BFAST & CFAST) : (~BFAST & ~CFAST);
  wire [CW-1:0] cnt_end = tgt ? CW'(FAST_CLKS) : CW'(LP_CLKS);
  wire [CW-1:0] wake_end = tgt ? CW'(WAKE_FAST_CLKS) : CW'(WAKE_LP_CLKS);

  // the output is held until the hold count has ended
  assign HOLD = ~released;

  // the clock at the entry, stopped while EN is low (X1): the kit's latch-based gate, whose latch is
  // transparent while CLK is low, so that an EN change never cuts a clock pulse short; a gated cell
  // here and not an AND in meiba_ctl keeps the gating digital in the d_cosim view too
  wire cki;
  sg13g2_lgcp_1 u_en_cg (.GCLK(cki), .CLK(CLK), .GATE(EN));

  // the clock of every register but the synchronisers, stopped while nothing can move
  wire idle = released & done & k2 & in_final & ~(tgt ^ m2);
  wire clk_en = ~idle;
  wire gclk;
  sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(cki), .GATE(clk_en));

  always_ff @(posedge cki or negedge arst_n) begin
    if (!arst_n) begin
      m1 <= 1'b0; m2 <= 1'b0;
      k1 <= 1'b0; k2 <= 1'b0;
    end else begin
      m1 <= MODE;   m2 <= m1;
      k1 <= BIASOK; k2 <= k1;
    end
  end

  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      tgt <= 1'b0;
      BFAST <= 1'b0;
      CFAST <= 1'b0;
      dwell <= '0;
    end else begin
      tgt <= m2;
      if (tgt && !CFAST) begin                // low power -> mixed: CFAST first
        CFAST <= 1'b1;
        dwell <= '0;
      end else if (!tgt && BFAST) begin       // fast -> mixed: BFAST first
        BFAST <= 1'b0;
        dwell <= '0;
      end else if (CFAST && !BFAST) begin     // in the mixed state
        if (dwell == MW'(MIX_CLKS - 1)) begin
          if (tgt) BFAST <= 1'b1;             // -> fast
          else     CFAST <= 1'b0;             // -> low power
          dwell <= '0;
        end else begin
          dwell <= dwell + 1'b1;
        end
      end
    end
  end

  // the hold count, then the settling count: both cleared by a new target, by leaving the final
  // state and by BIASOK low; the hold count's end releases the output (for good, until a reset) and
  // starts the settling count from zero
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      cnt <= '0;
      released <= 1'b0;
      done <= 1'b0;
    end else if (!in_final || !k2 || (tgt != m2)) begin
      cnt <= '0;
      done <= 1'b0;
    end else if (!released) begin
      if (cnt == wake_end - 1'b1) begin
        released <= 1'b1;
        cnt <= '0;
      end else begin
        cnt <= cnt + 1'b1;
      end
    end else if (!done) begin
      if (cnt == cnt_end - 1'b1) done <= 1'b1;
      cnt <= cnt + 1'b1;
    end
  end

  // combinational fall: MODE against the applied mode, with no clock; and no rise while a change is
  // still in the synchroniser (a MODE pulse that m1 caught and that has ended already)
  assign READY = done & k2 & ~(MODE ^ tgt) & ~(m1 ^ tgt) & ~(m2 ^ tgt);
endmodule
