# Design failures

Each failure met while designing, with its cause and fix. Figures name the run that made them; "scratch"
runs are flat ngspice decks of the first cut at tt, not kept.

## F1. First-stage gain near 30 dB with a plain NMOS mirror
Seen: follower error 2.4 mV at IN = 0.20 V into 100 ohm and 6.6 mV at 0.14 V (scratch, tt).
Cause: the kit's sg13_lv_nmos has an output resistance of about 150 kohm at 15 uA and Vds 0.35 V,
almost the same at L = 1, 2, 4 and 8 um (scratch device sweep); A_I = gm1 (ro2 || ro4) was about 30.
Fix: cascodes MC3/MC4 on the mirror, biased by VCN from a narrow diode (meiba_bias MDN), in the
low-voltage form (M3's gate at D, the cascode's drain). DC loop gain 70 dB into 1 Mohm (tt sim, loopgain).

## F2. Sink current short of 1.1 mA; MON at L = 0.3 um
Seen: 0.98-1.03 mA at IN = 0.14 V (scratch, tt).
Cause: at L = 0.3 um and 0.13 um the kit's NMOS has a higher threshold than at 0.5 um (reverse
short-channel effect), and MON works at Vds = 0.14 V, so Y had to rise to the ceiling IN + |Vtp|.
Fix: MON 240u/0.5u; the input pair's n-well tied to VDD (body effect raises |Vtp| and the ceiling).
drive_sink 1.069 mA worst (sign-off run, fast corner).

## F3. THD -45.7 dB at tt
Seen: thd_db = -45.7 dB (h2 -46 dB), tt sim of commit d4cc974.
Cause: the sink half of a swing needed a Y excursion three times the source half's (MON in moderate
inversion against the aux amplifier's gain A_Y on the source side), so Y carried a 2nd harmonic of
16 mV, which reaches the input divided by gm1/(w Cc); gm1 was about 120-220 uS (pair in moderate inversion).
Attempts: MA6 doubled (lower A_Y): -44.3 dB; MA6 halved: -47.3 dB but Iq 333 uA; pair bulk to VDD:
-46.2 dB. Fix: MON 240u (weak inversion, smaller sink excursion) with the mirror at 28u/2u (D 0.265 V,
Iq unchanged), MA6 10u, pair 80u/1.5u (gm1 up), Cc 9.6 pF and CBAT 1 pF (the phase margin the larger
MON gave back). thd_db -55.8 dB at the slow corner (sign-off run, commit 5f4b611).

## F4. follow_lp missed at 70 C
Seen: err_mv 9.3 mV at the fast corner, 70 C; 4.8 mV at tt, 70 C (sign-off run, commit 5f4b611).
Cause: in low power the mirror carries 0.3 uA in a device sized for 15 uA: D falls to 0.067 V at
tt 70 C (op probe of the follow deck) and 0.036 V at the fast corner, 27 C (iq, d_lp_v). The aux tail
node AS = D - Vgs_aux then leaves MAT no headroom, the aux amplifier starves and the low-power DC
loop gain falls to about 30 dB at 7 kohm (loopgain, tt, 70 C), so the 0.1 V steps leave 2-5 mV.
A low-power input-branch ratio of 1:25 instead of 1:50 was rejected on paper: MON's rest current
follows D (Y = D at rest) and iq_lp would pass 6 uA.
Fix: sections switched by BFAST in the mirror (M3/M4 = 2u always + 26u cut by MS3/MS4 in low power:
14x the density, D up about 0.11 V) and in MON (8u on Y always + 232u whose gate GB is held at VSS in
low power). With MONA at 17u the aux amplifier, now working in low power, pulled the loop toward MOP's
set-point and iq_lp read 8.1 uA; 10u gave 6.46 uA; 8u gives 5.43 uA. The switches cost the slow-corner
THD about 1.2 dB (-55.84 to -54.6 dB), won back by Cc 9.6 -> 8.9 pF, which leaves pm_fast at 45.03 deg
at the fast corner. follow_lp 1.73 mV worst (sign-off run, commit c5e355b).
Left: the mode change into low power now dips OUT by 218-299 mV (glitch_mv), as R7 estimated.

## F5. Timestep too small at the mode switch in the iq bench
Seen: iq_fast_mismatch, 2-3 of 10 samples: "timestep too small ... node iref" 60 ns after MODE fell
(sign-off runs of 2026-12-25). Switching MS0 under MD1's source instead of its drain, a slower BFN
edge (L = 4u inverter) and method=trap did not remove it in every sample.
First fix: the iq bench took each mode from its own transient from power-up.

Looking for the circuit-level cause (stage 3). A scratch bench (the extracted core as a follower into
1 Mohm + 30 pF, meiba_ctl driving BFAST alone, or BFAST and CFAST together, low from 100 us with a
0.2 us input ramp; tran step limit 0.5 us; ten mismatch samples at tt) stalls in 3 of 10 samples
either way, at 100.06 us, at node iref: before BFAST or BFN has moved at all (BFAST 1.20 V, BFN
0.00 V; the ramp at meiba_ctl's input is at 0.84 V and its first inverter has not switched). So the
bias step is not the cause, and CFAST plays no part.
- Attempt 1, the floating node: in fast mode MS0 is off and only leakage holds MD1's source node SB,
  which sat at 0.3302 V against IREF's 0.3304 V. A keeper on SB (MK, 0.5u/10u on the IREF gate line,
  drawn in a scratch copy of the core: DRC and LVS clean) held SB at 0.2475 V, and the stall stayed:
  4 of 10 samples with both controls, 1 of 10 with BFAST alone. The floating node is not the cause;
  the keeper was not kept.
- Attempt 2, the failing sample alone (sample 9, BFAST alone, with the keeper): a step limit of
  0.1 us, method=trap, a 2 us input ramp, or IREF without its 10 pF each remove the stall; the
  circuit's nodes are at rest up to the failing step (IREF 0.327068 V, Y 0.26648 V, OUT 0.24982 V
  unchanged from 94.7 us).
