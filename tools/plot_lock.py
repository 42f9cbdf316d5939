#!/usr/bin/env python3
"""usage: plot_lock.py [RUN_FOLDER] [OUT.png] [RUN_LABEL]"""
import os, sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402
from loop_decks import WAVES, T_STEP  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build/signoff/haakclk.sim.loop/spec/loop/tt_ndiv_16/lock")


def main(folder=DEFAULT, out=os.path.join(ROOT, "doc/plots/lock_tt.png"), label=None):
    path = os.path.join(folder, "loop_waves.txt")
    if not os.path.isfile(path):
        print(f"plot_lock: {path} not found (run `make lock-typ` first)", file=sys.stderr)
        return 1
    t, w = measure.read_wrdata(path, WAVES)
    vdd = float(np.max(w["ref"]))
    ref = measure.rising_edges(t, w["ref"], vdd / 2)
    fb = measure.rising_edges(t, w["fb"], vdd / 2)
    r, d = measure.pair_edges(ref, fb, (t[0], t[-1]))
    fig, ax = plt.subplots(4, 1, figsize=(6.4, 6.6), sharex=True)
    ax[0].plot(r * 1e6, d * 1e12, ".-", ms=2, lw=0.6)
    ax[0].set_ylabel("fb - ref (ps)")
    if T_STEP < t[-1]:
        ax[0].axvline(T_STEP * 1e6, color="gray", lw=0.5)
    late = t > 20e-9                      # after the logic's boot has preset the code
    ax[1].plot(t[late] * 1e6, w["code"][late], lw=0.6)
    ax[1].set_ylabel("DAC code D")
    ax[2].plot(t[late] * 1e6, w["lvl"][late], lw=0.6)
    ax[2].set_ylabel("ladder level")
    ax[3].plot(t * 1e6, (w["vp"] - vdd / 2) * 1e3, lw=0.4)
    ax[3].set_ylabel("vp - vdd/2 (mV)")
    ax[3].set_xlabel("time (us)")
    ax[0].set_title(f"haakclk lock transient, loop bench\n{label or os.path.relpath(folder, ROOT)}", fontsize=8)
    ax[3].set_xlim(0, t[-1] * 1e6)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out, dpi=80)
    print(f"plot_lock: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
