# MEIBA at the crossings

The binding rows, the main function (follow), THD and meiba_biasok's trip (below) at the crossings
that the specification's ranges allow, beside the three sign-off corners. Run outside CI by `make crossings`
(`signoff run signoff/outside/crossings.toml`). Two runs of 2026-12-25:

- **extracted** (the table below): the tree of commit 6a8d321, the drawn core extracted by Magic
  (capacitance only) with meiba_ctl, which stays a schematic; signoff labels the rows that include
  meiba_ctl (drive, noise, thd, follow) "schematic" for that reason, the loopgain rows "configured".
- **schematic**, before the core was drawn: the leaves of commit d9b40ca with their estimated wire
  loads. Its figures differ from the extracted ones by at most 3.5 deg of phase margin (the extracted
  core has more: the estimates were larger than the drawn wiring), 0.3 MHz of UGF, 0.2 dB of THD, and
  nothing in drive, noise or follow beyond the third digit.

Low-power rows take 0 and 70 C at each crossing.

| crossing | process | supply | temperature | passives (res, cap) |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 V | -20 C | typical |
| ff_lv_hot | ff | 1.08 V | 85 C | typical |
| ss_bcs | ss | 1.08 V | -20 C | bcs (fast) |
| ff_wcs | ff | 1.32 V | 85 C | wcs (slow) |

Worst value at each crossing (over the row's loads and, for low-power rows, 0 and 70 C), extracted core:

| row | limit | ss_hv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| drive_source, mA | >= 1.0 | 1.096 | 1.068 | 1.072 | 1.074 |
| drive_sink, mA | >= 1.0 | 1.091 | 1.069 | 1.090 | 1.070 |
| noise_fast, nV/rtHz | <= 30 | 18.99 | 23.14 | 19.27 | 22.88 |
| ugf_fast, MHz (300 pF) | >= 1.5 | 4.21 | 5.06 | 3.87 | 5.56 |
| pm_fast, deg | >= 45 | 58.1 (300 pF, 100 ohm) | 65.0 (300 pF, 100 ohm) | 63.5 (300 pF, 1 Mohm) | 61.9 (300 pF, 100 ohm) |
| pm_lp, deg | >= 45 | 82.9 (300 pF, 100 kohm, 0 C) | 85.6 (300 pF, 7 kohm, 0 C) | 79.9 (300 pF, 100 kohm, 0 C) | 86.9 (300 pF, 7 kohm, 0 C) |
| thd, dB (20 kHz, 80 mV, 100 ohm) | <= -55 | -56.57 | **-51.08** | -59.57 | **-49.42** |
| follow_fast, mV | <= 5 | 0.17 | 0.75 | 0.18 | 0.70 |
| follow_lp, mV | <= 5 | 0.79 (70 C) | 2.17 (70 C) | 1.03 (70 C) | 1.93 (70 C) |

Every binding row and the main function hold at every crossing. THD misses -55 dB at both
fast-transistor crossings (-51.1 and -49.4 dB), as it does at the fast sign-off corner (-49.8 dB):
the locked THD row holds the slow corner only, where it is met (-58.40 dB, slow corner, extracted core, sign-off run
of fffdfdd). The cause is the one of doc/failures.md F6: at ff and 85 C Y rests near 0.20 V, with no
room for the mirror M4 and its cascode MC4 both saturated, so R_Y falls to about 90 kohm; the
attempts listed there moved this miss to the slow corner. The case stays as stretch row
thd_crossings of signoff/meiba_crossings.toml, which CI runs with the binding rows that came
nearest their limits at these crossings (drive_sink and pm_fast at 300 pF), and it is listed in
signoff/pending with its figure.

## meiba_biasok at the crossings (run M)

benches/biasok.sp, unchanged but for the corner: `signoff sim` on commit a8f1c4d (2026-12-26) at the
four crossings above (signoff/outside/crossings.toml's corners with signoff/meiba.toml's biasok
bench), the schematic leaf on the extracted core. The IREF at which BIASOK trips, rising / falling;
the rows biasok_fast and biasok_fast_starved (fast-mode bias) and biasok_lp and biasok_lp_starved
(low-power bias, 0 and 70 C) hold it between 1 and 4 uA:

| bias | ss_hv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| fast mode | **4.36 / 4.32 uA** (biasok_fast missed) | **1.01 / 0.94 uA** (biasok_fast_starved missed) | 2.67 / 2.62 uA | 1.63 / 1.57 uA |
| low power, 0 C | 2.96 / 2.93 uA | 2.19 / 2.16 uA | 1.76 / 1.72 uA | 3.26 / 3.24 uA |
| low power, 70 C | 1.96 / 1.92 uA | 1.13 / 1.09 uA | 1.17 / 1.12 uA | 1.91 / 1.88 uA |

Two cases leave the band (failing), both with the fast-mode bias: at ss, 1.32 V, -20 C BIASOK trips
at 4.36 uA rising, close to the nominal 5 uA, so a reference some 13 % low keeps BIASOK low, HOLD set
and READY low; at ff, 1.08 V, 85 C it falls only at 0.94 uA, so a reference that falls to just
under 1 uA still reads as present. With IREF at 5 uA BIASOK is high at both. They are listed in
signoff/pending (biasok_fast, biasok_fast_starved), and the datasheet states that IREF must not be
lower than 5 uA.

Not run at the crossings: iq (the specification states quiescent current at typical only), offset
and the mismatch rows (typical corner).