Finding: the stall is ngspice's step control after long steps at rest, at the first breakpoint of
the control input, in some mismatch samples; no circuit behaviour was found behind it. The sign-off
benches stay clear of it: the follow bench's changes into low power (the sequencer moves BFAST first,
CFAST four clocks later; step limit tp/200) ran ten mismatch samples at tt without a stall (row
follow_mismatch, scratch run of 5c12732), and the iq bench takes low power first and changes into
fast mode in one transient. No circuit-level cause is given, so the item stays in signoff/pending
(f5_cause).
Since the sequencer went to transistor level in the iq bench (F9-F11), that bench no longer changes
mode at all: each buffer starts in its mode's steady state.

## F6. No margin on pm_fast and thd_fast for layout (review V1, V2)
Seen: pm_fast 45.03 deg (fast corner, 300 pF, 1 kohm) and thd_fast -55.07 dB (slow), the sign-off run
of commit c5e355b; THD at the other corners -55.7 dB (tt) and -49.2 dB (fast), h2 dominant.
Cause, from an operating-point probe of the follower at IN = 0.25 V into 100 ohm (scratch decks at the
three corners, commit cb4bb3d): (1) the sink half of a swing needed twice the Y excursion of the
source half (tt: Y +79 / -40 mV about its rest of 0.27 V at +-0.8 mA), so Y carried a large 2nd
harmonic; (2) the mirror's cascode MC4 is in triode (Vds 0.06 V at tt, 0.017 V at the fast corner),
because Y rests at the mirror's Vgs, 0.27 V at tt and 0.20 V at ff 85 C, with no room for two
saturated devices under it. R_Y is then about 290 kohm at tt and 90 kohm at the fast corner; the
error a Y harmonic leaves at the input is |jk w Cc + 1/R_Y| V_Yk / gm1, and 1/R_Y dominates it.
Attempts (scratch sweeps of pm_fast's nine loads and thd at the three corners; runs named by their
netlists in the sweep log, commit cb4bb3d):
- VCN lowered (MDN 0.4u -> 1.6u, and with MC3/MC4 40u): fast -55.4 / -56.5 dB, but tt -52.5 / -53.7 and
  slow -52.6 / -53.9 dB, pm_fast 39.8 / 42.7 deg: at slow and tt M4 then leaves saturation.
- Narrow mirror (D up 0.06 V) with MON 64u: h2 -45 dB at every corner (MON in stronger inversion).
- MON at L = 0.13u (higher Vt) with a narrow mirror: fast -57.2 dB, but slow -47.9 dB and pm_fast
  20 deg at slow: MON's and the mirror's thresholds track apart (Iq 127 / 240 / 478 uA over corners).
- A wide-swing (Sooch) VCN stack tracking the mirror, nine sizes: fast up to -54.5 dB, slow at best
  -57.6 dB: the headroom it gives at the fast corner is taken from M4 at slow.
- Self-cascoded mirror (MC3/MC4 gates at D, no VCN; MC 20u or 60u): thd -48.6 to -53.5 dB at every
  corner and pm_fast 30 / 47.8 deg: the bottom devices leave saturation and Iq rises to 298-428 uA.
- Pair-side cascodes (review V1's suggestion: PMOS MC1/MC2 20u or 40u / 0.5u between M1/M2 and D/Y, gates
  at VSS, the only bias that leaves M2 saturated at IN = 0.15 V), on the circuit of commit 673b2f3's
  leaves without wire loads: slow -59.2 / -59.1 dB (from -58.5), but tt -55.0 / -54.8 (from -56.2) and
  fast -48.8 / -49.7 dB (from -49.8): R_Y is set by the mirror's side, and the cascode leaves
  saturation in the sink half, where Y rises toward 0.35-0.41 V.
- MA6 15u / 20u / 6u (A_Y down / down / up): 20u balances the halves at slow (h2 -57.1 -> -66.8 dB,
  thd -58.2 dB) but pm_fast 49.6 deg and iq_lp 6.2 uA.
Fix (commit d9b40ca): MA6 20u (MOP:MA6 = 4.8, lower A_Y: the source half needs a Y excursion nearer
the sink half's), MONA 6u (iq_lp back to 5.09 uA) and CBAT 26u -> 19u (0.54 pF; pm_fast rose from
49.6 to 54.6 deg as CBAT fell: 26u 49.6, 22u 53.8, 19u 54.6 deg). Sign-off run of d9b40ca (schematic):
pm_fast 54.6 deg worst (fast, 300 pF, 100 ohm), pm_lp 83.5 deg, thd_fast -58.27 dB at slow, iq 258.4 /
5.09 uA at tt, ugf 3.67 MHz at slow, noise 22.9 nV/rtHz at fast, drive 1.070 / 1.072 mA.
Left: THD at the fast corner -49.8 dB (tt -55.9 dB), printed by the stretch row thd_corners; the
mirror's headroom at ff 85 C is the cause, and none of the attempts above met -55 dB there without
losing the slow corner's -58 dB.

## F7. Layout: the drawn core's failures on the way to DRC and LVS clean
Runs: `signoff run signoff/meiba_core.toml` while layout/meiba_core.tcl was written (2026-12-25, leaves of
commits d9b40ca to 6a8d321); the last run passes DRC, LVS, extraction and ugf_core.
- MA6 split into two 10u fingers (the schematic has one 20u finger): the class-AB set-point moved (Iq
  341 -> 302 uA at the fast corner) and the phase margin fell by 12 deg; a schematic run with ng = 2
  gave the same. Fix: every device keeps the schematic's fingering.
- MIM.g: a 77u x 77u cap_cmim (5929 um2) passes the kit's 5625 um2 a device. Fix: Cc and Cc_LP each as
  four 38.5u units in parallel, in the schematic and the layout alike (about 12 fF more edge, 0.14%).
