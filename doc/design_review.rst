MEIBA design review table
=========================

Each finding of the reviews of the plan and of the first circuit, by its number: the failing case, its
severity, the fix or the reason it stays open, the row or run that covers it, and its state. The
findings are those of the plan review (R1-R9), the second review's cases (S1-S5), the review of the
first circuit (V1-V5), the review of the revised plan (T1-T5) and the review of the plan for stages 4
and 5 (U1-U5; U5 belongs to stage 5, the drawn leaves, and is open with that reason), the review of
stage 4 (W1, W3 here; W2, W4 and W5 belong to stage 5) and the review of the plan for stages 4b and 5
(X1-X4, M1, M2 here; X5 and M3 belong to stage 5).

Runs named here, all of 2026-12-25 but run N:

- **Run N**: ``signoff sim signoff/meiba.toml wake --corner tt --at mode=1 --at load=4 --at
  vin=0.15,0.35`` on commit a8f1c4d (2026-12-26): the wake bench into fast mode at 1 Mohm with 5 pF.
- **Run H**: ``.ci/run`` (``make test``) on a clean clone of commit 1b1f51e with an empty HOME (stage
  4b): ``signoff run signoff/meiba.toml`` 47 of 51 items passed, the open ones wake_excursion_lp and
  glitch_to_lp (stage 4b) beside stage 4's two; make test stopped there. THD at the skew corners by
  ``signoff sim signoff/meiba_crossings.toml thd`` on the same commit. Extracted core, meiba_ctl and
  meiba_biasok schematics, the sequencer through d_cosim, or at transistor level in iq and off.
- **Run I**: ``.ci/run`` on a clean clone of commit 1aaad00, the same circuit with stage 4b's pending
  rows: the whole sign-off on each configuration (the redrawn core's LVS, the crossings, the faults).

- **Run G**: ``make test`` on commit af7a3ca (stage 4): ``signoff run signoff/meiba.toml`` SIGNOFF
  OPEN, 37 of 39 rows met, the two open rows (iq_fast_aim, glitch_to_fast) on the pending list with
  their attempt records, the three planted faults caught; ``signoff run signoff/meiba_core.toml``
  SIGNOFF PASS (the redrawn core: DRC, LVS, extraction, ugf_core, the layout fault);
  ``signoff run signoff/meiba_crossings.toml`` SIGNOFF PASS. Every row on the extracted core; the
  iq bench takes the sequencer at transistor level (its routed netlist), the other transistor
  benches its RTL through d_cosim.

- **Run F**: ``make test`` on commit 5962a1b: ``signoff run signoff/meiba.toml`` SIGNOFF PASS, 32 of
  32 rows met and the three planted faults of that configuration caught; every row on the extracted
  core with meiba_ctl and meiba_biasok as schematics and the sequencer's RTL through d_cosim (signoff
  labels those rows "on the schematic"); the model, logic and flow command benches.
  ``signoff run signoff/meiba_core.toml`` SIGNOFF PASS (DRC, LVS, extraction, ugf_core, layout
  fault). The closing figures of doc/datasheet.md.
- **Run X**: ``signoff run signoff/meiba_crossings.toml`` on commit 707fd44: SIGNOFF PASS.
- **Run E**: ``signoff run signoff/meiba.toml`` on commit fffdfdd. Every row on the **extracted** core
  (meiba_core drawn in layout/meiba_core.tcl, extracted by Magic, capacitance only); meiba_ctl stays a
  schematic, so signoff labels the rows whose benches include it (drive, iq, noise, thd, follow,
  offset) "on the schematic". The circuit and benches are unchanged since that commit.
