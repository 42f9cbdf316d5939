"""usage: python3 tools/plot_noise.py PHASE_NOISE_CSV "TITLE NAMING THE RUN" [OUT_PNG]"""
import csv, os, sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# sources below this everywhere leave the legend and are named in the caption
FLOOR = -170.0


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    src, title = argv[1], argv[2]
    out = argv[3] if len(argv) > 3 else os.path.join(ROOT, "doc", "plots", "phase_noise_tt.png")
    with open(src) as fh:
        rows = list(csv.reader(fh))
    head, data = rows[0], np.array([[float(x) for x in r] for r in rows[1:]])
    if data.shape[0] < 10 or head[0] != "f_hz" or head[-1] != "total":
        print(f"plot_noise.py: {src} is not a phase_noise.csv", file=sys.stderr)
        return 1
    f = data[:, 0]
    fig, ax = plt.subplots(figsize=(8.6, 4.4), dpi=90)
    ax.axvspan(10e3, 25e6, color="0.93", lw=0)
    low = []
    colours = plt.cm.tab20(np.linspace(0, 1, 20))
    for k, name in enumerate(head[1:-1], start=1):
        if data[:, k].max() < FLOOR:
            low.append(name)
            continue
        ax.semilogx(f, data[:, k], lw=1.1, color=colours[(2 * k) % 20 + (k // 10) % 2], label=name)
    ax.semilogx(f, data[:, -1], "k", lw=2.0, label="total")
    ax.set_xlim(f[0], f[-1])
    top = np.ceil(data[:, -1].max() / 10) * 10 + 10
    ax.set_ylim(top - 100, top)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f), closed loop (dBc/Hz)")
    fig.suptitle(title, fontsize=7.5, x=0.01, ha="left")
    ax.grid(True, which="major", lw=0.4, color="0.8")
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    if low:
        fig.text(0.01, 0.01, "below %g dBc/Hz throughout: %s" % (FLOOR, ", ".join(low)), fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
