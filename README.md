# MEIBA: class-AB output buffer, IHP SG13G2

MEIBA is analog IP: a unity-gain class-AB output buffer for the sensor-excitation and heater-drive pin
of an IoT instrumentation chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It holds 1 mA static into
100 ohm from a 1.08-1.32 V supply, with a fast mode (bias in strong inversion, -20 to 85 C) and a
low-power mode (bias in subthreshold, 0 to 70 C) chosen by the MODE pin. Signal window 0.15-0.35 V,
loads returned to 0.25 V.

Its technique is the enhanced gain-bandwidth class-AB Miller output (Paul et al., "An Enhanced
Gain-Bandwidth Class-AB Miller Op-Amp With 23,800 MHz-pF/mW FOM, 11-16 Current Efficiency and Wide
Range of Resistive and Capacitive Loads Driving Capability", IEEE Access 9, 2021, section II), turned
over for a PMOS input pair: the first stage drives Y, the NMOS output gate and Miller node; an
auxiliary NMOS pair with a PMOS adaptive load (MA6 in triode under the cascode MA5) carries Y to X,
the PMOS output gate, with gain, so that both output currents are static; CBAT joins X and Y for fast
edges; Cc in series with Rc runs from OUT to Y.

```
 IREF                                                                VDD
  |  VBP   +-----------+ Y (first-stage out, MON gate, Miller node)  |
 +------+->| meiba_in  |--+----------------------+---------+      +------+
 |meiba_|  | PMOS pair |  |  +------------+      |         +----->| MON  |
 | bias |  | cascoded  |D-+->| meiba_aux  | X    |  CBAT   |  X   |      |--+--> OUT
 |      |  | NMOS mir. |     | NMOS pair  |------+--||--(Y)+----->| MOP  |  |
 |ratio |  +-----------+     | MA6 under  |                       +------+  |
 |per   |--VCN (cascodes)    | MA5 (VCP)  |    meiba_comp: Cc + Rc from OUT to Y
 |mode  |--VCP-------------->+------------+    (Cc_LP and Rc_LP switched by CFAST)
 +------+ <- BFAST, CFAST <- meiba_ctl <- BSEQ, CSEQ <- rtl/meiba_seq.sv <- MODEI, BIASOK, CLK, RST_N, ENB
    ^ ENB (bias on) <- meiba_ctl <- EN;  HOLD (output held) <- rtl/meiba_seq.sv
                                                           (READY out; BIASOK from meiba_biasok on IREF)
```

The mode sequencer synchronises MODE, moves the core through the one stable mixed state (CFAST
first into fast mode, BFAST first out of it), and raises READY after a settling count; READY falls at
once when MODE moves, at reset, and when IREF is lost (doc/datasheet.md, Mode changes). Inside the
core (stage 4), BFM times the mirror's sections and the low-power tail to the bias's own fall, MONB's
gate is let down slowly into low power, and Cc_LP's plate is tied to OUT's level in the mixed state,
so that the change into low power stays within 45 mV.

Shutdown (stage 4b): EN low (a pin floating from power-up reads low through its keeper) cuts the
core's bias at once through ENB (IREF's gate line to VSS, VBP to VDD, VCN to VSS), stops the
sequencer's clock at its entry (the kit's clock gate) and resets the sequencer, which drops BFAST, CFAST and READY and
raises HOLD at once: X at VDD, MON's gates at VSS with MONB's switch MSS open, Y and D riding on OUT,
OUT high-impedance. At EN's rise the bias returns with HOLD high, Y tied to D; the sequencer moves
BFAST and CFAST to the mode that MODE asks (CFAST first), clears HOLD a wake count after the
synchronised BIASOK, so that X is released with D - Y near 0 and in the target mode, and raises READY
a settling count later (doc/datasheet.md, Shutdown and wake).

