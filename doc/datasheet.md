# MEIBA datasheet: unity-gain class-AB output buffer, IHP SG13G2

MEIBA drives a sensor-excitation or heater pin of an IoT instrumentation chip. It is a unity-gain
class-AB buffer that holds 1 mA static into 100 ohm from 1.2 V. A mode pin selects a fast mode, with
the bias in strong inversion, or a low-power mode, with the bias in subthreshold. A clocked
sequencer moves the core between the modes only through a mixed state that is stable, and flags
READY once the output has settled.

The technique is the enhanced gain-bandwidth class-AB Miller output (Paul et al., IEEE Access 9,
2021, section II), turned over for a PMOS input pair. An auxiliary amplifier with an adaptive load
carries the NMOS output gate Y to the PMOS output gate X, with gain. Both output currents are static.

Devices are sg13_lv MOS, cap_cmim and rppd only.

This sheet is of stage 4b (run H): a shutdown mode with the pin EN (54.7 nA at tt, OUT
high-impedance) and a wake in order (HOLD), on stage 4's buffer (run G: the rest current counted
whole, 236.0 uA against the product's aim of about 170 uA; the change into fast mode still jumps
118-120 mV). Open in this stage: the wake at 1 Mohm with 5 pF (70.3 mV against 50 into low power;
into fast mode 65.2 mV at tt, 70 C, a load the wake rows do not run), the change into low power after
a wake (65.5 mV against 50, the cause found: below), and THD at sf, 1.08 V, -20 C (-54.45 dB, stage
6).

## Where the figures come from

Every figure below names its **view** and its **run**:

| view | meaning |
|---|---|
| extracted | the drawn core (`layout/meiba_core.tcl`), extracted by Magic, capacitance only. The core's own rows (loop gain, noise, the model's block simulations) are this view alone. |
| extracted + schematic | the extracted core with meiba_ctl and meiba_biasok, the two small leaves that stay schematics, and the sequencer's RTL through d_cosim. signoff labels these rows "on the schematic". |
| extracted + schematic + routed | as above, but the sequencer at transistor level: the flow's routed netlist over the kit's standard-cell SPICE, from its steady state in each mode (the iq rows; d_cosim draws no current) |
| model | the real-number model `model/meiba.sv`, fitted at each corner to the extracted core (doc/model.md) |
| RTL / routed | the sequencer in Icarus, and after the kit's OpenROAD flow |