- **Run C**: ``signoff run signoff/meiba_core.toml`` on commit 6a8d321: DRC (the kit's KLayout deck),
  LVS (Magic and netgen, 48 devices and 8 ports), extraction, ugf_core, and the layout fault.
- **Run S**: ``signoff run signoff/meiba.toml`` on commit d9b40ca: **schematic**, the leaves with their
  estimated wire loads, before the core was drawn.
- **Crossings**: ``make crossings`` on the tree of commit 6a8d321, extracted core (doc/crossings.md).
- **Scratch sweeps**: flat ngspice decks of the benches at the three corners on edited copies of the
  leaves' netlists, commit cb4bb3d (doc/failures.md F6); not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 18 8 30 27 12

   * - #
     - finding and failing case
     - severity
     - fix or reason
     - covered by
     - state
   * - R1
     - MON's gate loads the Miller node Y: a scaled mirror copy puts 3-10 pF on Y and pulls p2 under
       the UGF at 300 pF.
     - serious
     - MON is its own device (6u + 232u, L 0.5u, moderate inversion), not a mirror copy; the MIM
       bottom plates sit off Y (top plates on Y in the layout). C_Y of the extracted core: 104.6 fF of
       wiring (31.8 fF to VSS, 14.4 fF each to CR and CL) from ``signoff extract
       signoff/meiba_core.toml`` on 6a8d321, plus the gates of MON (0.40 pF) and MA2 (0.06 pF) at tt
       (operating-point probe, schematic view): about 0.6 pF, 0.07 Cc, under the plan's 0.15 Cc.
     - ugf_fast 3.60 MHz worst (slow) and pm_fast 56.7 deg worst (fast, 300 pF, 100 ohm), run E
     - closed, extracted
   * - R2
     - THD budget miscounted: the loop gain at 20 kHz into 100 ohm is 31-35 dB, not 38 dB.
     - serious
     - Output stage balanced so that the sink and source halves need like Y excursions (MON wide,
       MA6 20u: lower A_Y), gm1 raised, Cc 8.9 pF; doc/failures.md F3 and F6. Loop gain at 20 kHz
       into 100 ohm stays under the 40 dB budget (t20k_db 35.3 dB at tt, 36.1 at slow, 29.2 at fast:
       ``signoff sim signoff/meiba.toml loopgain --at cload=5p --at rload=100``, extracted core of
       fffdfdd); the row is met through the balance, not the loop gain.
     - thd_fast -58.40 dB at slow (limit -55), run E; stretch row thd_corners: tt -56.05, fast
       -49.78 dB, run E
     - binding row met with 3.4 dB; fast corner open (see V2)
   * - R3
     - Sink headroom and node levels: Y ceiling at the fast corner; D and the aux tail near VSS in low
       power at 70 C.
     - serious
     - MON at L 0.5u (lower Vt) and the pair's n-well at VDD; mirror and MON sections switched by
       BFAST so that D rises in low power (F4). The levels bench prints D, Y, X, AS, TAIL and MA6's Vsd
       per mode at every corner.
     - drive_sink 1.070 mA worst (fast), run E, and 1.069 mA at ff_lv_hot (crossings); follow_lp
       1.93 mV worst (fast, 70 C), run E; level_as_lp 0.124 V worst; level_as_fast 0.055 V at slow
       (stretch, see V3)
     - closed, extracted; AS in fast mode printed (V3)
   * - R4
     - Low-power compensation: gm1 falls only 26x, PM 30-44 deg.
     - serious
     - Per-branch mode ratios; Cc_LP (four 38.5u MIM units, 8.9 pF) and Rc_LP (21 kohm) switched in by
       CFAST.
     - pm_lp 83.4 deg worst (fast, 300 pF, 7 kohm, 0 C), run E; 79.9 deg worst at the crossings
     - closed, extracted
   * - R5
     - The aux amplifier's pole-zero doublet at the crossover.
     - serious
     - Aux tail 25 uA fast; CBAT 0.54 pF (19u MIM). The plan asked CBAT >= 4 C_X; C_X of the extracted
       core is 46.4 fF of wiring plus MOP's gate (0.16 pF at tt), so CBAT is about 2.6 C_X. The phase
       margin rose as CBAT fell (26u 49.6, 22u 53.8, 19u 54.6 deg at the fast corner, scratch sweeps,
       F6), so the measured row stands in for the plan's ratio.
     - pm_fast and pm_lp as above, run E
     - closed, extracted
   * - R6
     - The model can't match settling with one pole (damping 0.5-0.57).
     - serious
     - The model takes p2 (or UGF and PM) at 300 pF, 1 kohm as a second pole: stage 3.
     - model_settle (pending)
     - open, not built
   * - R7
     - Mode changes glitch OUT; READY is a blind timer.
     - serious
     - follow prints glitch_mv: 19-28 mV into fast mode and 205-311 mV into low power over the corners
       (run E, extracted core). The sequencer, READY and BIASOK are stage 3; MODE has its weak
       pull-down in meiba_ctl.
     - follow's glitch_mv, run E; ready_fast and ready_lp (pending). Stage 4 (see U2's neighbour
       rows below and doc/failures.md F11): glitch_to_lp 45.0 mV worst, glitch_to_fast 117.6-119.8
       mV, run G
     - sequencer closed (stage 3); the jump into low power met, into fast mode open (pending)
   * - R8
     - Low-power window edges untested; source current limited.
     - serious
     - follow's plateaus reach 0.15 and 0.35 V in both modes; VCP from a replica of MA5/MA6 at the
       same density in each mode.
     - follow_lp 1.93 mV and follow_fast 0.70 mV worst, run E; follow at the four crossings, 2.17 mV
       worst
     - closed, extracted
   * - R9
     - Noise and offset of a weak-inversion mirror.
     - moderate
     - Mirror cascoded, moderate inversion, 56 um2 a side; common-centroid pair in the layout.
     - noise_fast 22.85 nV/rtHz worst (fast), offset_sigma 0.879 mV (30 samples, untrimmed), run E;
       noise_fast_stretch missed (22.85 against 20)
     - limit met; noise stretch open (pending)
   * - S1
     - Phase margin measured only at rest, never at 1 mA.
     - serious
     - loopgain solves the operating point at IN = 0.15, 0.25 and 0.35 V and prints the least margin.
     - pm_fast, pm_lp, pm_mixed, run E
     - closed
   * - S2
     - READY rows pass with a dead amplifier (IN at 0.25 V).
     - serious
     - The follow bench changes mode with IN at 0.35 V and again at 0.15 V, through the sequencer;
       ready_err_mv is the larger \|OUT-IN\| at READY's rise.
     - ready_fast 0.70 mV, ready_lp 1.93 mV worst, run F
     - closed
   * - S3
     - No bench shows the sequencer's mixed state stable.
     - serious
     - loopgain takes bfast and cfast apart from mode; BFAST = 0 with CFAST = 1 chosen.
     - pm_mixed 61.1 deg worst, run E; the other state, pm_mixed_other, -18.3 deg at the fast corner
       (stretch row, printed: the sequencer must never enter it)
     - closed for the chosen state
   * - S4
     - Rows required on the extracted layout judged on the schematic.
     - serious
     - The core drawn (layout/meiba_core.tcl); meiba_core is the listed cell of signoff/meiba.toml
       with its layout key, so every row simulates the extracted core; signoff/meiba_core.toml judges
       DRC, LVS and extraction. Run E's notes name only meiba_ctl as "simulated from the SPICE netlist".
     - run C: DRC, LVS, pex and ugf_core pass (ugf_core 3.61 MHz at slow); run E
     - closed
   * - S5
     - READY stays high 2-3 us after MODE changes.
     - serious
     - rtl/meiba_seq.sv: READY = count done AND synchronised BIASOK AND MODE equal to the applied mode
       (combinational, no clock edge), and low while the synchroniser holds another level. The logic
       bench checks the fall in the same time step (R1) and no rise behind a caught pulse (R8); the
       planted fault seq_ready_no_mode_compare is caught.
     - logic_bench 0 failures, run F; fault caught, run F
     - closed
   * - V1
     - pm_fast 45.03 deg (fast, 300 pF, 1 kohm) and thd_fast -55.07 dB (slow): no margin for layout.
     - serious
     - MA6 20u, MONA 6u, CBAT 0.54 pF (doc/failures.md F6, with its attempts).
     - Run S (schematic): pm_fast 54.6 deg, pm_lp 83.5 deg, thd_fast -58.27 dB at slow, iq 258.4 uA
       (fast) and 5.09 uA (low power) at tt. Run E (extracted): pm_fast 56.7, pm_lp 83.4 deg,
       thd_fast -58.40 dB
     - closed: margins of the issue (pm >= 50 deg, thd <= -58 dB at slow) met on the schematic and
       extracted
   * - V2
     - THD -49.2 dB at the fast corner, h2 dominant; the slow-only row hides it.
     - serious
     - Stretch row thd_corners prints THD at every corner; row thd_crossings at the fast-transistor
       crossings. Cause: at ff 85 C Y rests near 0.20 V, with no room for M4 and MC4 both saturated,
       so R_Y falls to about 90 kohm. Six recorded attempts (lower VCN, narrow mirror, high-Vt MON,
       wide-swing VCN stack, self-cascoded mirror, pair-side cascodes; F6) each moved the miss to the
       slow corner or lost the typical corner.
     - thd_corners: -49.78 dB at fast, -56.05 tt, -58.40 slow, run E; crossings -49.42 (ff_wcs) and
       -51.08 dB (ff_lv_hot)
     - open (stretch): listed in pending with its figure
   * - V3
     - The aux tail node AS sits at 0.054 V at the slow corner (tail in triode).
     - moderate
     - Kept printed: MA1/MA2 are in weak inversion already and AS = D - Vgs_aux; raising D costs the
       sink headroom and the THD balance (F6). The rows it could hurt (drive, follow) hold at every
       corner and crossing.
     - level_as_fast 0.055 V at slow, 0.079 V at tt (stretch), run E
     - open (stretch): listed in pending
   * - V4
     - The review table belongs in doc/design_review.rst.
     - minor
     - This file; doc/review.md removed, docs/ moved to doc/.
     - this table
     - closed
   * - V5
     - rppd noise against 4kTR never checked; C_Y never printed.
     - moderate
     - Bench rnoise: Rc's rppd alone, its .noise density over sqrt(4kTR). C_Y and C_X of the extracted
       core in rows R1 and R5 above.
     - rc_noise_4ktr: ratio 1.00001-1.00002 at the three corners (5.57 nV/rtHz for 1.87 kohm at tt),
       run E
     - closed
   * - T1
     - With the sequencer in the buffer, .noise sees the reset state.
     - serious
     - The noise bench and loopgain take the core with BFAST and CFAST from their own sources; so do
       the model bench's block simulations. Transient benches run CLK from power-up and reach their
       mode through the sequencer (d_cosim).
     - noise_fast 22.85 nV/rtHz worst, pm_fast, pm_lp, model_settle, run F
     - closed
   * - T2
     - A fault patched into a leaf schematic alone moves no row once the core is drawn.
     - serious
     - Circuit faults patch meiba_ctl (a schematic: MODE's pull-down W and L swapped; since U4 the
       keeper's, which drive_sink no longer sees and row mode_follow catches) or the drawn
       core's leaf and layout script alike (core_monb_width_slip: MONB's W as its finger count). The
       latter moves the model's sink limit, which the model bench refits from the same faulted core
       (1.90 mA to 0.68 mA at tt, while model_settle stays met at 5.1 %: signoff sim of the model
       bench at tt on a copy of the tree with the patch applied, the circuit of af76a1f and the
       model bench as committed with this table), so model_settle can't catch it; drive_sink does.
     - [[fault]] ctl_pulldown_wl_swapped and core_monb_width_slip (signoff/meiba.toml),
       layout_inn_kelvin_to_out (signoff/meiba_core.toml): all caught, run F
     - closed
   * - T3
     - A linear model has no THD inside the signal window.
     - serious
     - model/meiba.sv holds the output stage's static curve per direction and the first stage's
       error against Y, fitted to a slow load sweep of the extracted core at each corner; project row
       thd_model holds the model's THD within 3 dB of the transistors before the long record
       (make thd-long) is published.
     - thd_model 1.31 dB worst (tt), run F
     - closed
   * - T4
     - READY stays high when IREF is lost after READY rose.
     - serious
     - xschem/meiba_biasok.sch (IREF's gate line against a weak PMOS threshold, squared by inverters);
       the sequencer counts only while BIASOK is high and a fall clears the count. The follow bench
       removes IREF for 10 us while READY is high.
     - biasok rows (trip at 1.12-3.26 uA at the sign-off corners), ready_iref_loss 1 at every corner, logic_bench, run F
     - closed
   * - T5
     - A Kelvin line from INN to OUT inside the core contradicts INN as a core port.
     - moderate
     - INN is drawn as a port of its own beside OUT; the level above joins them at the load.
     - run C: LVS matches 8 ports; the planted layout fault (a via joining INN to OUT) is caught by LVS
       ("the ports INN and OUT are shorted")
     - closed
   * - U1
     - Waking from shutdown with Y clamped to VSS: the aux pair drives X to its tail and MOP sources
       milliamps at every wake.
     - serious
     - Stage 4b (doc/datasheet.md, Shutdown and wake): in shutdown Y rides on OUT and D with it
       (MYO, MYD), X is held at VDD (MXH), MON's gates at VSS (MYZ, MGZ, the gate MGN/MGP open); at
       the wake the bias returns with HOLD high and Y tied to D, the sequencer clears HOLD a wake count
       after the synchronised BIASOK, and X is released last, with D - Y near 0 (F16).
     - wake_excursion_fast 40.0 mV worst (met at 100 ohm with 5 pF and 1 kohm with 300 pF), wake_excursion_lp 70.3 mV worst (missed at 1 Mohm with 5 pF, 4 of 36 cases; pending),
       wake_ready_err 2.64 mV worst: run H; into fast mode at 1 Mohm with 5 pF, which the rows do
       not run, 55.3 to 65.2 mV at tt, IN = 0.15 V (run N, failing; pending)
     - partly closed: the wake in order; the excursion at 1 Mohm with 5 pF in both modes open
   * - U2
     - The named route to 175 uA (MON narrowed, the mirror widened) costs drive_sink, level_as or
       THD; a lower rest current lowers p2 at 300 pF.
     - serious
     - Budget spent in the plan's order (doc/failures.md F10): the bias leaf from 10.1 to 5.6 uA
       (the VBP leg at 2.5 uA with the tail's 1:50 in a 3x PMOS diode in low power); the output's rest
       current cut apart from MON's sink size where THD allowed (MONB 190u, MA2 82u against 80u,
       MOP 104u, MA6 20.3u) with Cc 7.6 pF and Rc 1.3 kohm holding the loop gain and margin; the tails
       kept (they carry the source drive and D). A new VCN diode (0.15u/3.3u) moved MC4 nearer
       saturation at the fast corner. Three recorded attempts and a study show THD at tt (no worse
       than run F) binding every lower rest current.
     - iq_fast 236.0 uA at tt (from 258.5), iq_lp 4.77 uA; iq_fast_aim missed (pending, three
       attempt records); pm_fast 53.3 deg, thd_fast -57.89 dB at slow, THD -56.39 (tt) and -52.68 dB
       (fast, from -49.78), drive 1.066 mA (1.074 at ff 1.08 V 85 C), ugf 3.47 MHz, noise 22.86
       nV/rtHz: run G
     - partly closed: the margins held, the aim open
   * - U3
     - d_cosim draws no supply current, so Iq omits the sequencer.
     - serious
     - benches/iq.sp takes the sequencer at transistor level: its routed netlist (``make seqtl``,
       flow/seq_spice.sh from the flow's 6_final.odb through write_cdl) over the kit's standard-cell
       SPICE, each mode's steady state from the operating point (every flop's storage node at its
       register's value in that state, as an Icarus run of the RTL finds it), CLK at 1 MHz, every
       pin source counted. Clock gating with the kit's sg13g2_lgcp_1: only the four synchroniser
       flops clocked while idle. The 58 hold-delay cells came from a clock uncertainty that applied to
       hold (0.5 ns) plus a 0.25 ns hold margin; both are now 0.05 ns and the cells are gone
       (doc/failures.md F12).
     - iq_lp 4.77 uA and iq_fast 236.0 uA at tt with the sequencer and pins counted, run G; the
       sequencer alone 0.37 uA in either steady state (0.56 uA before gating, 0.58 uA with the hold
       cells; bench seq_iq at tt, commits 6bcfecb, f22c391, a3030b4: doc/datasheet.md)
     - closed
   * - U4
     - MODE's pull-down (0.15u/10u, gate at VDD) draws 2.3 uA from a MODE held high.
     - moderate
     - A keeper MK of the same size whose gate is the first inverter's output: on only while MODE
       reads low (doc/failures.md F9); bench pins gives the pin's current held high, the level a
       floating pin settles to from power-up and MODEI following a driver through 1 kohm. The iq bench
       counts MODE's source current.
     - mode_high_current 1.73 nA worst (fast), mode_float_level 1.4 mV worst, mode_float_reads_low and
       mode_follow 1 at every corner, run G; the fault on the keeper (W and L swapped) caught by
       mode_follow
     - closed
   * - U5
     - Once meiba_ctl is drawn, a fault patched into its schematic alone moves no netlist.
     - moderate
     - Belongs to stage 5 (meiba_ctl and meiba_biasok drawn): meiba_ctl is still a schematic, so its
       fault ctl_pulldown_wl_swapped still moves the simulated netlist. When it is drawn the patch
       changes its leaf and layout script alike, as core_monb_width_slip does for the core (T2).
     - ctl_pulldown_wl_swapped caught by mode_follow, run G
     - open: later stage
   * - W1
     - THD at the N/P skew corners: -54.5 dB at sf, 1.08 V, -20 C and -51.4 dB at both skews at
       1.32 V, 85 C (stage 4's extracted core), past -55 dB; the ss row hides it.
     - serious
     - Rows thd_skew (sf and fs at 1.08 V, -20 C, gating) and thd_skew_hot (1.32 V, 85 C, printed)
       in signoff/meiba_crossings.toml. The lever is the loop gain into 100 ohm, stage 6's work; the
       hold switches sit off the signal path's gain (MSS above MONB's drain, not under its source:
       F17).
     - thd_skew -54.45 dB at sf and -56.75 dB at fs (1.08 V, -20 C; missed at sf, pending); thd_skew_hot -51.35 and -51.34 dB: run H
     - open: stage 6 (the loop gain into 100 ohm)
   * - W3
     - pm_mixed_other (BFAST 1, CFAST 0) misses by design and stood in no pending row; nothing
       checked that the sequencer never enters that state.
     - moderate
     - pm_mixed_other on the pending list with its figure and reason; the logic bench counts as a
       failure every clock in which BFAST is 1 while CFAST is 0, over every case, the new ones of
       stage 4b among them (EN toggled during a mode change and while READY is low, EN low with
       BIASOK low, EN and MODE in the same clock, RST_N during the wake).
     - logic_bench 0 failures (the count among them), run H; pm_mixed_other -7.3 deg at fast
       (pending)
     - closed
   * - X1
     - iq_off at 0.1 uA can't hold while CLK runs into the sequencer's synchronisers and clock tree.
     - serious
     - CLK gated by EN at the sequencer's entry by the kit's clock gate sg13g2_lgcp_1 (u_en_cg),
       before every flop and the inner gate; every flop in reset while EN is low, so that no edge at
       EN's change moves anything. (A first cut gated it in meiba_ctl with a NAND; it slowed every
       whole-buffer bench fourfold: F20.) iq_off counts VDD and every pin's source with CLK running,
       the sequencer at transistor level (bench off).
     - iq_off 54.7 nA at tt (limit 0.1 uA); iq_off_corners 1.63 uA at the fast corner (85 C, stretch, pending): run H
     - closed at tt
   * - X2
     - Waking into low power with Y at D's level and X at VDD, MON's always-on section pulls OUT
       down through the hold; a count from EN's rise can end before OUT recovers.
     - serious
     - MON's gate line YM (MONA, and MONB through MTN/MTP) leaves Y through a gate (MGN/MGP) held
       open and at VSS while HOLD stands, GB at VSS, MONB's drain switch MSS open: MON conducts
       nothing while X is held. READY's count starts at HOLD's fall. wake_excursion covers 7 kohm with
       300 pF, 1 Mohm with 5 pF and with 300 pF in low power.
     - wake_excursion_lp 70.3 mV worst (missed at 1 Mohm with 5 pF, 4 of 36 cases; pending); wake_ready_margin_lp 4.15 worst: run H
     - partly closed: MON off while held; the excursion at 1 Mohm with 5 pF open (U1)
   * - X3
     - A wake into fast mode through low power inherits the open jump into fast mode.
     - serious
     - While HOLD stands the sequencer moves BFAST and CFAST to the mode that MODE asks (CFAST
       first), so that the output is released in the target mode; the logic bench checks that HOLD
       clears only with the state final for MODE.
     - wake_excursion_fast 40.0 mV worst (met) (100 ohm with 5 pF, 1 kohm with 300 pF, IN 0.15
       and 0.35 V): run H
     - closed
   * - X4
     - One core port can't order the wake: the bias must return at once on EN's rise while X stays
       held until a count after BIASOK.
     - serious
     - Two core ports: ENB (bias on, from EN through meiba_ctl, no clock) and HOLD (from the
       sequencer: set at once by the reset that EN's fall makes, cleared a wake count after the
       synchronised BIASOK). The sequencer gained EN and HOLD (d_cosim: one input and one output
       vector; write_cdl's order; the logic bench); meiba_biasok's branch is cut with IREF's gate line.
     - LVS of the redrawn core (10 ports), run H; the logic bench and reset test (0, 0)
     - closed
   * - M1
     - EN's keeper holds a low pin low but can't pull down a pin driven high and then left floating.
     - minor
     - The pin table says so: a pin floating from power-up shuts the buffer down (rows en_float_level,
       en_float_reads_low); one driven high and then left floating keeps its level until its own
       leakage moves it (not simulated).
     - en_high_current 1.73 nA worst (fast), en_float_level 1.4 mV worst: run H
     - closed
   * - M2
     - In shutdown D is undriven: a Y held at D's level floats with it.
     - minor
     - In shutdown Y rides on OUT (MYO) and D with it through HOLD's tie (MYD): neither floats, and Cc
       holds no charge that the wake must move (F16); the mirror's cascodes are cut (MVCN) so that D
       draws nothing from OUT (F18).
     - off_leak 42.6 nA at tt; wake_excursion_lp 70.3 mV worst (missed at 1 Mohm with 5 pF, 4 of 36 cases; pending): run H
     - closed
