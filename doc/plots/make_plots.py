#!/usr/bin/env python3
"""make_plots.py: the datasheet's curves (doc/plots/*.png), generated from the runs that `make plots`
makes at the typical corner (on the extracted core, meiba_ctl and meiba_biasok as schematics, the
model from its model bench). Hand-written; its PNGs are generated: don't edit them.

    make_plots.py RUNS OUT TAG  RUNS: build/plots (the runs' folders), OUT: doc/plots,
                                TAG: the run's name, printed in each title

Each plot says its view and the run in its title. A missing or empty input stops the script."""
import glob
import re
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def need(pattern):
    hits = sorted(glob.glob(pattern))
    if not hits:
        sys.exit(f"make_plots: missing input {pattern}")
    return hits[0]


def load(path, ncol):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[0] < 10 or d.shape[1] < ncol:
        sys.exit(f"make_plots: {path} holds no usable data")
    return d


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print(f"wrote {path}")


def loopgain(runs, out, tag):
    """Loop gain broken at OUT, fast mode, 300 pF: magnitude and phase for 1 Mohm and 100 ohm."""
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for rl, lab in (("1Meg", "300 pF, 1 Mohm"), ("100", "300 pF, 100 ohm")):
        d = load(need(f"{runs}/loopgain/spec/loopgain/tt_cload_300p_mode_1*_rload_{rl}/loopgain_curve.dat"), 4)
        f, mag, ph = d[:, 0], d[:, 1], d[:, 3]
        a1.semilogx(f, mag, label=lab)
        a2.semilogx(f, ph, label=lab)
    a1.axhline(0, color="k", lw=0.5)
    a2.axhline(-180, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase of T (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.legend()
    a1.grid(True, which="both", lw=0.3)
    a2.grid(True, which="both", lw=0.3)
    a1.set_title(f"Loop gain, fast mode, IN = 0.25 V, tt (extracted core; {tag})")
    save(fig, out, "loopgain_300p.png")


def mode_change(runs, out, tag):
    """The changes into each mode, with IN at 0.35 V and at 0.15 V: OUT - IN, MODE and READY. The
    follow bench's times: fast ends its run with changes at 300 us and 640 us, low power at 60 us and
    400 us (windows of 40 us after a change into fast mode, 300 us after one into low power)."""
    fig, axes = plt.subplots(2, 2, figsize=(10, 6))
    cases = ((1, "fast", ((300e-6, "0.35"), (640e-6, "0.15")), 30e-6),
             (0, "low power", ((60e-6, "0.35"), (400e-6, "0.15")), 280e-6))
    for row, (m, name, changes, win) in zip(axes, cases):
        d = load(need(f"{runs}/follow/spec/follow/tt_mode_{m}*/follow_wave.dat"), 8)
        t, vout, vin, rdy, mode = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
        for ax, (ta, vlev) in zip(row, changes):
            sel = (t > ta - 0.05 * win) & (t < ta + win)
            tu = (t[sel] - ta) * 1e6
            ax.plot(tu, (vout[sel] - vin[sel]) * 1e3, label="OUT - IN (mV)")
            ax2 = ax.twinx()
            ax2.plot(tu, mode[sel], "g--", lw=0.8, label="MODE (V)")
            ax2.plot(tu, rdy[sel], "r", lw=0.8, label="READY (V)")
            ax2.set_ylim(-0.1, 1.5)
            ax.set_ylabel("OUT - IN (mV)")
            ax.set_title(f"into {name}, IN {vlev} V, tt ({tag})", fontsize=8)
            ax.grid(True, lw=0.3)
            h1, l1 = ax.get_legend_handles_labels()
            h2, l2 = ax2.get_legend_handles_labels()
            ax.legend(h1 + h2, l1 + l2, fontsize=6, loc="lower right")
            ax.set_xlabel("time from MODE's edge (us)")
    fig.suptitle("Mode changes, follow bench (extracted core, the sequencer's RTL)", fontsize=9)
    fig.tight_layout()
    save(fig, out, "mode_change.png")


def psrr(runs, out, tag):
    """OUT against a tone on VDD, the core as a follower into 10 kohm + 30 pF (bench psrr)."""
    fig, ax = plt.subplots(figsize=(7, 4))
    for pat, lab in (("tt_mode_1*", "fast mode"), ("tt_mode_0*_temp_70", "low power, 70 C"),
                     ("tt_mode_0*_temp_0", "low power, 0 C")):
        d = load(need(f"{runs}/psrr/spec/psrr/{pat}/psrr_curve.dat"), 2)
        ax.semilogx(d[:, 0], d[:, 1], label=lab)
    ax.axhline(-60, color="r", lw=0.5, label="aim at 1 kHz (-60 dB)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("20 log |v(out)/v(vdd)| (dB)")
    ax.set_title(f"Supply rejection, follower at 0.25 V, 10 kohm + 30 pF, tt (extracted core; {tag})",
                 fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    save(fig, out, "psrr.png")


def step(runs, out, tag):
    """The model bench's step, 0.175 -> 0.325 V into 1 kohm + 300 pF, fast mode: transistors and model."""
    base = f"{runs}/model/spec/model/tt"
    tr = load(need(f"{base}/step_tran.dat"), 2)
    mo = load(need(f"{base}/model_step.dat"), 2)
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.plot((tr[:, 0] - 1e-6) * 1e6, tr[:, 1], label="transistors (extracted core)")
    ax.plot((mo[:, 0] - 1e-6) * 1e6, mo[:, 1], "--", label="model (model/meiba.sv, fitted at tt)")
    for v in (0.325 - 0.0015, 0.325 + 0.0015):
        ax.axhline(v, color="k", lw=0.4)
    ax.set_xlim(-0.2, 1.5)
    ax.set_xlabel("time from the step (us)")
    ax.set_ylabel("OUT (V)")
    ax.set_title(f"Step 0.175 -> 0.325 V, 1 kohm + 300 pF, fast, tt ({tag})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    save(fig, out, "step.png")


def thd_amplitude(runs, out, tag):
    """The model's long THD record against amplitude (make thd-long), with the transistors at 80 mV."""
    path = "build/model/thd_long.csv"
    if not os.path.exists(path):
        sys.exit(f"make_plots: missing input {path}")
    rows = [r.split(",") for r in open(path).read().splitlines()
            if r and not r.startswith("#") and not r.startswith("amp_mv")]
    if len(rows) < 3:
        sys.exit(f"make_plots: {path} holds too few rows")
    amp = np.array([float(r[0]) for r in rows])
    thd = np.array([float(r[1]) for r in rows])
    txt = open(need(f"{runs}/model.txt")).read()
    m = re.search(r"thd_tran_db=(-?[0-9.]+)", txt)
    if not m:
        sys.exit("make_plots: the model run printed no thd_tran_db")
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.plot(amp, thd, "o-", label="model, 200 periods (make thd-long)")
    ax.plot([80], [float(m.group(1))], "s", label="transistors, extracted core, 5 periods (model bench)")
    ax.axhline(-55, color="r", lw=0.5, label="thd_fast limit (slow corner)")
    ax.set_xlabel("amplitude about 0.25 V (mV)")
    ax.set_ylabel("THD (dB)")
    ax.set_title(f"THD at 20 kHz into 100 ohm, fast mode, tt: model figures ({tag})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    save(fig, out, "thd_amplitude.png")


def wake(runs, out, tag):
    """A wake from shutdown into each mode (bench wake): EN, HOLD, READY and OUT against time from EN's
    rise; into fast mode with 1 kohm and 300 pF, IN = 0.35 V; into low power with 1 Mohm and 5 pF,
    IN = 0.15 V, 70 C (the row's most sensitive load)."""
    fig, axes = plt.subplots(1, 2, figsize=(10, 4))
    cases = ((axes[0], "tt_load_2_mode_1*_vin_0.35", "into fast mode, 1 kohm + 300 pF, IN 0.35 V"),
             (axes[1], "tt_load_4_mode_0*temp_70*_vin_0.15", "into low power, 1 Mohm + 5 pF, IN 0.15 V, 70 C"))
    for ax, pat, name in cases:
        d = load(need(f"{runs}/wake/spec/wake/{pat}/wake_wave.dat"), 8)
        t, vout, en, hold, rdy = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
        ten = t[np.argmax(en > en.max() / 2)]
        tu = (t - ten) * 1e6
        sel = tu > -5
        ax.plot(tu[sel], vout[sel] * 1e3, label="OUT (mV)")
        ax.set_ylabel("OUT (mV)")
        ax2 = ax.twinx()
        ax2.plot(tu[sel], en[sel], "k--", lw=0.8, label="EN (V)")
        ax2.plot(tu[sel], hold[sel], "m", lw=0.8, label="HOLD (V)")
        ax2.plot(tu[sel], rdy[sel], "r", lw=0.8, label="READY (V)")
        ax2.set_ylim(-0.1, 1.5)
        ax.set_xlabel("time from EN's rise (us)")
        ax.set_title(f"{name}, tt ({tag})", fontsize=8)
        ax.grid(True, lw=0.3)
        h1, l1 = ax.get_legend_handles_labels()
        h2, l2 = ax2.get_legend_handles_labels()
        ax.legend(h1 + h2, l1 + l2, fontsize=6, loc="center right")
    fig.suptitle("Wake from shutdown, wake bench (extracted core, the sequencer's RTL)", fontsize=9)
    fig.tight_layout()
    save(fig, out, "wake.png")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: make_plots.py RUNS OUT TAG")
    runs, out, tag = sys.argv[1:4]
    os.makedirs(out, exist_ok=True)
    loopgain(runs, out, tag)
    mode_change(runs, out, tag)
    psrr(runs, out, tag)
    step(runs, out, tag)
    thd_amplitude(runs, out, tag)
    wake(runs, out, tag)


if __name__ == "__main__":
    main()
