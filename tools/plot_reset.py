#!/usr/bin/env python3
"""Plot the start from reset: doc/plots/lock_transient.png.

Reads reset_trace.npz from the run folder of benches/reset_start.py (by default the one that
`make reset-start` leaves) and draws against the time after rst_n's rise: band and DAC code, the
ladder's level, the sequence's flags (bias_en, vco_byp, prop_en, lock, lol) and fb - ref at each
reference edge once the loop has closed. The caption names the run.

    python3 tools/plot_reset.py [RUN_FOLDER] [OUT.png] [RUN_LABEL]
"""
import os, sys, textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build/reset/spec/reset/tt")
F_REF = 50e6


def phase(ref, fb, t0):
    """fb - ref at each ref edge after t0: the nearest fb edge, folded into half a reference period."""
    r = ref[ref > t0]
    if len(r) == 0 or len(fb) == 0:
        return r, r
    j = np.clip(np.searchsorted(fb, r), 1, len(fb) - 1)
    near = np.where(np.abs(fb[j] - r) < np.abs(fb[j - 1] - r), fb[j], fb[j - 1])
    d = (near - r + 0.5 / F_REF) % (1 / F_REF) - 0.5 / F_REF
    return r, d


def main(folder=DEFAULT, out=os.path.join(ROOT, "doc/plots/lock_transient.png"), label=None):
    path = os.path.join(folder, "reset_trace.npz")
    if not os.path.isfile(path):
        print(f"plot_reset: {path} not found (run `make reset-start` first)", file=sys.stderr)
        return 1
    z = np.load(path)
    t0 = float(z["t_rst"])
    us = (z["tf"] - t0) * 1e6
    fig, ax = plt.subplots(4, 1, figsize=(7.5, 7.2), sharex=True,
                           gridspec_kw={"height_ratios": [2.2, 1, 1.2, 1.8]})
    a = ax[0]
    a.plot(us, z["code"], color="tab:blue", lw=0.6)
    a.set_ylabel("DAC code D", color="tab:blue")
    a.set_ylim(-20, 1043)
    b = a.twinx()
    b.step(us, z["band"], where="post", color="tab:red", lw=1.0)
    b.set_ylabel("band", color="tab:red")
    b.set_ylim(-0.5, 15.5)
    ax[1].step(us, z["lvl"], where="post", color="k", lw=0.8)
    ax[1].set_ylabel("ladder level")
    ax[1].set_ylim(-0.5, 7.5)
    flags = [("bias_en", "bias_en"), ("byp", "vco_byp"), ("prop_en", "prop_en"), ("lock", "lock"), ("lol", "lol")]
    for k, (n, name) in enumerate(flags):
        ax[2].plot(us, k * 1.5 + 1.0 * (z[n] > 0.9), lw=0.9)
    ax[2].set_yticks([k * 1.5 + 0.5 for k in range(len(flags))], [f[1] for f in flags], fontsize=7)
    ax[2].set_ylim(-0.3, len(flags) * 1.5 - 0.2)
    pe = z["tf"][z["prop_en"] > 0.9]
    if len(pe):
        r, d = phase(z["ref"], z["fb"], pe[0])
        ax[3].plot((r - t0) * 1e6, d * 1e9, ".", ms=1.5, color="tab:green")
    ax[3].axhline(0, color="0.6", lw=0.5)
    ax[3].set_ylabel("fb - ref (ns)")
    ax[3].set_xlabel("time after rst_n rises (us)")
    ax[3].set_xlim(us[0], us[-1])
    for a_ in ax:
        a_.grid(alpha=0.3)
    if label:
        fig.text(0.01, 0.005, "\n".join(textwrap.wrap(label, 120)), fontsize=7)
    fig.suptitle("haakclk start from reset on transistors, N = 16 (800 MHz)", fontsize=10)
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    fig.savefig(out, dpi=90)
    print(f"plot_reset: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
