#!/usr/bin/env python3
'''usage: python3 tools/plot_tuning.py RUN_DIR/vco_tuning.csv doc/plots/tuning_tt.png "vco bench, tt 27 C, DATE"'''
import csv, math, sys, textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    rows = list(csv.DictReader(open(argv[1])))
    if not rows:
        print("plot_tuning.py: empty CSV", file=sys.stderr)
        return 1
    td = float(rows[0]["td_ps"]) * 1e-12
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for band in range(16):
        pts = sorted((float(r["c"]), float(r["f_mhz"])) for r in rows if r["kind"] == "band" and int(r["band"]) == band)
        if pts:
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "-o", ms=2.5, lw=0.9, color=plt.cm.viridis(band / 15))
    law = sorted((float(r["c"]), float(r["f_mhz"])) for r in rows if r["kind"] == "law")
    ax.plot([p[0] for p in law], [p[1] for p in law], "ks", ms=4, mfc="none", label="band 8, ideal ca/cb (simulated)")
    cs = [k / 100 for k in range(0, 101)]
    eq = [((math.pi / 2 + (math.atan(c / (1 - c)) if c < 1 else math.pi / 2)) / (2 * math.pi)) / (3 * td) * 1e-6 for c in cs]
    ax.plot(cs, eq, "k--", lw=1, label=f"equation, td = {td * 1e12:.0f} ps (stage bench, C = 1)")
    ax.axhspan(500, 800, color="0.9", zorder=0)
    ax.set_xlabel("C = I(ca) / (I(ca) + I(cb))")
    ax.set_ylabel("f (MHz)")
    ax.set_title("\n".join(textwrap.wrap(argv[3], 80)), fontsize=8)
    ax.text(0.01, 0.98, "bands 0 (dark) to 15 (light) at codes 0, 1023 (and 512 for 0, 8, 15)", transform=ax.transAxes, fontsize=7, va="top")
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
