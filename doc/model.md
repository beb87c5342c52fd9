# The real-number model of MEIBA

`model/meiba.sv` is a real-number SystemVerilog model of the buffer with its mode pin, for Icarus
(`iverilog -g2012`):

```
module meiba_model (input logic MODE, input real IN, output real OUT);  // MODE 1 fast, 0 low power
```

It is the follower (INN tied to OUT) driving a load RL parallel CL returned to 0.25 V (module
parameters `RL`, `CL`). MODE x or z counts as low power, as the pin's weak pull-down makes it. Its
parameters are fitted, corner by corner, to block simulations of the extracted core by the model
bench, `model/model_bench.tcl`, a command bench of signoff that then simulates the model and the
transistors side by side (the locked row `model_settle` and the project's row `thd_model`).

## Equations

Quantities are taken from their rest values (vo = OUT - 0.25 V; vy, vx, vc likewise). The model is
the core's own two-stage Miller loop, one state a node:

| part | equation | what it stands for |
|---|---|---|
| input error | e = IN + vos + vn - OUT | offset vos; input noise vn, white at en, seeded |
| first stage | i1 = gm1 e, held within [-SRf Cc, +SRr Cc]; gm1 = 2 pi GBW Cc | the pair into Y; the hold is the slew per direction |
| Miller branch | ic = (vo - vy - vc) / Rc; Cc dvc/dt = ic | Cc in series with Rc from OUT to Y |
| node Y | ic = i1 - gm1 es(vy) + CY dvy/dt | es(vy): the input error that holds Y at vy at DC, so the first stage's gain A1 = -1/es'(vy) follows Y |
| output drive | tx dvx/dt = vy - kff ef(e) - vx; ef(e) = e^3/(e^2 + EC^2) for e > 0, else 0; EC = 10 mV | MOP and MON answer Y through the auxiliary amplifier and node X with a lag tx; the auxiliary pair compares Y with the mirror node D, which follows the input error, so a large rising error adds drive (nil in small signal) |
| output stage | io = Gs(vx), held within [-Isnk, +Isrc] | Gs: stage current against Y (falling: Y up turns MON on), from the slow sweep |
| output node | io = CL dvo/dt + vo (1/RL + Go) + ic | Go: the stage's output conductance |

At DC the loop gives e = es(vy) and io = Gs(vy): the follower's static error against load current is
the measured one in each direction. At 20 kHz the error is the loop's (gm1/Cc over frequency, and
Gs' at the instantaneous current), which is what sets the THD: the transistors' second harmonic at
20 kHz is 16 dB above its value at 2 kHz, because the current needs an asymmetric swing of Y (92 mV
to sink 0.9 mA, 52 mV to source it, tt) while at DC the first stage's gain, higher where Y is high,
hides the asymmetry in the static error. A prototype (run outside the project) that put the static
error table straight on the output, with no Y, gave -61.4 dB against the transistors' -56.0 dB at
tt, its h2 15 dB low.

The small-signal loop gain of the model into RL and CL, which the bench fits, is

    T(s) = gm1 (G(s) - Yc) / ((s CL + 1/RL + Go)(Yc + G1 + s CY) + Yc (G1 + s CY) + G(s) Yc)
    Yc = s Cc / (1 + s Rc Cc),   G(s) = gm / (1 + s tx),   G1 = gm1 / A1

with gm = -Gs'(0) and A1 = -1/es'(0) from the sweep.

Integration is backward Euler with a fixed step of 1 ns, the two node equations (Y and OUT) solved
together by Newton at every step; the model's grid is offset by half a step from whole nanoseconds.
The loop's fastest time constants (tx about 10 ns, Rc Cc about 30 ns, the closed loop into 300 pF
about 35 ns) each span ten steps or more, and a 20 kHz tone gets 50,000 steps a period. Run with the
tt defaults (commands in the model bench's manner, the step and the tone of the comparison below):

| step | 1% settling, 0.175 -> 0.325 V | THD, 20 kHz 80 mV, 100 ohm, no noise | the same with the seeded noise |
|---|---|---|---|
| 0.5 ns | 0.3211 us | -57.357 dB | -57.13 dB |
| 1 ns (the model) | 0.3222 us | -57.357 dB | -57.65 dB |
| 2 ns | 0.3246 us | -57.357 dB | -57.38 dB |

The seeded noise (about 0.5 mV a sample at 20.8 nV/rtHz over 500 MHz) moves a five-period THD by
some 0.3 dB; the model bench therefore compares with the noise set to 0 (the transistors' transients
have none), and the long THD record below, over 200 periods, keeps it.

## Parameters

Every parameter has a default, the extracted core at tt (tt, 1.2 V, 27 C), written in
`model/meiba.sv` from the model bench's run `signoff sim signoff/meiba.toml model --corner tt` on the
tree of commit 7c261e8 (stage 4's core), 2026-12-25, by `model/update_defaults.py` from that run's
parameter file, tables included. With `+meiba_params=FILE` the model reads a parameter file at
time 0: lines `name value` (SI units), `#` comments, `corner` and `run` naming where it came from,
and the tables as `fast_tbl vy_V io_A es_V` / `lp_tbl ...` lines (a mode's table is replaced whole).
An unknown name, a short line or an unreadable file stops the simulation (`$fatal`).

| parameter (file name, fast_ or lp_) | meaning | from | fast, tt | low power, tt |
|---|---|---|---|---|
| gbw_hz | gm1 / (2 pi Cc) | fit of the loop gain | 5.192 MHz | 40.4 kHz |
| cc_f | Miller capacitance | the design: four 35.5 um MIM units (and four 38.5 um more in low power) at 1.5 fF/um2 | 7.56 pF | 16.46 pF |
| rc_ohm | Miller branch resistor (the zero) | fit | 3.08 kohm | 145 kohm |
| cy_f | capacitance at Y | fit (floor 10 fF) | 0.62 pF | 0.01 pF (the floor) |
| tx_s | lag of the output drive | fit | 8.4 ns | 450 ns |
| go_s | output conductance | fit | 209 uS | 9.4 uS |
| kff | drive from a large rising error | fit to the rising large step | 0.469 | 0 |
| sr_rise_vps, sr_fall_vps | largest slope of a 0.15 <-> 0.35 V step (10 ns edges) into 300 pF | block sim | 5.11, 2.41 V/us | 0.0099, 0.0344 V/us |
| isrc_a, isnk_a | stage current where the static error has grown by 10 mV, into 100 ohm | sweep | 3.51, 1.85 mA | 5.73, 0.113 mA |
| vos_v | OUT - IN at 0.25 V, no load | .op | 47.5 uV | 540 uV |
| en_vrthz | input noise density | .noise at 100 kHz (low power: 1 kHz), IN = 0.25 V, 1 Mohm with 300 pF | 20.9 nV/rtHz | 266 nV/rtHz |
| *_tbl | Y from rest, stage current, input error at DC | slow sweep into 100 ohm, up and down | 131 points | 166 points |

Derived at tt: gm = 8.11 mS (fast), 0.184 mS (low power); A1 = 40.8 dB, 41.4 dB. Stage 3's core (run
F) gave GBW 4.54 MHz, gm 9.55 mS and A1 37.5 dB.

## The model bench (`model/model_bench.tcl`)

Signoff runs it once a corner with `command = "tclsh model/model_bench.tcl"` and `cell =
"meiba_core"`; $SIGNOFF_HEADER holds the corner's model libraries, options, temperature and vdd,
$SIGNOFF_NETLIST the extracted meiba_core. In $SIGNOFF_DIR it writes its own decks and:

1. **Blocks** (`blocks_fast.sp`, `blocks_lp.sp`): the core alone, BFAST and CFAST from sources
   through 1 kohm, IREF 5 uA with 10 pF, the loop broken at OUT as in `benches/loopgain.sp` (zero at
   DC and in transients, so the core is a follower there): the offset at 0.25 V (.op); a DC sweep of
   IN into 100 ohm, over 0 to vdd - 0.1 V every 5 mV and finely about rest, each up and down, a point
   taken only where both directions agree (ngspice's DC continuation lands on another solution at the
   odd point in low-power mode: 3 of some 400 at tt, 8 at slow) and where the input node holds the
swept value (a point ngspice fails to solve is written with the source at its transient value, the
same both ways: 3 points at slow in low power on stage 4's core); the loop gain at two loads (fast:
   1 kohm with 300 pF, and 100 ohm; low power: 7 kohm with 300 pF, and 1 kohm); .noise; the large
   steps.
2. **Fit**: the tables, the current limits, gm and A1 from the sweep; GBW, tx, Rc, CY and Go by
   Levenberg-Marquardt on ln T and arg T of both loads from UGF/3000 to 7 UGF (rms error at tt:
   0.27 dB and 2.5 deg fast, 0.14 dB and 0.7 deg low power); kff by bisection so that the model's 1%
   settling of the rising large step equals the transistors' (kff is nil in small signal, so the loop
   gain cannot give it). Without kff the model settled the compared step 8.7% early at tt and 16.3%
   early at slow, where the transistors stall after the edge while Y catches up with the drive that
   the mirror node D gave MOP.
3. **Comparison**, fast mode, the core as a follower with sources: 0.175 -> 0.325 V, 100 ns edge at
   1 us, through 50 ohm into 1 kohm parallel 300 pF, 1% settling by `benches/settle.tcl` (band 1.5 mV
   about each run's own final value); 20 kHz 80 mV about 0.25 V into 100 ohm (as `benches/thd.sp`),
   THD by `benches/thd.tcl` over five periods. The model runs the same stimuli.

It prints every figure as `name = number`: `settle_err_pct`, `settle_model_us`, `settle_tran_us`,
`thd_model_db`, `thd_tran_db`, `thd_err_db`, `h2_*`, `h3_*`, and per mode (`fast`, `lp`):
`gbw_*_mhz|khz`, `ugf_*` and `pm_*_deg` (the transistors' loop at load A), `tx_*_ns`, `rc_*_kohm`,
`cy_*_pf`, `go_*_us`, `gm_out_*_ms`, `a1_*_db`, `fit_mag_*_db`, `fit_ph_*_deg`, `slew_rise_*_vus`,
`slew_fall_*_vus`, `source_limit_*_ma`, `sink_limit_*_ma`, `vos_*_uv`, `en_*_nv`, the static
nonlinearity per direction (`nl_src_*_mv`, `nl_snk_*_mv`: static error, and `y_src_*_mv`,
`y_snk_*_mv`: swing of Y, at +-1 mA fast and +-20 uA low power), `tbl_*_points`,
`sweep_*_dropped`, `kff_*`, and the large steps' settling (`rise_settle_tran|model_*_us`,
`fall_settle_tran|model_*_us`). A planted circuit fault shows as the parameter that moved. It exits
1 if any simulation or measurement fails or finds nothing (a missing figure, a sweep that never
reaches a current limit, a table that is not monotone, a fit or bisection that does not hold).
About two minutes a corner on one core (tt: 113 s, alone on the machine).

### Results

Extracted core, fast mode: run G of doc/datasheet.md (`make test` on commit af7a3ca, 2026-12-25).

| corner | settle transistors | settle model | settle_err_pct | THD transistors | THD model | thd_err_db | kff |
|---|---|---|---|---|---|---|---|
| tt | 0.2564 us | 0.2705 us | 5.53 | -56.39 dB | -57.38 dB | 0.99 | 0.469 |
| slow | 0.2678 us | 0.2935 us | 9.59 | -57.89 dB | -58.01 dB | 0.11 | 0.715 |
| fast | 0.2424 us | 0.2669 us | 10.11 | -52.68 dB | -53.13 dB | 0.45 | 0.504 |

The model's second harmonic at tt is 1.5 dB below the transistors' (-60.06 against -58.59 dB), its
third within 0.1 dB. Stage 3's core (run F) gave 1.30 / 8.64 / 6.63 % and 1.31 / 0.22 / 0.28 dB.

### What the model does not do

- Falling large steps and the model disagree by some 50 %: `fall_settle_tran_fast_us` 0.233 and
  `fall_settle_model_fast_us` 0.148 at tt, 0.258 and 0.185 at slow (run G). Rising steps are what
  the fit and the locked row use.
- No supply dependence, no mode-change glitch (the parameters switch with MODE at once; the
  transistors dip 205-311 mV into low power), no 1/f noise (the density is white at the value
  measured: 100 kHz fast, 1 kHz low power, which includes flicker there), IREF always present.
- Low power is fitted the same way but compared only through its large steps (run G, transistors
  against model): rising 1% settling 40.9 against 45.9 us at tt and 62.0 against 96.5 us at slow,
  falling 39.0 against 35.1 us at tt.

## THD against amplitude (`make thd-long`), model figures

`make thd-long` (rules in `model/model.mk`) runs the model alone, fast mode, with its defaults (the
extracted core at tt, above; `MODEL_PARAMS=FILE` takes a model bench run's parameter file instead):
20 kHz about 0.25 V into 100 ohm (CL 0), four periods to settle and 200 whole periods recorded every
250 ns, `benches/thd.tcl` on each record, with the seeded input noise. These are **model** figures,
not transistor figures.

The rule of the issue: the model's THD at 20 kHz and 80 mV must lie within 3 dB of the transistors'
at the same corner before a long record is published. At tt (run G): thd_err_db = 0.99 (model -57.38
dB, transistors -56.39 dB, five periods each), so the record below stands as valid for tt.

| amplitude | THD | h2 | h3 | fundamental |
|---|---|---|---|---|
| 10 mV | -69.29 dB | -70.18 dB | -85.65 dB | 9.887 mV |
| 20 mV | -64.54 dB | -65.20 dB | -74.02 dB | 19.778 mV |
| 40 mV | -60.16 dB | -61.74 dB | -66.00 dB | 39.580 mV |
| 80 mV | -57.36 dB | -60.05 dB | -62.09 dB | 79.227 mV |
| 120 mV | -56.31 dB | -58.88 dB | -62.25 dB | 118.867 mV |

At 80 mV the long record gives -57.36 dB against -57.38 dB from the five noiseless periods of the
model bench; the transistors gave -56.39 dB there (run G, tt). Stage 3's model (run L) gave -68.51
to -56.99 dB over the same amplitudes.

Command: `make -j5 plots` on commit eeb0905 (its `make thd-long -j5`), from `build/model/thd_long.csv`:
run P2 of doc/datasheet.md (the curves were drawn once more on 6c7c8b7, with the record unchanged).

## The settling measurement (`benches/settle.tcl`) and its tests

`tclsh benches/settle.tcl -t0 SECONDS [-band FRACTION] [-step VOLTS] [-final end|tail:SECONDS|VOLTS]
[-hold FRACTION] FILE` reads a two-column time/value file and prints `settle_us` (from t0),
`final_v`, `initial_v` and `band_mv`. The settling time is the last instant after t0 at which the
waveform is outside final +- band, on either edge, interpolated between samples; the band is the
fraction (default 1%) of -step, or of the step the record made. A waveform that never leaves the
band, or that is outside it at the end or within the hold time of the end (default 10% of the record
after t0), fails, as does any unparsed line.

`make test-settle` (`tclsh tests/test_settle.tcl`) runs 28 cases on waveforms that
`tests/cases/settle/make_cases.tcl` generated: exponentials (tau ln 100 for 50 and 100 ns, rising
and falling), an under-damped second order (zeta 0.3, 5 MHz: last exit 455.965 ns), a late
excursion that moves the result to 1.017 us, two excursions of opposite sign in both orders on
rising and falling steps (the later one, 0.917 us, must win), the three final-value rules and the
step taken from the record, a wider band, and failures: a record still moving at its end, a flat
one, t0 outside the record, a text line, one column, NaN, time running back, an empty and a missing
file, no -t0, a bad -final and a bad -band. Tolerance 0.5 ns. All 28 pass; four altered copies of
the measurement (one edge only, the wrong edge interpolated, twice the time, twice the band) fail
10 to 15 of them each.
