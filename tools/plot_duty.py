#!/usr/bin/env python3
"""The duty corrector's output duty from dcc bench runs (benches/dcc_bench.py, `signoff sim ... dcc`).

    python3 tools/plot_duty.py doc/plots/duty.png "TITLE" ROWS_DIR MISMATCH_DIR... [--table]

ROWS_DIR and each MISMATCH_DIR are the spec/dcc folders of `signoff sim` runs: the corners at the
inputs 40, 50, 60 % and 500, 800 MHz, and tt's mismatch samples. Left: clkout's duty after the
search against the input duty, by corner and frequency, with the row's 48 to 52 %. Right: every
mismatch sample at its input. --table prints the figures as markdown rows.
"""
import glob, os, re, sys, textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN_RE = re.compile(r"^(\w+?)_duty_in_([0-9.]+)_fclk_mhz_([0-9.]+)(?:_sample_(\d+))?$")
FIG_RE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)
TIME_RE = re.compile(r"^# pll.py dcc at .* took (\d+) s$", re.M)


def runs(folder):
    out = []
    for d in sorted(glob.glob(os.path.join(folder, "*"))):
        m = RUN_RE.match(os.path.basename(d))
        log = os.path.join(d, "command.log")
        if not m or not os.path.isfile(log):
            continue
        text = open(log).read()
        figs = {k: float(v) for k, v in FIG_RE.findall(text)}
        t = TIME_RE.search(text)
        if "duty_pct" not in figs or t is None:
            raise SystemExit(f"plot_duty.py: {log} holds no finished run")
        out.append({"corner": m.group(1), "duty_in": float(m.group(2)), "fclk": float(m.group(3)),
                    "sample": int(m.group(4)) if m.group(4) else None, "seconds": int(t.group(1)), **figs})
    if not out:
        raise SystemExit(f"plot_duty.py: no dcc runs under {folder}")
    return out


def main(argv):
    table = "--table" in argv
    argv = [a for a in argv if a != "--table"]
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    out, title = argv[1], argv[2]
    rows = [r for r in runs(argv[3]) if r["sample"] is None]
    mm = [r for d in argv[4:] for r in runs(d) if r["sample"] is not None]
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(7.6, 3.6), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    colors = {"tt": "k", "ss": "tab:blue", "ff": "tab:red"}
    for corner in ("tt", "ss", "ff"):
        for fclk, mk, dx in ((500, "o", -0.6), (800, "s", 0.6)):
            pts = sorted((r["duty_in"], r["duty_pct"]) for r in rows if r["corner"] == corner and r["fclk"] == fclk)
            if pts:
                ax.plot([p[0] + dx for p in pts], [p[1] for p in pts], mk, color=colors[corner], ms=5,
                        mfc="none" if fclk == 500 else colors[corner], label=f"{corner}, {fclk} MHz")
    for a in (ax, bx):
        a.axhspan(48, 52, color="0.9", zorder=0)
        a.axhline(50, color="0.6", lw=0.8)
        a.set_ylim(47, 53)
        a.grid(alpha=0.3)
    ax.set_xticks([40, 50, 60])
    ax.set_xlabel("input duty (%)")
    ax.set_ylabel("clkout duty after the search (%)")
    ax.legend(fontsize=6.5, ncol=2, loc="lower center")
    for i, d in enumerate(sorted({r["duty_in"] for r in mm})):
        v = [r["duty_pct"] for r in mm if r["duty_in"] == d]
        bx.plot([d + 0.15 * ((k % 5) - 2) for k in range(len(v))], v, "o", color="k", ms=3.5, mfc="none")
        bx.text(d, 47.3, f"{len(v)} samples\n{min(v):.2f} to {max(v):.2f}", ha="center", fontsize=6.5)
    bx.set_xticks(sorted({r["duty_in"] for r in mm}))
    bx.set_xlim(32, 68)
    bx.set_xlabel("input duty (%), tt, 800 MHz, mismatch")
    fig.suptitle("\n".join(textwrap.wrap(title, 110)), fontsize=7.5)
    fig.tight_layout()
    fig.savefig(out)
    if table:
        print("| corner | input % | MHz | sample | duty % | code | search us | ckp duty % | run s |")
        print("|---|---|---|---|---|---|---|---|---|")
        for r in sorted(rows + mm, key=lambda r: (r["sample"] is not None, r["corner"], r["fclk"], r["duty_in"],
                                                   r["sample"] or 0)):
            print(f"| {r['corner']} | {r['duty_in']:g} | {r['fclk']:g} | {'' if r['sample'] is None else r['sample']} "
                  f"| {r['duty_pct']:.2f} | {r['code']:.0f} | {r['search_us']:.2f} | {r['ckp_duty_pct']:.2f} "
                  f"| {r['seconds']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