- The kit's Magic generator clamps a cap_cmim to 30 um unless wmax and lmax are given: the first Cc came
  out 30u x 30u. Fix: wmax/lmax passed.
- Gate vias of the FET generator put its gate Metal2 0.15 um from the columns' Metal2 (M2.b, 94 errors;
  M1.d, M2.d). Fix: generator gate vias off; each gate contact gets its own Metal1 stub and vias.
- Magic writes rppd without EXTBlock (111/0). Fix: a KLayout step in layout/layout.mk adds it (the
  resistor's pSD and its poly grown 0.2 um, Rppd.d).
- Shorts found by LVS: INN's jumper on D's (a one-finger PMOS dummy is 0.62 um wider than assumed, so the
  pair grew); Rc's two risers on one x (OUT shorted to CR2). Fix: the pair placed from its drawn widths;
  the risers 0.5 um apart.
- Spacing and area rules on ties, risers and tracks (M1.b, V1.c, M1.d, M4.b, V4.b, M4.d, M5.b, M5.f,
  TM1.b): ties inside their strips and on the column's x, minimum riser length, re-spaced tracks, the
  whole gap between MIM units filled with TopMetal1.
- Magic's `save` with a path renamed the top cell to its path. Fix: the script works in its output
  folder.

Redraw for the stage-4 leaves (commit a6140ed; `make layout` and `signoff run signoff/meiba_core.toml
--only drc,lvs,pex` on the layout branch, 2026-12-25):
- MDN at 0.15u/3.3u: 8 M1.b errors (0.18 um) at its four corners. On so narrow a device the
  generator's gate contacts, spread across the whole 3.3 um gate, put their Metal1 0.11 um from the
  columns' Metal1. Fix: gate contacts over the middle half of the gate (polycov 50).
- MT at 22u in 11 fingers of 2 um is one strip 16.1 um long, against 3.7 um for the former 2 fingers:
  in its former place (from x = 25.5 um) it would have reached 41.6 um, over the pair's left jumpers
  (40.3-42.4 um) and into the pair's n-well (found from the drawn widths before the first build).
  Fix: the compensation switches start 2 um further left (the left corridor holds only Metal4 and
  Metal5) and MT's gate riser sits on its left; its last column's Metal4 ends 0.68 um short of the VDD
  jumper, and the script stops if a change brings it within 0.3 um. The pair, the middle corridor and
  D, Y, X stay where they were.

Redraw for the second stage-4 change (leaves of f2a1358: commits a412f8f and 8f37d6f; `make layout` and
`signoff run signoff/meiba_core.toml --only drc,lvs,pex` on the layout2 branch, 2026-12-25):
- No room at the rows' ends (found from the drawn widths before the first build): MPD 0.15u/20u (up to
  30u), MB1 0.15u/5u and MB2 0.15u/8u lie 5.7 to 31 um long, and at the end of the middle row beside
  GB's switches they would have added about 40 um there, past the capacitors' 153 um; the compensation
  switches' row had 0.68 um left beside MT for MK1/MK2 and MKI1/MKI2. Fix: two short rows in free
  space, meiba_out's four at the bias row's right end under GB's switch block (MPD last, so that its
  length moves only the GB and BFNo jumpers right of it; drawn clean at 12 and 30 um), meiba_comp's
  four above the compensation switches with their tracks joined to the left corridor.
- MA2 at 82u against MA1's 80u: the aux pair's one 16-finger strip cannot hold two finger widths.
  Fix: eight 2-finger units, each a strip of its own, in the same A B B A A B B A order (5.6 um more
  row).
- LVS: MA6 left at 20u (the schematic's 20.3u); netgen named it. Fix: 20.3u in the script.
- M1.d on the 0.3 um fingers (MK1/MK2, MPS): the generator's column contact Metal1, 0.3 x 0.21 um, is
  0.063 um2; MK's middle column (CT, no via stack) also under M2.d. Fix: the widening of the
  minimum-width devices (`widen`) on them too, the middle column's Metal1 lengthened along it with a
  Metal2 pad.
- M2.b on MPS (0.3u/0.13u): its top gate strap's Metal2 pad came 0.195 um (diagonally) from the
  columns' centred Metal2 pads. Fix: on narrow devices with a short gate the column's Metal2 pad hangs
  below the column's centre.
- M1.b on MPS after that widening: the 0.26 um tall patches came 0.16 um from the gate contacts'
  Metal1. Fix: patches of the column's own 0.21 um height there (0.0945 um2, over M1.d's 0.09).