| run | what | where |
|---|---|---|
| Run H | `.ci/run` (`make test`) on a clean clone of commit 1b1f51e with an empty HOME, 2026-12-25, stage 4b; the skew corners by `signoff sim signoff/meiba_crossings.toml thd` on the same commit | `signoff run signoff/meiba.toml`: 47 of 51 items passed; the open rows glitch_to_fast and iq_fast_aim (stage 4) and wake_excursion_lp and glitch_to_lp (stage 4b) are on the pending list. make test stopped there (no pending rows for them yet), so meiba_core.toml and meiba_crossings.toml were judged in run I. Every figure of this sheet's stage 4b sections and performance tables is run H's unless it names another run. |
| Run I | `.ci/run` on a clean clone of commit 1aaad00 (the circuit of run H, with stage 4b's pending rows), HOME unset | meiba.toml SIGNOFF OPEN (47 of 51, faults 4 of 4), meiba_core.toml SIGNOFF PASS, meiba_crossings.toml SIGNOFF OPEN (thd_skew); 35 min 8 s on 8 cores |
| Run G | `make test` on commit af7a3ca (2026-12-25), stage 4 | `signoff run signoff/meiba.toml`: SIGNOFF OPEN, 37 of 39 rows met, the two open rows (iq_fast_aim, glitch_to_fast) on the pending list with their attempt records; the three planted faults caught. `signoff run signoff/meiba_core.toml`: SIGNOFF PASS (DRC, LVS, extraction, ugf_core, the layout fault). `signoff run signoff/meiba_crossings.toml`: SIGNOFF PASS. Stage 4's figures, where this sheet names run G. |
| Run P2 | `make -j5 plots` on commit eeb0905 (its `make thd-long`: the model's long THD record) and `make plots` on 6c7c8b7 (the curves, from runs at tt on the same circuit) | the curves below |
| Run F | `make test` on commit 5962a1b, stage 3 | the figures that stage 4 compares with |
| Run S | `signoff sim signoff/meiba.toml seq_iq --corner tt` on commits afef346, f22c391 and a3030b4 (branch seqtl), and on a7f0dcb (19 flops: the 240-clock count) | the sequencer's own current before and after its clock gating |
| Run K | `signoff sim signoff/meiba.toml pins --corner tt,slow,fast -j 2` on commit 2234f92 | the pin figures of MODE's keeper before stage 4's core (the same leaf; run G repeats the rows) |
| Run M | `signoff sim` of benches/biasok.sp, unchanged, on commit a8f1c4d (2026-12-26) at the four crossings of signoff/outside/crossings.toml (that file's corners with signoff/meiba.toml's biasok bench), fast-mode bias, and low-power bias at 0 and 70 C; schematic leaf on the extracted core | BIASOK's trip at the crossings |
| Run Q | benches/noise.sp copied to a scratch deck with only IN (0.33 and 0.35 V) and the load (100 ohm with 300 pF) changed, `signoff sim` at slow and tt on commit 4068cdb (the circuit of run H), 2026-12-26; extracted core; its operating point also on the schematic, for the inner nodes | the noise near the top of the window into 100 ohm |
| Run N | `signoff sim signoff/meiba.toml wake --corner tt --at mode=1 --at load=4 --at vin=0.15,0.35` on commit a8f1c4d (2026-12-26): the wake bench, unchanged, into fast mode at 1 Mohm with 5 pF, 27 C and (with the low-power rows' temperatures) 0 and 70 C; extracted + schematic | the wake into fast mode at that load |

Corners:

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -20 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

Low-power rows run at 0 and 70 C. "Worst" is the worst figure over the corners and the row's load
grid.

## Pins (meiba_buf)

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | in | follower input, 0.15 to 0.35 V |
| OUT | out | output; loads returned to 0.25 V: 100 ohm to 1 Mohm, 5 to 300 pF in fast mode, 7 kohm and up in low power |
| IREF | in | bench reference, 5 uA into the pin (one NMOS Vgs above VSS), **and not lower**: at ss, 1.32 V, -20 C BIASOK trips close to 5 uA (4.36 uA, fast-mode bias, run M, schematic leaf on the extracted core), so a reference some 13 % low keeps HOLD set and READY low. It has its own source and is not in Iq. |
| MODE | in | 1 fast, 0 low power. CMOS levels, asynchronous. A keeper (MK in meiba_ctl, on only while MODE reads low) holds a floating pin low: low power. Held high through 1 kohm, the pin draws 0.033 nA at tt, 1.7 nA worst (fast); floating from power-up it settles to 1.4 mV worst; MODEI follows a driver through 1 kohm within 3.5 ns (slow). Run K, schematic. While VDD is still below about 0.7 V, a floating pin that starts at 0.25 V (a leak to the load return) reads high for a moment (MODEI up to 0.65 V at slow); it reads low from the end of the 5 us ramp, so RST_N should hold the sequencer until then (the benches release it at 6 us). |
| CLK | in | 1 MHz (the sequencer's clock); stopped at the sequencer's entry by the kit's clock gate while EN is low |
| RST_N | in | asynchronous reset, active low: low-power mode at once, READY low, the output held (HOLD) until the wake's count after RST_N's release, as after EN's rise |
| EN | in | 1 on, 0 shutdown. CMOS levels, asynchronous. A keeper (MKE in meiba_ctl, as MODE's: on only while EN reads low) holds a floating pin low: **a pin floating from power-up shuts the buffer down**. A pin driven high and then left floating is not pulled down by the keeper (off while EN reads high): it keeps its level until its own leakage moves it (not simulated). Held high through 1 kohm, the pin draws 0.033 nA at tt, 1.73 nA worst (fast); floating from power-up it settles to 0.19 mV at tt, 1.4 mV worst (fast) (run H, schematic leaf). |
| READY | out | 1 once the applied mode has settled; falls at once, with no clock edge, when MODE differs from the applied mode. Also falls at reset, in shutdown, and when IREF is lost. |

Inside the drawn core, INN is a sense pin of its own beside OUT. meiba_buf joins it to OUT, which
makes the unity-gain follower.

## Operating conditions

| quantity | fast mode | low-power mode |
|---|---|---|
| supply | 1.08 to 1.32 V | 1.08 to 1.32 V |
| temperature | -20 to 85 C | 0 to 70 C |
| signal window | 0.15 to 0.35 V | 0.15 to 0.35 V |
| load | 100 ohm to 1 Mohm, 5 to 300 pF | 7 kohm to 1 Mohm, 5 to 300 pF |
| IREF | 5 uA, not lower (IREF's pin row) | 5 uA, not lower (IREF's pin row) |
| CLK | 1 MHz | 1 MHz |

## Block diagram

```
            MODE -> meiba_ctl (keeper, buffers)   -> MODEI --+
 IREF -+--> meiba_biasok ---------------------------> BIASOK -+-> rtl/meiba_seq.sv <- CLK, RST_N
       |                                                       |   (d_cosim in simulation;
       |                                                       |    routed, transistor level in iq)
       |                   BFAST, CFAST <- meiba_ctl <- BSEQ, CSEQ <-+      +-> READY
       v                        |
 +-----------+  VBP   +-----------+ Y (first-stage out, MON gate, Miller node)        VDD
 |meiba_bias |------->| meiba_in  |--+----------------------+---------+          +------+
 |ratio per  |  VCN   | PMOS pair |  |  +------------+      |         +--------->| MON  |
 |mode       |------->| NMOS mir. |D-+->| meiba_aux  | X    |  CBAT   |  X       |      |--+-> OUT
 |           |  VCP   +-----------+     | NMOS pair, |------+--||--(Y)+--------->| MOP  |  |
 |           |------------------------->| MA6 / MA5  |                           +------+  |
 +-----------+                          +------------+   meiba_comp: Cc + Rc, OUT to Y    |
                                                          (Cc_LP, Rc_LP switched by CFAST) |
 IN -> INP                                       INN <-------------------------------------+
```

Each leaf is drawn with wires. The SVGs are generated by `make schematic-svg`:

| leaf | what it holds |
|---|---|
| [meiba_bias](schematics/meiba_bias.svg) | the bias distribution |
| [meiba_in](schematics/meiba_in.svg) | the input stage |
| [meiba_aux](schematics/meiba_aux.svg) | the auxiliary amplifier |
| [meiba_out](schematics/meiba_out.svg) | the output stage |
| [meiba_comp](schematics/meiba_comp.svg) | the compensation |
| [meiba_ctl](schematics/meiba_ctl.svg) | the mode pins' buffers and MODE's keeper |
| [meiba_biasok](schematics/meiba_biasok.svg) | the bias-present flag |

## Performance: every row of the specification (run H)

Each row says whether it is locked (the specification's limits) or the project's own. Run H is
stage 4b's buffer; its figures are within a few hundredths of run G's (stage 4) except where a row
says otherwise. Run F's figure (stage 3) is given where stage 4 moved it.

| row | limit | typical (tt) | worst (where) | run F worst | view |
|---|---|---|---|---|---|
| ugf_fast, follower into 300 pF and 1 Mohm | >= 1.5 MHz | 4.17 MHz | 3.45 MHz (slow) | 3.60 MHz | extracted |
| pm_fast, 5 to 300 pF, 100 ohm to 1 Mohm | >= 45 deg | 54.3 deg | 53.05 deg (fast, 300 pF, 100 ohm) | 56.7 deg | extracted |
| pm_lp, 5 to 300 pF, 7 kohm to 1 Mohm, 0 and 70 C | >= 45 deg | 86.0 deg | 84.7 deg (fast, 300 pF, 7 kohm, 70 C) | 83.4 deg | extracted |
| drive_source, 100 ohm, 10 to 100 us | >= 1.0 mA | 1.091 mA | 1.066 mA (slow) | 1.072 mA | extracted + schematic |
| drive_sink, 100 ohm, 10 to 100 us | >= 1.0 mA | 1.088 mA | 1.075 mA (fast) | 1.070 mA | extracted + schematic |
| iq_fast, VDD and the pins' sources, IREF excluded (tt only) | <= 340 uA | 236.0 uA | | 258.5 uA (VDD alone) | extracted + schematic + routed |
| iq_lp, the same (tt only) | <= 6 uA | 4.77 uA | | 5.16 uA (VDD alone) | extracted + schematic + routed |
| noise_fast at 100 kHz, IN = 0.25 V, 1 Mohm with 300 pF | <= 30 nV/rtHz | 20.93 | 22.86 (fast) | 22.85 | extracted |
| thd_fast, 20 kHz, 80 mV, 100 ohm (slow only) | <= -55 dB | | -57.83 dB (slow) | -58.40 dB | extracted + schematic |
| follow_tt, both modes | <= 5 mV | 0.21 mV fast, 1.31 mV low power | | | extracted + schematic |
| follow_fast | <= 5 mV | 0.21 mV | 0.47 mV (fast) | 0.71 mV | extracted + schematic |
| follow_lp, 0 and 70 C | <= 5 mV | 1.85 mV (70 C) | 2.64 mV (fast, 70 C) | 1.93 mV | extracted + schematic |
| ready_fast: \|OUT-IN\| at READY's rise | <= 5 mV | 0.21 mV | 0.46 mV (fast) | 0.70 mV | extracted + schematic |
| ready_lp: \|OUT-IN\| at READY's rise, 0 and 70 C | <= 5 mV | 1.81 mV (70 C) | 2.38 mV (fast, 70 C) | 1.93 mV | extracted + schematic |
| follow_mismatch, 10 samples | <= 10 mV | | 1.13 mV | 1.44 mV | extracted + schematic |
| iq_fast_mismatch, 10 samples at tt | <= 340 uA | 221.6 to 249.2 uA | 249.2 uA | 270.9 uA | extracted + schematic + routed |
| model_settle: 1% settling, model against transistors | <= 15 % | 5.71 % | 10.41 % (fast) | 8.64 % | model against extracted |
| logic_bench: failures of the self-checking bench | 0 | 0 | | | RTL, around the model |
| logic_reset: X or Z outputs after reset | 0 | 0 | | | RTL |
| flow_setup: worst setup slack, slow and fast, 5 % derate | >= 0 ns | | 7.92 ns (slow) | 8.64 ns | routed |
| flow_hold: worst hold slack, slow and fast, 5 % derate | >= 0 ns | | 0.026 ns (fast) | 0.22 ns | routed |
| flow_violations: router and DRC | 0 | | 0 (the density rules aside: below) | 0 | routed |
| noise_fast_stretch (stretch), IN = 0.25 V, 1 Mohm with 300 pF | <= 20 nV/rtHz | 20.93 | 22.86 (fast) | 22.85 | extracted; **missed** |
| offset_sigma, 30 samples, untrimmed (stretch) | <= 2 mV | 0.69 mV sigma | | 0.64 mV | extracted + schematic |

The noise figures are at IN = 0.25 V into 1 Mohm with 300 pF; near the top of the signal window,
sourcing into 100 ohm at the slow corner, the first stage's cascode leaves saturation, the loop gain
falls and the noise is far above 30 nV/rtHz (failing there: 116.9 nV/rtHz at IN = 0.35 V into
100 ohm with 300 pF, 27.3 at 0.33 V; run Q, extracted core).

The project's own rows, in signoff/meiba.toml:

| row | limit | typical | worst (where) | view |
|---|---|---|---|---|
| iq_fast_aim: the product's rest aim, tt | <= 175 uA | 236.0 uA | | extracted + schematic + routed; **missed**, pending with three attempt records (doc/failures.md F10) |
| iq_fast_corners (stretch, printed at every corner) | <= 175 uA | 236.0 uA | 304.6 uA (fast); 177.1 uA at slow | extracted + schematic + routed; **missed** |
| iq_lp_aim (stretch) | <= 5 uA | 4.77 uA | | extracted + schematic + routed |
| glitch_to_fast: OUT's jump at a change into fast mode, IN 0.35 and 0.15 V, 1 kohm + 300 pF | <= 50 mV | 119.8 mV | 117.6 to 119.8 mV at every corner | extracted + schematic; **missed**, pending with three attempt records (doc/failures.md F11) |
| glitch_to_lp: the same into low power, 7 kohm + 300 pF, 0 and 70 C | <= 50 mV | 58.9 mV (70 C) | 65.5 mV (fast, 70 C); run G 45.0 mV | extracted + schematic; **missed** since stage 4b (pending: after the follow bench's wake into fast mode, Cc_LP's plate sits at the held OUT's level, below) |
| pm_mixed: BFAST 0, CFAST 1, the sequencer's mixed state | >= 45 deg | 84.8 deg | 83.4 deg (fast) | extracted |
| pm_mixed_other: BFAST 1, CFAST 0, never entered (stretch, printed) | >= 45 deg | 0.9 deg | -7.3 deg (fast) | extracted; **unstable**, as expected |
| thd_corners: THD at every corner (stretch) | <= -55 dB | -56.31 dB | -52.64 dB (fast; run F -49.78) | extracted + schematic; **missed** at fast |
| thd_model: \|THD model - THD transistors\| | <= 3 dB | 0.99 dB | 0.99 dB (tt) | model against extracted |
| biasok_fast / biasok_fast_starved: IREF at which BIASOK trips | 1 to 4 uA | | 2.67 uA (slow) / 1.57 uA (fast) | schematic leaf on the extracted core |
| biasok_lp / biasok_lp_starved, 0 and 70 C | 1 to 4 uA | | 3.26 uA (fast, 0 C) / 1.12 uA (slow, 70 C) | schematic leaf on the extracted core |
| ready_margin_fast: MODE-to-READY time over settling time | >= 2 | 2.36 | 2.34 (fast) | extracted + schematic |
| ready_margin_lp, 0 and 70 C | >= 2 | 3.78 (70 C) | 2.43 (slow, 70 C) | extracted + schematic |
| ready_iref_loss: READY falls while IREF is missing | 1 | 1 | 1 at every corner | extracted + schematic |
| rc_noise_4ktr: Rc's rppd noise over 4kTR | 0.95 to 1.05 | 1.000 | | kit rppd |
| level_as_fast (stretch): aux tail node at rest | >= 0.1 V | | 0.057 V (slow) | extracted; **missed** |
| level_as_lp (stretch) | >= 0.1 V | | 0.121 V (slow) | extracted |
| mode_high_current: MODE held high through 1 kohm, the source's current at rest | <= 46 nA | | 1.73 nA (fast) | schematic leaf |
| mode_float_level: floating MODE at 100 us, VDD ramped in 5 us, 2 pF and 1 Gohm to 0.25 V | <= 0.1 V | | 1.4 mV (fast) | schematic leaf |
| mode_float_reads_low: MODEI low from the ramp's end | 1 | 1 | 1 at every corner | schematic leaf |
| mode_follow: MODEI within 50 ns of each edge of MODE driven through 1 kohm | 1 | 1 | 1 at every corner | schematic leaf |
| psrr_1k_fast (stretch): 20 log10 \|v(out)/v(vdd)\| at 1 kHz, follower into 10 kohm and 30 pF | <= -60 dB | -94.7 dB | -83.8 dB (fast) | extracted |
| psrr_1k_lp (stretch), 0 and 70 C | <= -60 dB | -65.3 dB (70 C) | -55.2 dB (fast, 70 C; run G -66.2) | extracted; **missed**, cause not found |
| psrr_100k_fast (stretch) | <= -40 dB | -62.4 dB | -61.9 dB (fast) | extracted |

At the crossings of the ranges kept in CI (signoff/meiba_crossings.toml, run G), with the extracted core:
- ff at 1.08 V and 85 C: drive_sink 1.074 mA.
- ff against wcs passives: pm_fast at 300 pF 59.6 deg.
- THD at these crossings stays a printed miss: -51.99 dB (ff_wcs) and -51.59 dB (ff_lv_hot), from
  -49.42 and -51.08 dB in run X.

The whole crossings record is doc/crossings.md.

## Operating modes

| mode | EN | MODE | bias | OUT | supply current at tt (run H) |
|---|---|---|---|---|---|
| fast | 1 | 1 | strong inversion | driven, 100 ohm to 1 Mohm | 236.0 uA |
| low power | 1 | 0 | subthreshold | driven, 7 kohm and up | 4.77 uA |
| shutdown | 0 | either | cut | high-impedance | 54.7 nA |

## Shutdown and wake (stage 4b)

**Shutdown.** EN low, through meiba_ctl at once with no clock (ENB):
- the core's bias is cut: IREF's gate line to VSS (every NMOS mirror off, meiba_biasok's branch with
  them; a present IREF's 5 uA goes to VSS), VBP to VDD, VCN to VSS;
- the sequencer is reset and its clock stopped at its entry (the kit's clock gate): BFAST, CFAST and
  READY fall and HOLD rises at once;
- HOLD holds the output: X at VDD (MOP off), MON's gate line and GB at VSS with MONB's drain switch
  open (MON off), Y and D riding on OUT, so that neither floats and Cc holds no charge;
- OUT is high-impedance. IREF may stay present or be absent.

| figure (run H, extracted + schematic + routed: the sequencer at transistor level) | tt | slow | fast (85 C) | limit |
|---|---|---|---|---|
| iq_off: VDD and every pin's source (MODE, EN, CLK running at 1 MHz, RST_N, IN), IREF excluded; the largest over OUT at 0 V, 0.25 V and VDD | 54.7 nA | 12.8 nA | 1.63 uA | 0.1 uA at tt |
| off_leak: current into OUT held at 0 V, 0.25 V or VDD, the largest | 42.6 nA | 0.8 nA | 1.61 uA | 0.1 uA at tt |

At the fast corner (ff, 85 C) both are leakage of the wide output devices and the standard cells:
printed, not met (pending).

**The wake.** EN's rise brings the bias back at once with HOLD high, and Y tied to D: D and Y move
from OUT's level to the mirror's own. The sequencer moves BFAST and CFAST to the mode that MODE asks
(CFAST first), so that the output is released in the target mode and never passes through the open
jump into fast mode; it clears HOLD 8 (fast) or 40 (low power) clocks after the synchronised BIASOK,
with the state final for MODE. At HOLD's fall Y rejoins MON's gates with its tie to D open, and X is
released last, with D - Y near 0; MONB's drain switch closes at a release into fast mode (into low
power it stays open, MONB's gate being at VSS, until BFAST first rises). READY's settling count (12
or 240 clocks) starts at HOLD's fall.

Wake bench (EN's rise to READY), run H, extracted + schematic (the sequencer's RTL through d_cosim).
Loads to 0.25 V; IN at 0.15 and 0.35 V; low power at 0 and 70 C:

| row | limit | tt | worst (where) |
|---|---|---|---|
| wake_excursion_fast: how far OUT leaves the span between its level at EN's rise and IN, 100 ohm with 5 pF and 1 kohm with 300 pF | 50 mV | 40 mV | 40 mV (tt 1 kohm + 300 pF IN 0.35) |
| wake_excursion_lp: the same, 7 kohm with 300 pF, 1 Mohm with 5 pF and with 300 pF | 50 mV | 62.4 mV (1 Mohm + 5 pF, 0 C, IN 0.15 V; **missed**) | 70.3 mV (slow 1 Mohm + 5 pF 0 C IN 0.15) **missed** (pending) |
| wake_ready_margin_fast: READY's count (HOLD's fall to READY) over OUT's settling within 1 mV from HOLD's fall | >= 2 | 33.51 | 17.71 (slow 100 ohm + 5 pF IN 0.35) |
| wake_ready_margin_lp | >= 2 | 6.15 | 4.15 (slow 7 kohm + 300 pF 0 C IN 0.15) |
| wake_ready_err_fast: \|OUT - IN\| at READY's rise | 5 mV | 1.07 mV | 2.38 mV (fast 100 ohm + 5 pF IN 0.35) |
| wake_ready_err_lp | 5 mV | 1.85 mV | 2.64 mV (fast 7 kohm + 300 pF 70 C IN 0.15) |

From EN's rise, READY comes after about 28 us into fast mode and 282 us into low power (tt). The
largest excursions are at 1 Mohm with 5 pF, in both modes, where OUT is high-impedance while held: Y
moving from OUT's shut-down level to D's rest level moves OUT through Cc (16.5 pF in low power against
5 pF), the leakage that pulled OUT below 0.25 V in shutdown stops, and at HOLD's release the output
devices and MONB's drain node join a node that holds only 5 pF. **A wake into fast mode (EN's rise,
or RST_N's release after power-up) at 1 Mohm with 5 pF leaves the span by more than 50 mV**
(failing; the wake rows do not run that load): 55.3 mV at tt, IN = 0.15 V, and 63.8 and 65.2 mV at
0 and 70 C (run N, EN's rise). Among the wake rows' fast-mode loads, the largest is at 1 kohm with
300 pF, IN = 0.35 V, where the release's step overshoots (doc/failures.md F16 to F18, F22).

![Wake](plots/wake.png)

The follow bench runs one shutdown and wake in each mode (EN low for 20 us, IN at 0.15 V), and its
plateaus after the wake meet the follow rows.

## Mode changes and READY

The sequencer (`rtl/meiba_seq.sv`, synthesisable SystemVerilog) works as follows:
- **MODE is synchronised.** It passes two flops on CLK before it becomes the applied mode.
- **The core passes only through the stable mixed state.**
  - Into fast mode, CFAST rises first, then BFAST four clocks later.
  - Out of fast mode, BFAST falls first, then CFAST.
  - So the core passes only through BFAST = 0 with CFAST = 1 (row pm_mixed). It never enters the
    other mixed state (pm_mixed_other, unstable).
- **READY falls at once when MODE moves.**
  - It falls combinationally, in the same time step as a MODE edge that differs from the applied
    mode.
  - It stays low while a MODE level other than the applied one is still in the synchroniser.
  - It falls two clocks after BIASOK falls, and at RST_N low.
- **READY rises after a settling count.** The count runs in the final state, only while the
  synchronised BIASOK is high; a BIASOK fall clears it.
  - After a change into fast mode, READY comes 19.5 us after MODE's edge (12 clocks).
  - After a change into low power, it comes 247.5 us after (240 clocks; 97.5 us in stage 3).
  - Each time is at least twice the worst settling measured: 8.3 us into fast mode and 102 us into
    low power at slow, 70 C (rows ready_margin_*). Stage 4's quiet change into low power (below)
    settles more slowly: MONB's gate is let down over some 20 us, and the low-power input tail is a
    third smaller.
- **BIASOK** comes from meiba_biasok. IREF's gate line is mirrored against a weak PMOS threshold and
  squared by inverters. It trips at 1.1 to 3.3 uA of IREF over both modes and the three sign-off
  corners (tt, slow, fast; run H). At two crossings the trip leaves the rows' 1 to 4 uA band
  (failing; fast-mode bias, run M): at ss, 1.32 V, -20 C it trips at 4.36 uA rising and 4.32 uA
  falling; at ff, 1.08 V, 85 C at 1.01 uA rising and 0.94 uA
  falling. With the low-power bias it stays within the band at every crossing (1.09 to 3.26 uA,
  0 and 70 C, run M). doc/crossings.md has the figures.
- **Clock gating.** CLK enters through the kit's clock gate sg13g2_lgcp_1 with EN on its enable,
  so in shutdown nothing in the sequencer toggles. Once the applied mode is reached and counted (the
  output released, the count done, BIASOK's flops high, the state final, the target equal to MODE's
  second flop), only the four synchroniser flops are clocked; the other 16 take the clock through a
  second such gate. No port behaves otherwise (stage 3's lockstep comparison of the RTL with and
  without the inner gate; the logic bench and reset test run on the gated RTL).
- **Reset and shutdown.** RST_N low or EN low resets every flop at once: BFAST, CFAST and READY fall
  and HOLD rises. After the release, the wake's hold count runs first (8 clocks into fast mode, 40
  into low power, after the synchronised BIASOK with the state final), then READY's settling count.
  The logic bench counts every clock with BFAST 1 and CFAST 0 as a failure: 0 in run H.
- **In simulation**, the transistor benches run this RTL through ngspice's d_cosim (Icarus) from
  power-up, with bridges that have the edges of the kit's sg13g2_buf_2. The iq bench takes instead
  the routed netlist at transistor level, each mode from its steady state (below).
- **The noise and loop-gain benches** take the core with BFAST and CFAST from sources instead: their
  operating point comes before any clock edge.

Follow bench, run G (extracted + schematic). Each figure is the larger over the change with IN at
0.35 V and the change with IN at 0.15 V:

| change into | MODE to READY | settling (within 1 mV) | \|OUT-IN\| at READY | jump before READY (glitch_mv) | run F's jump |
|---|---|---|---|---|---|
| fast, tt | 19.5 us | 8.25 us | 0.21 mV | 119.8 mV | 123.6 mV |
| fast, worst corner | 19.5 us | 8.33 us (fast) | 0.46 mV (fast) | 117.6 to 119.8 mV | 121.3 to 123.6 mV |
| low power, tt (0 and 70 C) | 247.5 us | 57.5 to 65.5 us | 1.15 to 1.80 mV | 35.6 to 40.9 mV | 134.8 to 146.6 mV |
| low power, worst corner | 247.5 us | 102.0 us (slow, 70 C) | 2.39 mV (fast, 70 C) | 45.0 mV (fast, 0 C) | 159.1 mV |

**The jump into low power** was 29 to 45 mV over the six low-power corners in stage 4 (run G; in run H,
after the follow bench's wake into fast mode, 30.0 to 65.5 mV: missed, see Not run, not met; row glitch_to_lp,
at most 50 mV; doc/failures.md F11 has the attempts). Its three causes and what stage 4 did:
- The mirror's sections were cut while the bias was still fast: BFM, BFAST again through two slow
  devices in meiba_out, times the cut of meiba_in's sections and the low-power tail's diode switch in
  meiba_bias to the bias's own fall.
- MONB left Y at once while X still held MOP at the fast rest current: MONB's gate is now let down,
  not pulled, by a few-nA pull-down on IREF's gate line, so its current falls over some 20 us while
  the low-power loop lifts X.
- Cc_LP's bottom plate floated in fast mode and kicked Y when CFAST joined it again: it is now tied
  to CR (OUT through Rc) by about 0.15 Mohm in the mixed state only, so it joins at OUT's level; in
  fast mode the tie is off and the fast loop is as it was.

**The jump into fast mode** stays 118 to 120 mV (row glitch_to_fast, pending). It comes at BFAST's
rise when the change starts at IN = 0.15 V: the fast-mode bench's 1 kohm load (low power is specified
from 7 kohm) is sunk in low power by MONA alone with Y at 0.49 to 0.55 V, and MONB joins at that Y.
At IN = 0.35 V the jump is 20 to 29 mV. A bring-up of MONB that follows Y over 20 us or more, robust
over the corners, would be needed; three attempts are recorded (doc/attempts, doc/failures.md F11).

READY's rise comes well after the jump and the settling in both directions.

![Mode change](plots/mode_change.png)

## Supply current against the product's rest aim

| mode | Iq at tt, VDD and the pins, IREF excluded (run G, extracted + schematic + routed) | run F (VDD alone, d_cosim) | limit | the product's aim |
|---|---|---|---|---|
| fast | 236.0 uA | 258.5 uA | 340 uA | about 170 uA at rest (row iq_fast_aim: 175 uA) |
| low power | 4.77 uA | 5.16 uA | 6 uA | 5 uA (row iq_lp_aim) |

**What it counts.** All that VDD and the pins' sources (MODE, CLK, RST_N, IN) deliver, averaged over
whole clock periods in each mode's steady state; IREF alone is excluded. The sequencer is at
transistor level (its routed netlist over the kit's standard-cell SPICE, CLK at 1 MHz), since d_cosim
draws no current. At tt: MODE's source 0.00004 uA in fast mode (MODE's keeper, doc/failures.md F9;
2.32 uA with stage 3's pull-down), CLK, RST_N and IN each under 0.0001 uA. The sequencer alone draws
0.37 uA in either steady state (run S, on a7f0dcb and on afef346 alike; 0.56 uA before its clock gating, 0.58 uA with the 58
hold-delay cells the flow inserted before, doc/failures.md F12). Over the corners (row
iq_fast_corners): 177.1 uA at slow, 304.6 uA at fast (ff, 1.32 V, 85 C; outside the locked rows,
which hold tt); low power 3.27 uA at slow, 13.9 uA at fast. Under mismatch at tt, 10 samples: 222.6
to 248.9 uA in fast mode.

**The aim of about 170 uA is not met** (iq_fast_aim, pending with three attempt records). Where the
current goes at tt (the core's schematic, scratch operating point of doc/failures.md F10): about
182 uA in the output stage, 27 uA in the input tail, 23 uA in the aux tail, 5.6 uA in the bias leaf
(10.1 uA in stage 3), the rest in meiba_ctl, meiba_biasok and the sequencer. The output stage's rest
current sets both its own linearity into 100 ohm and the output pole at 300 pF; every lower rest
current tried lost THD at tt against stage 3's -56.05 dB, which stage 4 keeps (-56.39 dB, run G).

**Figures of merit, with the definitions of Paul et al.** ("An Enhanced Gain-Bandwidth Class-AB
Miller Op-Amp With 23,800 MHz-pF/mW FOM, 11-16 Current Efficiency and Wide Range of Resistive and
Capacitive Loads Driving Capability", IEEE Access 9, 2021, section I: FOM_SS = f_u C_L / P, and the
static current efficiency FOM_CEStat = I_outmax into R_L / P, P the rest power):

| | f_u at 300 pF | rest power | FOM_SS (MHz pF/uW) | static current / rest power (uA/uW) |
|---|---|---|---|---|
| MEIBA, fast mode, tt (run G: UGF extracted; rest power extracted + schematic + routed) | 4.18 MHz (1 Mohm) | 236.0 uA x 1.2 V = 283.2 uW | 4.43 | 1 mA / 283.2 uW = 3.53 |
| MEIBA, low power, tt (run G, the same views) | 41.6 kHz (1 Mohm) | 4.77 uA x 1.2 V = 5.73 uW | 2.18 | 14 uA (0.35 V into 7 kohm) / 5.73 uW = 2.44 |
| Paul et al., measured (their Table 7), strong inversion, 130 nm, +-0.6 V | 10 MHz | 126 uW | 23.81 | 8 (1.2 mA into 250 ohm) |
| Paul et al., simulated (their Table 6), strong inversion / subthreshold | 10 / 0.4 MHz | 126 / 3 uW | 24 / 40 | 9.5 / 14 |

MEIBA's rest power buys a 1 mA static drive into 100 ohm at a 0.15-0.35 V window from 1.2 V, a
UGF of 3.45 MHz or more into 300 pF and 1 Mohm at every corner (run H), less into 100 ohm (2.25 MHz
at tt, IN = 0.25 V, run G), and THD of -55 dB or better into 100 ohm at every corner but fast; its
figures of merit are a fifth (FOM_SS) to a half (static efficiency) of the paper's.

## Supply rejection

OUT against a small tone on VDD, 20 log10 |v(out)/v(vdd)| (AC), the core alone as a follower at
IN = 0.25 V into 10 kohm and 30 pF, BFAST and CFAST following VDD as meiba_ctl's inverters give them
(benches/psrr.sp; run G, extracted core):

| mode | 1 kHz, tt | 1 kHz, worst | 100 kHz, tt | 100 kHz, worst |
|---|---|---|---|---|
| fast | -93.9 dB | -89.0 dB (fast) | -63.0 dB | -62.6 dB (fast) |
| low power, 0 and 70 C | -68.0 dB (70 C) | -66.2 dB (fast, 70 C) | -28.9 dB (0 C) | -25.9 dB (slow, 0 C) |

The aims (stretch rows) are -60 dB at 1 kHz in both modes and -40 dB at 100 kHz in fast mode: met.
Low power at 100 kHz, above its 40 kHz unity-gain frequency, has no row.

![Supply rejection](plots/psrr.png)

## THD

THD at 20 kHz, 80 mV about 0.25 V, into 100 ohm, fast mode. Run H, extracted + schematic (stage 4b:
the hold switches in the core); run G is stage 4's core:

| corner | THD (run H) | run G | run F |
|---|---|---|---|
| slow (the locked row) | -57.83 dB | -57.89 dB | -58.40 dB |
| tt | -56.31 dB | -56.39 dB | -56.05 dB |
| fast | -52.64 dB | -52.68 dB | -49.78 dB |
| sf, 1.08 V, -20 C (row thd_skew, gating) | -54.45 dB (**missed**) | -54.5 dB (review W1) | |
| fs, 1.08 V, -20 C (row thd_skew, gating) | -56.75 dB | | |
| sf, 1.32 V, 85 C (thd_skew_hot, printed) | -51.35 dB | -51.4 dB (review W1) | |
| fs, 1.32 V, 85 C (thd_skew_hot, printed) | -51.34 dB | -51.4 dB (review W1) | |

The skew corners (typical passives, signoff/meiba_crossings.toml) show what the ss and ff corners
hide: a class-AB stage's rest current and linearity follow the N/P balance. Into 100 ohm the loop is
DC-gain-bound (review W1); stage 6 raises the loop gain there. The hold switches sit off the gain
path: MONB's switch MSS above its drain, where the saturated MONB does not feel its 3 ohm (under the
source it cost 0.26 dB at tt on the schematic, doc/failures.md F17).

**The fast corner misses the -55 dB aim** (stretch). At ff and 85 C, Y rests near 0.20 V, too low for
the mirror and its cascode to be saturated together (doc/failures.md F6). Stage 4's cascode bias
(meiba_bias's VCN diode, 0.15u/3.3u) moved MC4 nearer saturation there: 2.9 dB better. The crossings
ff_wcs and ff_lv_hot give -51.99 and -51.59 dB (run G).

Long record against amplitude: **model figures**, from `make thd-long` inside run P2. The model's
defaults are the extracted core at tt; it runs 200 periods. The model's THD at 80 mV agrees with the
transistors within 0.99 dB at tt (row thd_model), so the record is published. doc/model.md has the
table.

![THD against amplitude](plots/thd_amplitude.png)

## Loop gain and step response

Loop gain broken at OUT, fast mode, IN = 0.25 V, 300 pF, extracted, tt (run G; the curve from run P2):

| load | DC loop gain | loop gain at 20 kHz | UGF | phase margin (least of IN = 0.15, 0.25, 0.35 V) |
|---|---|---|---|---|
| 1 Mohm | 71.8 dB | 47.8 dB | 4.18 MHz | 63.6 deg |
| 100 ohm | 38.8 dB | 36.7 dB | 2.25 MHz | 54.3 deg (IN = 0.35 V: MOP at 1 mA) |

![Loop gain](plots/loopgain_300p.png)

Step 0.175 to 0.325 V into 1 kohm and 300 pF, fast mode, 1% settling (model bench, run G):

| corner | transistors (extracted) | model | error |
|---|---|---|---|
| tt | 0.256 us | 0.271 us | 5.53 % |
| slow | 0.268 us | 0.294 us | 9.59 % |
| fast | 0.242 us | 0.267 us | 10.11 % |

One of the model's large-signal parameters (kff) is fitted to a similar rising step on the same
corner, so this comparison is not a fully independent check (doc/model.md, doc/failures.md F8).

![Step response](plots/step.png)

Model parameters at tt, fast mode (run G, fitted to the extracted core; model/meiba.sv's defaults,
written by model/update_defaults.py from that fit):

| parameter | value |
|---|---|
| GBW | 5.19 MHz |
| UGF into 300 pF, 1 kohm | 4.11 MHz |
| PM into 300 pF, 1 kohm | 69.6 deg |
| slew, rising | 5.11 V/us |
| slew, falling | 2.41 V/us |
| current limit, source | 3.44 mA |
| current limit, sink | 1.81 mA |
| offset (no mismatch) | 47.5 uV |
| input noise (100 kHz, IN = 0.25 V, 1 Mohm with 300 pF) | 20.9 nV/rtHz |

The low-power parameters and their limits are in doc/model.md.

## Offset

Untrimmed: there is no trim. Fast mode, follower at 0.25 V: the sigma over 30 fixed-seed mismatch
samples at tt is **0.82 mV** (run G, extracted + schematic; stretch row offset_sigma, limit 2 mV;
0.64 mV in run F).

## Area

| part | area |
|---|---|
| drawn core | 22,107 um2 (signoff's meiba_core.area_um2, run G), about 154 x 143 um, most of it the compensation capacitors |
| sequencer, after the kit's OpenROAD flow (flow/run_flow.sh, run G) | 1,927 um2 of standard cells (20 % of its 100 um core) in a 140 um block; 19 flops, one clock gate |
| meiba_ctl and meiba_biasok | schematics, not drawn |

The sequencer's routed block passes the router's and KLayout's DRC with no violation. The platform
deck's 15 chip-level density items are printed beside the count, not in it: fill is the chip's
(signoff/pending, flow_density).

![Layout of the core](layout.png)

## Not run, not met, not built

All of these are listed in signoff/pending:
- **The rest current's aim** (iq_fast_aim, 175 uA at tt): 236.0 uA, with three attempt records; THD
  at tt binds (doc/failures.md F10).
- **The jump into fast mode** (glitch_to_fast, 50 mV): 117.6 to 119.8 mV, with three attempt records
  (doc/failures.md F11).
- **THD at the fast corner and the fast crossings** misses -55 dB (stretch).
- **Noise** is 22.86 nV/rtHz against the stretch aim of 20.
- **The aux tail node** rests at 0.057 V at slow (stretch).
- **The flow's density rules** are left to the chip.
- **The F5 stall** (doc/failures.md F5) has no circuit-level cause found.
- **The wake into low power at 1 Mohm with 5 pF** (wake_excursion_lp, 50 mV): 52.1 to 70.3 mV in
  four of its 36 cases, run H (doc/failures.md F16, F18). The wake rows' other cases are within
  50 mV. A wake into fast mode at 1 Mohm with 5 pF, a load those rows do not run, leaves the span by
  more than 50 mV too (failing): 55.3 mV at tt, 27 C and 65.2 mV at 70 C (run N; doc/failures.md F22).
- **The change into low power after a wake into fast mode** (glitch_to_lp, 50 mV, met in stage 4 at
  45.0 mV): 47.6 to 65.5 mV at four of the six low-power corners, run H. Cc_LP's plate CL is set to
  OUT's level only in the mixed state; the wake passes that state while OUT is held at the load's
  level, and CL keeps that level into fast mode (87.7 mV with CL set at 0.25 V and OUT at 0.35 V,
  31.6 mV with both at 0.35 V: scratch decks of the extracted core, tt). The same happens after any
  move of IN in fast mode between two changes, which the follow bench does not make. Planned: CL tied
  to OUT's level in fast mode too, weakly enough to leave 20 kHz untouched; not built.
- **THD at sf, 1.08 V, -20 C** (thd_skew, -55 dB): -54.45 dB (review W1: -54.5 dB on stage 4's
  core); stage 6. At 1.32 V, 85 C both skews read -51.3 dB (printed).
- **Shutdown current and leakage at the fast corner** (85 C): 1.63 and 1.61 uA (stretch; the rows
  hold 0.1 uA at tt: 54.7 and 42.6 nA).
- **PSRR at 1 kHz in low power at the fast corner, 70 C**: -55.2 dB (stretch -60; run G -66.2 dB),
  cause not found.
- **BIASOK at two crossings** (biasok_fast, biasok_fast_starved; 1 to 4 uA): 4.36 uA at ss, 1.32 V,
  -20 C and 0.94 uA at ff, 1.08 V, 85 C, fast-mode bias (run M; doc/crossings.md, doc/failures.md
  F23).
- **Noise near the top of the window, sourcing into 100 ohm at the slow corner**: 116.9 nV/rtHz at
  IN = 0.35 V (run Q, extracted core), failing (doc/failures.md F24); the noise rows hold at
  IN = 0.25 V into 1 Mohm with 300 pF.

What was not run:
- Wire resistance was not extracted (capacitance only).
- Antenna rules were not run on the core.
- meiba_ctl and meiba_biasok are not drawn (stage 5a).
- A pin EN driven high and then left floating was not simulated (the pin table says what it does).
- The follow bench's mode-change figures in the table under Mode changes are run G's (stage 4).
- The crossings were run without mismatch.
- The iq bench takes each mode's steady state from the operating point (every flop's storage node
  at its register's value in that state, from an Icarus run of the RTL): clocking through the
  240-clock settling count at transistor level is too slow. The change between the modes runs on
  the sequencer's RTL through d_cosim.
- ngspice has no periodic noise analysis, so the noise of the clocked circuit is the .noise figure
  of the core with its controls held.