| file | what |
|---|---|
| `xschem/meiba_{bias,in,aux,out,comp}.sch` | the core's leaf cells, hand-written xschem schematics drawn with wires; each device's size has its reason beside it |
| `xschem/meiba_ctl.sch`, `xschem/meiba_biasok.sch` | the mode pins' buffers with MODE's keeper (a floating MODE reads low), and the bias-present flag: leaves at the buffer level, outside the drawn core (schematics) |
| `spice/meiba_core.spice` | the core (ports VDD VSS INP INN OUT IREF BFAST CFAST ENB HOLD), hand-written |
| `spice/meiba_buf.spice` | the buffer as delivered (VDD VSS IN OUT IREF MODE CLK RST_N READY EN): core, meiba_ctl, meiba_biasok and the sequencer as one subcircuit `meiba_seq` (the routed netlist's ports), hand-written |
| `spice/meiba_seq_models.spice` | `meiba_seq` as the RTL in d_cosim with its bridges, for every transistor bench but iq (hand-written; d_cosim draws no current) |
| `rtl/meiba_seq.sv`, `rtl/meiba_seq_cosim.sv` | the mode sequencer (synthesisable SystemVerilog; EN and RST_N reset it; HOLD holds the core's output through the wake; all but its synchronisers clocked through the kit's clock gate sg13g2_lgcp_1) and its one-vector shell for d_cosim (`make cosim`) |
| `tb/` | the sequencer's self-checking Icarus bench around the model, and its reset test (`make logic`), EN's cases among them and a count of every clock with BFAST 1 and CFAST 0; `meiba_seq_state_tb.sv`, which prints every register in the low-power, fast and shutdown steady states (`make seqtl`) |
| `flow/` | one script around the kit's stock OpenROAD flow: the sequencer placed, routed and timed at slow and fast with a 5 % derate, its clock gate checked (`make flow`) |
| `flow/seq_spice.sh`, `flow/seq_cdl.tcl`, `flow/seq_spice.tcl`, `flow/seq_states.tcl` | the routed sequencer for ngspice (`make seqtl`): write_cdl of the flow's result, `build/seqtl/meiba_seq.spice` over the kit's standard-cell SPICE, and the steady states (low power and fast; shutdown, `meiba_seq_off_*`) as `.ic` on each flop with the control lines that save and check them (build products, not committed) |
| `model/` | the real-number model `meiba.sv`, its bench `model_bench.tcl` (block simulations of the extracted core, fit, comparison), its testbench, `update_defaults.py` (writes meiba.sv's default parameters and tables from the model bench's fit at tt), and `model.mk` (`make thd-long`, `make test-settle`) |
| `layout/meiba_core.tcl` | the core drawn in Magic Tcl with the kit's device generators (hand-written; `make layout`) |
| `layout/layout.mk`, `layout/plot_layout.py` | the layout's make rules (GDS, EXTBlock over the rppd, LVS netlist) and the script that generated `doc/layout.png` |
| `layout/rules/own_rules.py` | the project's own measurement of two kit rules, LU.b and the wide-metal spacing, on the built layout |
| `benches/*.sp` | plain ngspice decks, one per bench: loopgain, drive, iq, seq_iq, levels, noise, thd, offset, follow, rnoise, biasok, pins (MODE's and EN's pins and keepers, meiba_ctl alone: current when held high, level when floating from power-up, MODEI and ENB following a driver through 1 kohm), off (the buffer in shutdown, OUT held at 0 V, 0.25 V and VDD: supply and OUT currents), wake (EN's rise to READY: OUT's excursion, READY's margin and error), psrr (OUT against a tone on VDD, the core alone; its curve in psrr_curve.dat); iq, seq_iq and off take the sequencer at transistor level (`build/seqtl`) |
| `benches/thd.tcl`, `benches/settle.tcl`, `benches/wave.tcl` | the THD measurement (DFT over whole periods), the 1 % settling measurement, and the waveform reader they share |
| `signoff/meiba.toml` | kind models: every locked row (`meiba.limits.toml`, the lock's copy) and the project's rows, on the extracted core, among them MODE's pin (mode_high_current, mode_float_level, mode_float_reads_low, mode_follow; bench pins) and the stretch PSRR rows (psrr_1k_fast, psrr_1k_lp, psrr_100k_fast; bench psrr), stage 4's rest-current and mode-change rows (iq_fast_aim, iq_fast_corners, iq_lp_aim, glitch_to_fast, glitch_to_lp), stage 4b's EN pin rows (en_high_current, en_float_level, en_float_reads_low, en_follow), shutdown rows (iq_off, off_leak and their stretch copies at every corner) and wake rows (wake_excursion, wake_ready_margin, wake_ready_err, each per mode); the model, logic and flow command benches; four planted faults |
| `signoff/meiba_core.toml` | kind analog: the drawn core's DRC, LVS, extraction, one UGF row and the layout fault |
| `signoff/meiba_crossings.toml` | the crossing cases that CI keeps, and THD at the N/P skew corners (thd_skew at sf and fs, 1.08 V, -20 C, gating; thd_skew_hot at 1.32 V, 85 C, printed); `signoff/outside/crossings.toml` is the whole crossings run (`make crossings`, not in CI) |
| `signoff/pending` | the one list of what is not met or not built |
| `doc/attempts/` | one record for each attempt at a project row left unmet after three attempts (the rows' `out_of_reach` in signoff/meiba.toml) |
| `tests/` | the THD and settling measurements' tests (`test_thd.tcl`, `test_settle.tcl`, their shared `harness.tcl`, cases in `tests/cases/` with their generators), the rule checks' tests (`test_rules.sh`), and the planted faults (`tests/faults/*.patch`) |
| `doc/` | `datasheet.md` (the product's datasheet, with `plots/` made by `make plots` from `plots/make_plots.py`), `model.md`, `design_review.rst` (the review table), `failures.md`, `crossings.md`, `layout.png`, `schematics/` (SVGs generated by `make schematic-svg`) |

Netlists, layouts and extractions that the build makes (`build/`) are not committed. Junction areas:
the kit's sg13_lv_nmos/pmos subcircuits compute as, ad, ps and pd from w and ng on the schematic;
the extracted netlist gives them. The core's wiring and MIM bottom plates come from the extraction;
meiba_ctl and meiba_biasok, which stay schematics, keep their estimated wire loads (the kit's
cparasitic).

## Layout

`make layout` builds `build/layout/meiba_core.gds` from `layout/meiba_core.tcl` (Magic, the kit's FET,
MIM and rppd generators, plain paint; no router), drawn for the stage-4 leaves with their second step
and the mode-change devices (commits a412f8f and 8f37d6f; MB1 shortened to 4.5u in 7c261e8), and for
stage 4b's shutdown devices (commits f712061 to e9becd8: the bias cut MEI1/MEI2, MOFF, MVBP, MVCN in
the bias row; MYD at the middle corridor's foot; MSS, MONB's 240u drain switch, beside MONB on SM, and
MYO; the hold switches with GB's switch block in a row R3r right of CBAT; MSS's gate latch in a short
row R3q above it). 22,107 um2 (signoff's figure meiba_core.area_um2, `signoff run
signoff/meiba_core.toml --only drc,lvs,pex` on e9becd8: DRC clean, LVS 87 devices and 10 ports),
154.3 x 143.3 um, most of it the compensation capacitors (the first stage-4 drawing, commit 50c20d6:
22,967 um2).

![The drawn core](doc/layout.png)

- Three transistor rows under the MIM capacitors: the bias leaf; the mirror, the aux pair and MON;
  the compensation switches, the input pair, MA5/MA6 and MOP. Each diffusion column climbs on Metal4
  to its net's Metal5 track; rows meet through Metal4 jumpers in three corridors. Two short rows hold
  the mode-change devices: meiba_out's long, narrow MB1/MB2 (BFM), MPS and MPD at the bias row's right
  end, under MONB and GB's switch block; meiba_comp's MK1/MK2 and MKI1/MKI2 above the compensation
  switches, beside Rc_LP's CR end, their tracks joined to the left corridor. BFM has a track of its own
  between the bias row and the middle row, to MSB and, through their bottom gate straps, to MS3/MS4.
- Each device keeps the schematic's fingering. The VCN stack MPN0-MPN3 is one active strip of four
  gates (the generator's 8/1 with 4 fingers), its inner columns the stack's nodes, and MK1/MK2 one
  strip of two 0.3/2 gates with CT in the middle; the tail MT (22/1, 11 fingers of 2 um) one strip
  beside the compensation switches. MPD's length is one variable (LPD, 20 um): it is last in its row,
  so that only the two jumpers right of it move; drawn at 12 and 30 um (the leaf changed to match, in
  a scratch copy) it stays DRC and LVS clean with the same area.
- Input pair M1/M2 in common centroid over two rows (A B B A / B A A B, 2-finger units on one shared
  TAIL), dummies at both ends, in its own n-well. The mirror sections and cascodes, and the aux pair
  (A B B A A B B A of 2-finger units, MA1 80/0.5 and MA2 82/0.5 in 8 fingers each: strips of their
  own, 10 and 10.25 um fingers), interdigitated with dummies.
- MOP (104/0.3, 8 fingers) and MON (MONA 5.6/0.5, then MONB 190/0.5 in 19 fingers) beside OUT. MONB's
  gate GB leaves on its right into GB's switch block at the end of the middle row: nothing lies right
  of it and only its own nets run over it, so its switches, or a control port of their own, can change
  without moving the rest (free track slots over it are listed in the script and checked); GB and
  BFNo go on, right of it, down to MPD, MPS and MB1/MB2. OUT, VDD
  and VSS are 2 um Metal5 tracks, OUT's jumper 2 um of Metal4 with a via array: the kit's process
  specification (section 2.15) allows 2 mA/um on Metal2-5 and 0.4 mA a via, against 1.1 mA static
  (MOP's four drain columns 0.28 mA each).
- Cc as four 35.5 um MIM units and Cc_LP as four 38.5 um units (the kit's 5625 um2 a device, MIM.g),
  CBAT 17 um; top plates on Y, bottom plates on CR, CL and X. Rc (1/5) and Rc_LP (1/80) in rppd, with
  EXTBlock added to the GDS.
- INN is a port of its own beside OUT: the level above joins it to the load at the pin.
- Substrate ties within 20 um of every N+ area (`make check-rules` measures it), one VSS.
- Extracted wiring capacitance, each net's capacitors to ground and couplings summed (`signoff
  extract signoff/meiba_core.toml meiba_core`, then `awk '/^Cw/{c[$2]+=$4; c[$3]+=$4} END{for (n in c)
  print n, c[n]*1e15}' build/extracted/meiba_core.spice`, commit e9becd8): Y 112.3 fF, X 49.1 fF,
  D 66.9 fF, OUT 165.1 fF (OUT's track runs over MSS, whose drain and source columns it couples to),
  YM 29.3 fF, SM 149.9 fF, SQ 32.4 fF (stage 4's layout of commit acfa038: Y 103.3, X 47.2, D 65.0
  and OUT 82.2 fF).

Two kit rules are measured by the project's own script on the built layout, as the specification asks
(`make check-rules`; tests `make test-rules`): `layout/rules/own_rules.py lu_b` grows each substrate
tie (Activ under pSD in the p-well) by a 20 um circle and reports every part of N+ Activ in the
p-well left outside (LU.b); `own_rules.py wide_space` measures the space beside wide lines, 0.22 um on
Metal1 beside lines wider than 0.3 um and 0.24 um on Metal2-5 beside lines wider than 0.39 um over a
run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside lines wider than
5 um over a run above 50 um, as the kit's rules M1.e/M1.f, Mn.e/Mn.f and TM2.bR write them, with no
shielding. Each prints `<rule>.violations = N` and fails on any; a missing or unreadable layout fails.
`tests/test_rules.sh` runs 127 generated layouts, each rule just met and just broken, in both orders
and on diagonals, plus unreadable inputs. On the core: 0 and 0.

## Results

The datasheet, `doc/datasheet.md`, has every row with its typical and worst figure, its view and its
run, the operating modes, shutdown and the wake, the mode changes and READY's timing, the rest current
with what it counts and the figures of merit, supply rejection, THD over the corners and the skew
corners, the model's long THD record and the curves. In short, from run H (`.ci/run`, that is
`make test`, on a clean clone of commit 1b1f51e with an empty HOME, 2026-12-25, stage 4b) and run I
(the same on commit 1aaad00, the same circuit, with the pending list for it: exit 0, 35 min 8 s wall,
174.1 min user and 1.7 min sys CPU on 8 cores, HOME unset):

- `signoff run signoff/meiba.toml`: 47 of 51 items passed (runs H and I); run I **SIGNOFF OPEN**
  with the four on the pending list; the planted faults 4 of 4.
  - Every locked row is met at every corner on the extracted core, with meiba_ctl, meiba_biasok and
    the sequencer around it (its RTL through d_cosim, or its routed netlist at transistor level in the
    iq and off benches).
  - Open: stage 4's aims iq_fast_aim (236.0 uA at tt against 175) and glitch_to_fast (117.3-119.5 mV
    against 50), with three attempt records each; stage 4b's wake_excursion_lp (70.3 mV worst, at
    1 Mohm with 5 pF) and glitch_to_lp, met at 45.0 mV in stage 4 and now 65.5 mV worst: after a wake
    into fast mode Cc_LP's plate keeps the held OUT's level (cause found, fix not built).
  - The five planted faults are caught (four here, one in meiba_core.toml), among them the new
    core_mss_gate_polarity (MONB's drain switch on the wrong latch output: off_leak 0.145 uA at tt).
- `signoff run signoff/meiba_core.toml`: **SIGNOFF PASS** in run I (the redrawn core: DRC, LVS 87
  devices and 10 ports, extraction, ugf_core, the layout fault).
- `signoff run signoff/meiba_crossings.toml`: **SIGNOFF OPEN** in run I: thd_skew -54.45 dB at sf,
  1.08 V, -20 C (pending, for stage 6); drive_sink and pm_fast at the fast crossings met.
- CI's time, over the 30-minute aim: run I took 35 min 8 s on 8 cores (175.8 CPU-minutes); run O,
  the latest clean clone (`.ci/run` on commit b1e6644, 2026-12-26, HOME unset, the same circuit and
  benches; exit 0, the same verdicts), took 41 min 50 s wall, 221.8 min user and 2.5 min sys on
  8 cores. The cost is the stage-4b benches (wake: 48 runs; off; the follow bench's wake; THD at four
  skew corners) and the logic bench's stage-4b cases (13 min in one job, twice with its fault). On
  2 cores run O's 224 CPU-minutes come to about 112 minutes, close to CI's two hours. Trimming it is
  open.

Views: loop gain, noise and PSRR are the extracted core alone; drive, THD, follow, READY, the jumps
and the wake are the extracted core with meiba_ctl and meiba_biasok as schematics and the sequencer's
RTL through d_cosim; iq, the shutdown figures and the figures of merit take the sequencer at
transistor level (its routed netlist) instead; model_settle and thd_model are the model against the
extracted core; the flow line is the routed sequencer. Every figure is run H's unless it names run M,
N or Q; the last column is run G's (stage 4). Runs M, N and Q are `signoff sim` of 2026-12-26 on the
circuit of run H: the biasok bench at the four crossings of signoff/outside/crossings.toml (meiba_biasok
schematic on the extracted core), the wake bench into fast mode at 1 Mohm with 5 pF at tt (extracted
+ schematic), and a scratch copy of the noise bench with IN and the load changed (extracted core); the
commands are in doc/datasheet.md's list of runs.

| figure | result (run H) | run G (stage 4) |
|---|---|---|
| ugf_fast, follower into 300 pF and 1 Mohm | 3.45 MHz worst (limit 1.5) | 3.47 MHz |
| pm_fast | 53.05 deg worst (limit 45) | 53.3 deg |
| pm_lp | 84.7 deg worst (limit 45) | 84.6 deg |
| drive, source and sink | 1.066 mA worst (limit 1.0) | 1.066 mA |
| iq at tt, VDD and the pins' sources, the sequencer at transistor level, IREF excluded | 236.0 uA fast (limit 340; aim 175), 4.77 uA low power (limit 6; aim 5) | 236.0 / 4.77 uA |
| shutdown (EN low), CLK running: supply, and current into OUT at 0 V, 0.25 V and VDD | 54.7 nA and 42.6 nA at tt (rows 0.1 uA); 1.63 and 1.61 uA at the fast corner (85 C, stretch) | |
| the wake, EN's rise to READY: OUT beyond the span from its level to IN | 40.0 mV worst into fast mode at the rows' 100 ohm with 5 pF and 1 kohm with 300 pF; at 1 Mohm with 5 pF, which the rows do not run, more than 50 mV into fast mode too (55.3-65.2 mV at tt, IN = 0.15 V, 27, 0 and 70 C, run N: failing); into low power within 50 mV but at 1 Mohm with 5 pF (52.1-70.3 mV, missed) | |
| the wake: READY's count over the settling, \|OUT - IN\| at READY | 17.7 / 4.15 worst (fast / low power, at least 2); 2.64 mV worst (limit 5) | |
| noise_fast, IN = 0.25 V, 1 Mohm with 300 pF | 22.86 nV/rtHz worst (limit 30) | 22.86 |
| THD at 20 kHz, 80 mV, 100 ohm | -57.83 dB at slow (limit -55), -56.31 at tt, -52.64 at fast; sf / fs at 1.08 V, -20 C: -54.45 (missed) / -56.75 dB | -57.89, -56.39, -52.68 dB |
| follow and ready, both modes | 2.64 mV worst (limit 5) | 2.39 mV |
| READY after MODE's edge | 19.5 us (fast), 247.5 us (low power), at least 2x the settling | the same |
| OUT's jump at a mode change | 65.5 mV worst into low power (missed), 119.5 mV into fast mode (missed) | 45.0 / 119.8 mV |
| PSRR at 1 kHz / 100 kHz, fast mode | -83.8 / -61.9 dB worst (aims -60 / -40) | -89.0 / -62.6 dB |
| model_settle | 10.41 % worst (limit 15) | 10.11 % |
| thd_model | 0.99 dB worst (limit 3) | 0.99 dB |
| logic bench and reset test | 0 failures (no clock with BFAST 1 and CFAST 0), 0 unknown outputs | 0, 0 |
| the sequencer's flow | setup slack 7.92 ns, hold slack 0.026 ns, 0 violations; 20 flops behind the entry clock gate (EN), 16 of them behind the inner gate too | 8.15 / 0.036 ns |

Not met, and listed in `signoff/pending` with their figures and reasons: the two stage-4 aims above;
wake_excursion_lp and glitch_to_lp (stage 4b), and the wake into fast mode at 1 Mohm with 5 pF;
thd_skew at sf, 1.08 V, -20 C (stage 6); BIASOK's trip at two crossings (biasok_fast at ss, 1.32 V,
-20 C: 4.36 uA, so IREF must not fall below 5 uA; biasok_fast_starved at ff, 1.08 V, 85 C: 0.94 uA;
run M); the noise near the top of the window into 100 ohm at slow (116.9 nV/rtHz at IN = 0.35 V,
run Q, extracted core); and the
stretch figures: THD at the fast corner and the fast and hot skew crossings, noise 22.86 nV/rtHz
(IN = 0.25 V, 1 Mohm with 300 pF), the aux tail node at 0.057 V at slow, the shutdown figures at
85 C, PSRR at 1 kHz in low power at the fast corner (-55.2 dB, cause not found), pm_mixed_other (the
state never entered); the flow's chip-level density items; the F5 stall's cause.

## Tools

The project needs ngspice 45 (with its d_cosim and Icarus libraries, ivlng), Icarus Verilog
(iverilog, vvp), OpenROAD with the OpenROAD flow scripts in $FLOW_HOME (Yosys, KLayout), xschem, Magic,
netgen, KLayout with its Python module (`klayout.db`, `klayout.lay`, in $PYTHON_EXE), Tcl 8.6
(tclsh), GNU make, the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2 (0.3.0), and `signoff`, the
project's sign-off command. `make plots` also puts matplotlib into a virtual environment of its own. signoff's last line is
the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything that failed is on
the pending list.

## Commands

    make             # netlists the leaves (build/xschem) and the sequencer (build/cosim for d_cosim,
                     # build/seqtl at transistor level), runs every bench at typical on the extracted
                     # core, prints the figures
    make test        # the THD and settling measurements' tests, the rule checks' tests, the layout and
                     # its own rule checks, then signoff run, whole, on each configuration in signoff/
                     # (the model, logic and flow benches among them); prints pending
    make layout      # the drawn core (build/layout/meiba_core.gds) and its LVS netlist
    make logic       # the sequencer's logic bench and reset test in Icarus
    make flow        # the sequencer through the kit's OpenROAD flow, timed at slow and fast
    make seqtl       # the routed sequencer for ngspice and its steady states (build/seqtl; the flow
                     # first if its result is missing or old); make, make test and the benches need it
    make thd-long    # outside CI: the model's long THD record against amplitude (doc/model.md)
    make plots       # outside CI: the datasheet's curves (doc/plots), from runs at typical
    make schematic-svg  # the leaves as SVG pictures (doc/schematics)
    make crossings   # outside CI: the binding rows at the crossings (doc/crossings.md)

`.ci/run` installs what the project uses and runs `make test`.