## F8. The model's first cut settled 16 % early at the slow corner (model_settle)
Seen: model bench, first cut of model/meiba.sv (small-signal fit only: GBW, Rc, Cc, CY, tx, the output
stage's static curve, slews and current limits): the model's 1% settling of the 0.175 -> 0.325 V step
into 1 kohm + 300 pF came 8.7 % early at tt and 16.3 % early at slow, against the limit of 15 %
(scratch runs of the model bench while the model was built).
Cause: on a large rising error the transistors' output stage gets extra drive through the auxiliary
pair (it compares Y with the mirror node D, which follows the input error), and then stalls before
the last millivolts; a small-signal fit can't see that drive.
Fix: one large-signal parameter, kff, an added drive ef(e) = e^3/(e^2 + EC^2) on rising errors (nil in
small signal), bisected so that the model's settling matches the transistors' on the slow block sim:
a rising 0.15 -> 0.35 V step with a 10 ns edge. The row's step (0.175 -> 0.325 V, 100 ns edge) is a
different but similar stimulus, so model_settle is not a fully independent check of kff; doc/model.md
says so. After the fix: 1.30 % (tt), 8.64 % (slow), 6.63 % (fast).

## F9. MODE's pull-down drew 2.3 uA from a driver holding MODE high (design review U4)
Seen: meiba_ctl's MPD, an NMOS 0.15u/10u from MODE to VSS with its gate at VDD, was sized from an
estimate of tens of nA that was never simulated. benches/pins.sp on that netlist (the tree of a3030b4
with the bench added, schematic, `signoff sim signoff/meiba.toml pins --corner tt`): 2319 nA from the
1 kohm source that holds MODE high (the review gives 3.8 uA for the lone device at ff and -20 C).
Cause: a long channel at Vgs = VDD is still a microamp device in strong inversion; it is on in both
pin states.
Fix: a keeper MK of the same size whose gate is MN, the first inverter's output, so it is on only
while MODE reads low, and leakage only while MODE is high. Run K (doc/datasheet.md): 0.033 nA at tt,
1.7 nA worst (fast) from the high pin; a floating MODE settles to 1.4 mV worst; MODEI follows a driver
through 1 kohm within 3.5 ns. The W/L-swap fault on the keeper turns on only after MODE reads low, so
drive_sink (MODE high from power-up) no longer catches it; row mode_follow does.

## F10. Fast-mode rest current toward 170 uA (design review U2): THD at tt binds
Aim: iq_fast_aim, at most 175 uA at tt with the sequencer and pin currents counted, keeping the stage-2
margins (pm >= 50 deg, thd_fast <= -57 dB at slow, drive >= 1.05 mA, ugf >= 2 MHz, noise <= 27 nV/rtHz)
and THD at tt and fast no worse than run F (-56.05, -49.78 dB). Run F drew 258.5 uA at tt: about 197 uA
in the output stage, 28 in the input tail, 23 in the aux tail, 10 in the bias leaf.
Runs: scratch sweeps S (2026-12-25) of the schematic core with estimated wire loads (Y 60 fF, X 40, D 40,
OUT 90, the MIM bottom plates 55 fF each), BFAST and CFAST from sources, at tt, slow and fast: the rest
current and levels (op), drive (op at IN = 0.36 and 0.14 V into 100 ohm), loop gain at six fast loads
and three low-power loads, THD (20 kHz, 80 mV, 100 ohm, three periods after 50 us) and noise at
100 kHz. On run F's leaves they give 258.4 uA, THD -56.09 / -58.48 / -49.80 dB, pm 58.3 deg, noise
22.85 nV/rtHz (run F, extracted: 258.5 uA, -56.05 / -58.40 / -49.78 dB, 56.7 deg, 22.85).
- Attempt 1, the output's rest current apart from MON's sink size (the plan's second step): a built-in
  ratio in the aux pair (MA2 150u against MA1 80u), so that Y rests 12 mV below D: 215.6 uA, but THD
  at tt -52.88 dB. MONB narrowed to 160u instead: 223.6 uA, THD at tt -53.96 dB. A grid of twelve
  (MA6 20/26/32u, MOP 96/72u, MONB 232/160u): every point under 258 uA lost THD at tt, about 1 dB for
  each 15 to 20 uA of the output's rest current, and MOP 72u lost the source row at slow (1.005 mA).
- Attempt 2, a coordinate search over ten sizes (MONB, MA6, MOP, MA2, MT, Cc, CBAT, MAT, the pair's
  width, Rc) with the margins above as penalties: it ended at 253.4 uA with THD at tt -56.10 dB, the
  limit; no step in any size lowered the current without losing THD at tt.
- Attempt 3, the tails: the input tail at 18 uA with Cc scaled to hold GBW gives 208 uA, because D (the
  mirror's Vgs, where Y rests) falls and MON's rest current with it; but the aux tail's node AS (D less
  the aux pair's Vgs) then leaves MAT in triode, the source row falls to 0.87 mA and THD to -50 dB.
  The aux tail at 15 uA: the source row falls to 0.43 mA.
- Study, the cascode bias: with an ideal VCN per corner, the fast corner's THD rises 6 dB once MC4
  leaves triode (Y rests at 0.2 V there), while tt gains 0.3 dB: tt binds.
Cause: the output stage's rest current sets both its own linearity into 100 ohm (its crossover) and
the output pole at 300 pF, which bounds the loop gain at 20-60 kHz through the phase margin; THD at
tt falls with it whichever device sets it.
Kept (commit a6140ed): the bias leaf from 10.1 to 5.6 uA (the VBP leg at 2.5 uA with the input tail's
1:50 taken in a 3x PMOS diode in low power; VCN from a stack of four PMOS into a 0.15u/3.3u diode, which
sets the cascodes so that MC4 is nearer saturation at the fast corner), MT 22u in 11 fingers (27 uA),
MOP 104u (the source row at slow after the tail's 1 uA less). Scratch S on these leaves: 255.5 uA at
tt, THD -56.53 / -58.78 / -53.55 dB, pm 58.5 / 72.5 / 57.9 deg, drive 1.065 mA worst (slow, source),
noise 22.91 nV/rtHz, iq_lp 4.48 uA (from 5.09). A bias leg at 0.6 uA for VCP was tried and dropped:
the replica MPC at a quarter of the current lost MA6's operating point at slow (source row 1.009 mA,
THD at slow -47.9 dB). iq_fast_aim stays in signoff/pending with its best figure.

## F11. The mode-change jump (stage 4: glitch_to_fast, glitch_to_lp, at most 50 mV)
Seen: follow.glitch_mv, the peak |OUT - IN| from MODE's edge to READY's rise, over the changes at IN =
0.35 and 0.15 V. Run F (extracted): up to 124 mV into fast mode, 130-159 mV into low power. The same
on the core's schematic (build/glitch_sch.toml, a copy of signoff/meiba.toml without meiba_core's
layout key; `signoff sim ... follow --corner tt,slow,fast`, commit a3030b4): 122.0-124.0 mV into fast
mode, 145.0-171.5 mV into low power at 0 and 70 C.
Scratch decks below: the follow deck as signoff sim writes it for that configuration, ended after the
second change into the mode, with the inner nodes saved; schematic view, tt, 27 C unless named.
Three causes, measured on the inner nodes:
- Into low power, at BFAST's fall: MS3/MS4 (meiba_in) cut the mirror's 26u sections at once, while the
  bias needs about 30 ns to drop 25:1 (IREF's node with its 10 pF, MD1 joining). The 2u sections then
  carry the fast current: D jumps from 0.268 to 0.426 V in 15 ns, the aux pair (MA1 on D) pulls X from
  0.711 to 0.594 V and MOP sources about 0.8 mA: OUT +153 mV at 0.35 V. MONB leaving Y at the same
  instant (the cause named first) is the smaller part: with MONB kept on Y the jump is still +63 mV,
  with the mirror timed and MONB released at once as before it is 24-35 mV.
- Into low power, at CFAST's fall, 4 clocks later: Cc_LP's bottom plate CL floats while CFAST is
  high and keeps the level of the last low-power stretch (it follows Y). When MTN1 joins it to CR,
  which Rc holds at OUT, half the difference lands on Y. At IN = 0.15 V after a fast stretch in
  which IN moved from 0.35 V, CL sat at 0.466 V against CR's 0.143 V; Y fell from 0.346 to 0.188 V
  and OUT rose 62.6 mV (62.5 mV extracted), 56-70 mV over the corners. It was hidden behind the first
  jump. It sits in meiba_comp and grows with OUT's move since the last low-power stretch.
- Into fast mode, at BFAST's rise, IN = 0.15 V: with the fast bench's 1 kohm in low power, MONA alone
  sinks 100 uA with Y at 0.49 V (0.55 V slow). MONB joining at that Y sinks milliamps until the loop
  pulls Y to about 0.28 V: OUT falls 140 mV in 40 ns (from +16 mV, the low-power error into 1 kohm).
  At 0.35 V (Y at 0.21 V) the jump is 20-29 mV.
Attempts:
- A1, MONB released after the bias has moved: a sequencer control NFAST for MONB's switch (states
  000-010-011-111 of BFAST, CFAST, NFAST; a scratch RTL and a ninth core port), MONB released at once
  8 clocks after BFAST's fall and joined in low-power bias before BFAST's rise. Into low power +63 mV
  at BFAST's fall (the mirror), +49 mV at the release (MONB carries much of the state's rest
  current, about 60 uA), +68 mV at CFAST's fall; into fast -123 mV at the join (the low-power loop
  can't move Y 0.2 V fast). The new state 011 is stable (pm 116-123 deg at tt, 5-300 pF, 7 kohm-1
  Mohm, 0 and 70 C). Not kept.
- A2, the mirror cut timed by ideal delays (scratch): 40 ns after BFAST 27.7 mV, 100 ns 50.6 mV, 300 ns
  87.7 mV (D then falls to 0.13 V and the aux tail starves, as in F4); the bias first and the mirror
  3 us later -89 mV. The cut must follow the bias's own fall, within tens of ns.
- A3, kept: BFM, BFAST again from two slow devices in meiba_out (MB1 0.15u/6u, MB2 0.15u/8u), wired
  in spice/meiba_core.spice to meiba_in's section switches: the sections are cut 33 ns after BFAST
  falls and joined 74 ns after it rises (tt). MONB's switch is unchanged; no new state, control or
  core port. Swept at tt: cut at 18/33/55 ns 45/31/29 mV, join at 20/74/151 ns 23/19/13 mV (151 ns:
  43 mV at slow). Follow bench, schematic, every corner (`signoff sim build/glitch_sch.toml follow
  --corner tt,slow,fast`, commit 0561597): glitch_to_lp 58.3-72.1 mV, glitch_to_fast 122.4-124.2 mV;
  err_mv, ready_err_mv 2.80 mV worst, ready_margin 2.33 worst; the jump at BFAST's fall is now 24-28
  mV at 0.35 V and 27-35 mV at 0.15 V, and the figure is CFAST's kick. ugf, pm_fast, pm_lp, pm_mixed,
  drive, noise, thd at slow and iq at tt unchanged (schematic).
- A4, MONB's gate held through the mixed state and let down slowly (3.75 nA from the IREF line after
  CFAST's fall; scratch, with BFM): BFAST's fall 25-44 mV, the let-down at most 33 mV, but CFAST's kick
  grows to 67-81 mV with MONB on, and the held states (MONB a current source of about 150 uA, GB at
  0.17-0.27 V) show pm 42-50 deg at tt, 0 C, 300 pF, 100 kohm-1 Mohm, in either compensation: below
  45 deg, so the core would pass through a state the rules forbid. Not kept.
- A5, MONB brought up slowly in low-power bias before BFAST rises (into fast, IN = 0.15 V, 1 kohm,
  scratch): a linear ramp on a follower's gate (GB = S - Vt), ideal, 0.01 / 0.02 V/us: -49 / -63 mV;
  an RC tie Y-GB, ideal 5 / 10 Mohm: -95 / -77 mV; a ramp riding on Y (bootstrapped), ideal, offset
  shrinking at 0.01 / 0.02 V/us: -21 / -34 mV; a diode offset GB = Y - Vgs with an exponentially
  decaying sink, real devices, 30-clock dwell: -22 mV at tt but -73 mV at fast (MONA in strong
  inversion at Y = 0.43 V, the first offset too small) and -120 mV at slow (the offset stalls at
  0.22 V at -20 C); MONB mirrored from a replica fed a linear 0-1.85 uA ramp over 20 us, ideal:
  -48 / -64 / -36 mV (tt/slow/fast) and +35-40 mV at BFAST's rise; a translinear follower (GB = P -
  Vgs(MD, Ia), P = Y + Vgs(MU, Ib)) was not finished (P lags or floats at the start). Joining later
  at fast bias instead (ideal 0.3 / 1 us after BFAST's rise): -111 / -99 mV, and the core passes
  through BFAST = 1 with MONB off, pm 25 deg at 300 pF. Cause: the low-power first stage (0.6 uA into
  8.9 pF) moves Y only 10-15 mV/us for an error under 30 mV, and Y must fall 0.2-0.27 V: 20 us or
  more of a transition that follows Y and holds over the corners (READY into fast would come at
  about 50-60 us instead of 19.5 us). Not reached.
- A6, CFAST's kick: a slow CFAST edge into meiba_comp (5 / 20 us, ideal): 74 / 68 mV (its local
  inverter still joins CL at once). An ideal 2 / 10 Mohm from CL to OUT added to meiba_comp (scratch
  only): 33.9 / 38.0 mV, the kick gone. meiba_comp is outside this work's files.
- A7, kept (on the stage-4 core of F10, whose bias leaf made BFM's timing and MONB's release the
  larger part again: 80-84 mV into low power, schematic, `signoff sim` of a copy of
  signoff/meiba.toml without the layout key, tt): (1) MONB's gate let down, not pulled: MPD becomes
  0.15u/20u on the IREF gate line (a few nA), switched by MPS on BFN, so GB falls over some 20 us and
  MONB's current with it while the low-power loop lifts X; (2) Cc_LP's plate CL tied to CR by MK1/MK2
  (0.3u/2u each in series, about 0.15 Mohm) in the mixed state only (CFAST = 1, BFAST = 0; off in fast
  mode, so THD and the fast loop are as before: scratch sweep 10 Mohm in fast mode instead cost 0.1 dB
  of THD at tt, 2 Mohm 0.8 dB); (3) MSB, the low-power tail diode's switch, on BFM like the mirror's
  sections, so the tail and the mirror move together; (4) MB1 retuned. Scratch (the core alone, the
  history lp -> fast at 0.35 V -> IN 0.15 V -> low power, six low-power corners): the pull-down's L
  2u/6u/12u/20u/40u: 82 -> 60 -> 52 mV at tt and little beyond 12u; MB1 1.5u to 10u with MSB on BFM:
  4.5u to 5u keep both IN levels under 50 mV (5u: 47.3 mV worst, fast, 0 C). Follow bench, extracted
  (`signoff sim signoff/meiba.toml follow --corner tt,slow,fast --at mode=0` on the tree of 7c261e8):
  glitch_to_lp 45.0 mV worst (fast, 0 C; 29.1-44.96 over the six); with MB1 5u it had been 50.3 mV
  at fast, 70 C (`signoff run signoff/meiba.toml` on the tree of 032d4bb). pm_mixed with the tie 83.7
  deg worst (schematic). The let-down lengthens the settling into low power to 102 us at slow, 70 C
  (extracted): LP_CLKS 240, READY 247.5 us after MODE's edge (ready_margin_lp 2.4).
Left: glitch_to_fast (the join into fast mode at IN = 0.15 V, 1 kohm) stays missed at 118-121 mV:
MONB joins Y while Y sits at 0.49-0.55 V; what would meet it is a Y-following bring-up of MONB over
20 us or more in low-power bias, robust over the corners (A1, A5). Its row carries these records.

## F12. 58 hold-delay cells among the sequencer's 18 flops
Seen: the routed sequencer held 58 sg13g2_dlygate4sd3_1 (make flow on a3030b4: "Inserted 58 hold
buffers" in CTS's repair), a third of its cells and most of its transistors at a 1 us period.
Cause: flow/meiba_seq.sdc gave set_clock_uncertainty 0.5 ns without -setup or -hold, so it applied to
hold too: every flop-to-flop path was asked for 0.5 ns of hold beyond the routed tree's own skew, and
the flow's repair added HOLD_SLACK_MARGIN 0.25 ns, 0.75 ns in all against a clock-to-Q of 0.11 ns
at fast. Jitter does not enter a hold check (one edge launches and captures), and the routed tree's
skew is timed from its extraction.
Fix: the uncertainty split, 0.5 ns at setup, 0.05 ns at hold (the tree's skew beyond its model and
the 5 % derate: the error of its extracted wiring; 7 % of the deepest tree, 0.71 ns at slow), and
HOLD_SLACK_MARGIN 0.05 ns (what the derate takes from those short paths in the flow's repair, which
does not apply it). No hold cell is inserted; hold slack 0.074 ns at fast with the derate, 0
violations (make flow, f22c391); 0.036 ns once the clock gate came (6bcfecb).

## F13. The routed sequencer's operating point fails at slow
Seen: iq at slow (ss, 1.08 V, -20 C), first run with the sequencer at transistor level: "Dynamic
gmin stepping failed ... source stepping failed ... Transient op failed, timestep too small"
(signoff sim signoff/meiba.toml iq --corner slow, while a3104e5 was built). The core with meiba_ctl
and meiba_biasok alone finds its operating point there; the routed sequencer alone does not, with or
without the .ic lines (scratch decks of that run's netlist).
Cause: the standard cells' stacked inner nodes (between two off transistors, such as the flops'
slave feedback) carry only leakage, which at ss and -20 C is far below the 1 pS gmin; Newton's method
and gmin stepping find no defined voltage there. gminsteps and srcsteps of 100 did not help.
Fix: .option rshunt=1e12 in the iq and seq_iq decks, 1 Tohm from every node to ground, the order of
the gmin already across every junction: source stepping then completes. It adds about 1 pA a node held
at VDD: lp_ua rose by 1.2 nA at tt (5.5284 to 5.5296 uA, reltol 1e-4 runs).

## F14. OUT within 2 mV of IN: 3 of 10 mismatch samples voided
Seen: the iq bench's check that OUT sits within 2 mV of IN voided samples 4, 8 and 10 of row
iq_fast_mismatch at tt: 3.06, 3.70 and 2.10 mV in the low-power buffer (signoff sim
signoff/meiba.toml iq --corner tt, while a3104e5 was built).
Cause: the untrimmed offset under mismatch; the check meant to catch a wrong operating point caught
the offset. Both buffers run in every sample, so the low-power one voids the fast row's sample too.
Fix: OUT within 10 mV of IN (the bound that the locked follow_mismatch row puts on the follower's
error, offset included), and OUT's mean not moving by 0.05 mV from period 3 to period 4, which
catches a buffer that is not at rest. Nominal runs sit at 0.25 mV (low power) and 0.015 mV (fast).


## F15. A stall at a clock edge in one mismatch sample at slow, and a meas past the transient's end
Seen: iq at slow, 10 mismatch samples with reltol 1e-3 (signoff sim signoff/meiba.toml iq --corner
slow, commit a3104e5): sample 8 stopped at 1.5005 us, "Timestep too small ... trouble with node
xlp.xseq.clknet_0_clk", halfway up a CLK edge; with the sparse solver in place of KLU it stopped at
the first edge, 0.5005 us. A meas over 2 to 4 us on that short record did not fail: it returned 0
("from=2e-06 to=5.0e-07"), so a deck that trusted it would have printed lp_ua = 0 (a scratch rerun of
the sample's deck did).
Cause: the step control at reltol 1e-3 on a CLK edge through the routed clock tree in that draw;
itl4 = 100 did not help, reltol 1e-4 did.
Fix: reltol 1e-4 in iq and seq_iq, as the project's other decks; and both decks now fail when the
transient ends before its end time.

## F16. The wake kicked a high-impedance OUT through Cc (stage 4b, wake_excursion)
Seen: the first hold held Y and D at VSS in shutdown (review M2's first fix) and tied Y to D at the
wake. With the bias back, Y rose with D from VSS to the mirror's level (0.20 V in low power) while OUT
was still high-impedance: Cc (16.5 pF in low power, through Rc) carried the step onto OUT, 0.11 V at
1 Mohm with 5 pF (scratch deck of the core with sources for ENB and HOLD, schematic, tt, low power:
OUT 0.19 -> 0.30 V, the row's span ending at IN = 0.15 V).
Cause: Cc's charge must change by Cc times Y's step; with OUT high-impedance only the load can carry
it, and 5 pF against 16.5 pF takes three quarters of the step.
Fix: in shutdown Y rides on OUT (MYO, on ENBN) and D with it through HOLD's tie (MYD), so that Cc holds
no charge; at the wake Y moves only from OUT's level to D's. A second form that held D at VSS in
shutdown and joined Y to it at the bias's return (MDZ, MYE) dropped Y from OUT's level to VSS first
and kicked OUT down by 17 mV: dropped. What is left is 0.77 times the difference between OUT's
shut-down level and D's rest level: 22-43 mV at 1 Mohm with 5 pF (scratch, schematic, the sequencer
through d_cosim, slow and fast at 0 and 70 C), the row's largest cases.

## F17. MONB leaked 0.13 uA from OUT in shutdown (off_leak)
Seen: with its gate at VSS, MONB (190u/0.5u; L = 0.5u has the lower Vt of the reverse short-channel
effect) let 127 nA into OUT held at 1.2 V (tt; the device alone, op), 4.6 uA at the fast corner,
against off_leak's 0.1 uA at tt; with the core in shutdown 129 nA (scratch deck, schematic, tt).
Cause: subthreshold leakage of 190 um of low-Vt width at Vgs = 0, raised by the drain's 1.2 V (DIBL).
Fix: MSS, a switch in series with MONB (240u/0.13u, 24 fingers of 10u as MONB's, gate HOLDN): off in
shutdown, the stack leaks 3.4 nA at tt; on, about 3 ohm, 3 mV at the 1.1 mA sink. First drawn under
MONB's source, where it degenerated MONB's gm: THD at tt -56.08 dB extracted (run G: -56.39), -56.26
on the schematic against -56.52 without it (scratch, tt, the sequencer through d_cosim). Moved above
MONB's drain, where a saturated MONB does not feel it: -56.50 dB on the schematic, sink at fast
1.075 mA (scratch). There, on HOLDN, its gate's 1.2 V edge at the release reached OUT through its
overlap and through MONB's floating drain SM (kicked to 0.28 V): OUT at 1 Mohm with 5 pF jumped 40 mV
at a wake into low power (wake_excursion 39.8 mV at tt against 27.8 mV, scratch run of
benches/wake.sp, schematic). Now its gate SQ comes from a NOR latch reset by HOLD and set by BFAST:
off through a wake into low power, where MONB's gate sits at VSS and nothing needs its drain; on at
the release into fast mode or at BFAST's first rise, and then on until the next hold, through
changes into low power (where MONB's gate is let down slowly, F11). Wake into low power at tt: 27.7
mV again; THD at tt -56.50 dB on the schematic (scratch).

## F18. D, riding on OUT in shutdown, leaked through the mirror (off_leak, the wake)
Seen: with Y and D on OUT in shutdown, OUT at 1 Mohm sat at 0.205 V instead of 0.245 V (tt, low
power), 45 nA leaking from OUT; at the wake OUT then relaxed toward the load's 0.25 V while held, and
that drift counted as an excursion of 41 mV (scratch run of benches/wake.sp, schematic, tt, 1 Mohm
with 5 pF, IN = 0.15 V).
Cause: VCN, the cascodes' gate, left to its diode MDN's slow decay, still turned MC3/MC4 on, and D
(the mirror's gate, on OUT) drew through MC3 and M3.
Fix: MVCN (1u/0.13u, on ENBN) takes VCN to VSS in shutdown: 16.7 nA into OUT at 0.25 V and 34.9 nA at
1.2 V (core alone, tt). Its cost: at the wake VCN comes back slower than the tail, and D overshoots its
level by about 70 mV in low power before it settles, inside the hold (counted in F16's figures).

## F19. The first redraw for stage 4b missed MVCN (LVS)
Seen: LVS counted 40 NMOS in the layout against 41 in the leaves, VCN unmatched (signoff run
signoff/meiba_core.toml --only drc,lvs,pex while stage 4b was drawn).
Cause: the layout was drawn from a device list written before MVCN joined meiba_bias (F18).
Fix: MVCN drawn beside MOFF on ENBN; LVS then matched.

## F20. A transistor clock gate in meiba_ctl made every whole-buffer bench four to five times slower
Seen: the first cut of X1's fix gated CLK in meiba_ctl (CLKI = CLK AND ENB, a NAND2 and an inverter,
schematic) before the sequencer. The drive bench at tt then took 129 s against 25 s on commit 71ed3b7
(signoff sim, extracted + schematic); `make test` (the first run of stage 4b, stopped) spent 16 to 20
minutes on each low-power follow run and 8 on each fast one. ngspice's accounting over 60 us of drive:
10,002 time points and 2,336 rejected against 3,258 and 181; with the gate's two cells replaced by a
wire, 3,516 and 227.
Cause: each CLK edge, twice a microsecond in every bench, now switched two transistor gates with
femtofarad nodes into d_cosim's input bridge: some 40 time points an edge, and Newton failures there.
Looser charge tolerance (chgtol 1e-13) halved it; edge rates and added node capacitance did not help.
Fix: the gate moved into the sequencer, as the plan allows: the kit's latch-based clock gate
sg13g2_lgcp_1 at its entry with EN on its gate (rtl/meiba_seq.sv, u_en_cg), before every flop and the
inner gate. In the d_cosim view the gating is digital; at transistor level (the iq and off benches)
it is the routed cell. meiba_ctl keeps EN's keeper and ENB; its rows clki_follow and clki_gated went
with the gate.

## F21. The change into low power jumps again after a wake into fast mode (glitch_to_lp)
Seen: run H (`.ci/run` on 1b1f51e): glitch_to_lp 47.6-65.5 mV at four of its six low-power corners
against 45.0 mV worst in stage 4 (run G); on the schematic at tt, 70 C, 66.5 mV against 36.3 mV on
stage 4's tree (scratch runs of benches/follow.sp on both trees). The follow bench now wakes from
RST_N into fast mode through the hold before its first change into low power.
Cause: Cc_LP's bottom plate CL is set to OUT's level only in the mixed state (F11's tie MK1/MK2), and
floats in fast mode. The wake passes the mixed state while the output is held, so CL takes the held
OUT's level (the load's 0.25 V), not IN's; at the change into low power the tie pulls CL to OUT's level
just as the bias drops, and the charge kicks Y. On the extracted core alone, with sources for BFAST and
CFAST (tt): 87.7 mV with CL set at 0.25 V and OUT at 0.35 V, 31.6 mV with both at 0.35 V. Any move of
IN in fast mode between two changes does the same; the follow bench makes none, which is why stage 4
met the row.
Fix: not built. A tie weak enough to leave 20 kHz alone (well above 1 Mohm against Cc_LP's 0.9 Mohm
there) settles too slowly (tau of 0.1 ms and more) for a change soon after a wake; a tie for a few
microseconds in fast mode after the release, timed by the sequencer, would need a core port or a
local delay. Row glitch_to_lp stands in signoff/pending with this reason.

## F22. The wake into fast mode at 1 Mohm with 5 pF leaves the span by more than 50 mV
Seen: run N (`signoff sim signoff/meiba.toml wake --corner tt --at mode=1 --at load=4 --at
vin=0.15,0.35` on a8f1c4d, extracted + schematic): EN's rise into fast mode at 1 Mohm with 5 pF gives
55.3 mV at tt, IN = 0.15 V (49.5 mV at 0.35 V), and 63.8 and 65.2 mV at 0 and 70 C, against the wake
rows' 50 mV. Those rows run fast mode into 100 ohm with 5 pF and 1 kohm with 300 pF only (40.0 mV
worst, run H), so CI does not see this load; a release after power-up by RST_N passes the same hold.
Cause: F16's. OUT is high-impedance while held, and at HOLD's release the output devices and MONB's
drain node join a node that holds only 5 pF.
Fix: none built. The case stands in signoff/pending under wake_excursion_lp, and the datasheet names
it.

## F23. BIASOK's trip leaves its band at two crossings
Seen: run M (benches/biasok.sp, unchanged, on a8f1c4d at the corners of signoff/outside/crossings.toml):
with the fast-mode bias BIASOK trips at 4.36 uA rising and 4.32 uA falling at ss, 1.32 V, -20 C
(biasok_fast, at most 4 uA), and at 1.01 uA rising and 0.94 uA falling at ff, 1.08 V, 85 C
(biasok_fast_starved, at least 1 uA). The three sign-off corners hold 1.57 to 2.67 uA (fast-mode
bias, run H).
Cause: in the leaf, the mirrored IREF (MF1/MF2) pulls K down against two long PMOS (MPU1/MPU2,
0.15/40 um) with their gates at VSS, whose current grows with the supply. The sign-off corners pair
slow transistors with 1.08 V and fast with 1.32 V, and the two effects partly offset; the
crossings pair them the other way, so the pull-up is strongest against a slow mirror at 1.32 V, -20 C
and weakest against a fast one at 1.08 V, 85 C.
Fix: none built. IREF is specified at 5 uA and not lower (datasheet), and both cases stand in
signoff/pending.

## F24. Noise near the top of the window, sourcing into 100 ohm at the slow corner
Seen: run Q (benches/noise.sp in a scratch copy with only IN and the load changed, `signoff sim` at
slow and tt on 4068cdb, extracted core): 116.9 nV/rtHz at 100 kHz at slow, IN = 0.35 V into 100 ohm
with 300 pF, and 27.3 at 0.33 V (tt: 22.1 at 0.35 V). The noise bench holds IN = 0.25 V into 1 Mohm
with 300 pF, where noise_fast is met (22.86 nV/rtHz worst, run G).
Cause: sourcing into 100 ohm near IN = 0.35 V at the slow corner, Y rests low and the mirror's cascode
MC4 leaves saturation, so the loop gain falls. Run Q's operating point of the same deck on the
schematic (slow): Y 0.183 V and MC4's source K4 0.160 V at IN = 0.35 V, 23 mV across MC4; at 0.25 V
Y 0.339 V and K4 0.187 V.
Fix: none built. The datasheet names the noise rows' conditions and this case; signoff/pending lists
it (noise_fast_window_top).
