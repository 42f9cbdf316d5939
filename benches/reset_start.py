#!/usr/bin/env python3
"""The start from reset on transistors (architecture section 7, the datasheet's lock transient).

The loop bench's whole deck (benches/loop_decks.py, loop_deck with from_reset), hk_ctrl in d_cosim,
started from reset: rst_n low for T_RST, then the SoC's writes on clk_ref (NDIV, CTRL with enable
and auto band), no override and no preset; the bias wait, band search, DAC MSB search, the loop's
closing, the acquisition ladder, tracking and lock as the logic makes them. The run halts at every
CHECK to print its progress and, every WRITE_EVERY halts, to write its waves; once lock has risen it
ends AFTER later (at the next halt), or at T_MAX.

    signoff sim signoff/haakclk.toml reset --corner tt --out build/reset    (make reset-start)
    python3 benches/reset_start.py --judge RUN_FOLDER    the figures again from a run's waves
    HK_RESET_STOP_US=1 signoff sim signoff/haakclk.toml reset --corner tt --out build/reset-trial
                                         a trial span: the run stops there, lock or not

Figures: lock_time_us (lock's rise after rst_n's), band, lock_code (the mean D over the 4 windows
before lock), phase_error_ps (mean fb - ref over the AFTER span), power_mw (over that span), and the
calibration's steps: each band and DAC trial with the time it was applied, the loop's closing and the
ladder's arrival at its bottom. The compact trace goes to reset_trace.npz (tools/plot_reset.py).
"""
import os, sys, time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, Corner, emit, run_ngspice  # noqa: E402
import loop_decks as ld  # noqa: E402
from loop_decks import cosim  # noqa: E402
import measure  # noqa: E402

T_RST = 40e-9            # rst_n's rise, two reference cycles after the first edge
T_MAX = 26e-6            # the sequence of doc/interfaces.md takes about 900 cycles (18 us) to lock
CHECK = 0.5e-6
WRITE_EVERY = 4          # halts between two writes of the waves (every 2 us)
AFTER = 4 * 32 / ld.F_REF  # lock + 4 lock windows
T_FINE = 1e-9            # the trace's step for the slow signals
SAVES = ["v(ref)", "v(fb)", "v(code)", "v(band)", "v(lvl)", "v(lock)", "v(lol)", "v(vp)", "v(vcm)",
         "v(prop_en)", "v(bias_en)", "v(vco_byp)", "i(vdd)"]
WAVES = ["ref", "fb", "code", "band", "lvl", "lock", "lol", "vp", "vcm", "prop_en", "bias_en", "byp", "ivdd"]
WAVE_FILE = "reset_waves.txt"


def control(t_max):
    halts = [k * CHECK for k in range(1, int(round(t_max / CHECK)))]
    lines = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(SAVES)]
    lines += [f"stop when time = {t:.4g}" for t in halts]
    now = "[length(time)-1]"
    lines += [
        f"let tend = {t_max:.4g}",
        "let tlock = 0",
        "let nw = 0",
        f"tran 5p {t_max:.4g} 0 {ld.TMAX}",
        f"let tl = time{now}",
        "while tl < tend - 1p",
        f"  let c_now = v(code){now}",
        f"  let b_now = v(band){now}",
        f"  let l_now = v(lvl){now}",
        f"  let k_now = v(lock){now}",
        "  echo \"# at $&tl s: band $&b_now code $&c_now level $&l_now lock $&k_now\"",
        "  if tlock = 0",
        "    if vecmax(v(lock)) > 0.9",
        "      meas tran t_lock when v(lock)=0.9 rise=1",
        "      let tlock = t_lock",
        f"      let tend = t_lock + {AFTER:.4g}",
        "      echo \"# lock at $&tlock s; the run ends after $&tend s\"",
        "    end",
        "  end",
        "  let nw = nw + 1",
        f"  if nw = {WRITE_EVERY}",
        f"    wrdata {WAVE_FILE} " + " ".join(SAVES),
        "    let nw = 0",
        "  end",
        "  if tl >= tend - 1p",
        "    break",
        "  end",
        "  resume",
        f"  let tl = time{now}",
        "end",
        f"wrdata {WAVE_FILE} " + " ".join(SAVES),
        "echo \"# the run ended at $&tl s\"",
    ]
    return "\n".join(lines)


def read_waves(path):
    try:
        with open(path) as fh:
            head = fh.readline().split()
        a = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read {path}: {e}")
    if a.ndim != 2 or a.shape[1] != len(WAVES) + 1 or a.shape[0] < 10:
        raise BenchError(f"{path}: expected {len(WAVES) + 1} columns ({' '.join(head)}), got shape {a.shape}")
    return a[:, 0], {n: a[:, i + 1] for i, n in enumerate(WAVES)}


def cal_steps(t, w, half, ref, t_from):
    """(time, band, code) at the start and at each change of band or code while vco_byp is high after
    t_from, read as the logic holds them just before each ref falling edge (the bits of a step settle
    at slightly different times): the band search's trials at D = 512, then the DAC MSB search's."""
    r = ref[ref > t_from]
    on = ld.at_edges(t, w["byp"], r, ld.T_SAMPLE) > half
    r = r[: int(np.argmin(on))] if not on.all() else r
    if len(r) == 0:
        return []
    b = np.rint(ld.at_edges(t, w["band"], r, ld.T_SAMPLE)).astype(int)
    c = np.rint(ld.at_edges(t, w["code"], r, ld.T_SAMPLE)).astype(int)
    i = [0] + [j for j in range(1, len(r)) if b[j] != b[j - 1] or c[j] != c[j - 1]]
    return [(r[j], b[j], c[j]) for j in i]


def judge(corner, t, w):
    half = corner.vdd / 2
    rise = lambda v: measure.rising_edges(t, v, half)
    ref, fb = rise(w["ref"]), rise(w["fb"])
    t_bias = rise(w["bias_en"])
    t_prop = rise(w["prop_en"])
    t_lock = rise(w["lock"])
    print(f"# the run reached {t[-1] * 1e6:.3f} us", flush=True)
    if len(t_bias):
        emit("t_bias_en_us", (t_bias[0] - T_RST) * 1e6)
        for k, (ts, b, c) in enumerate(cal_steps(t, w, half, ref, t_bias[0])):
            emit(f"cal_step{k}_us", (ts - T_RST) * 1e6)
            emit(f"cal_step{k}_band", b, "{:d}")
            emit(f"cal_step{k}_code", c, "{:d}")
    # the VCO's frequency as fb shows it, N over each fb period, every 0.5 us
    for a in np.arange(0.5e-6, t[-1], 0.5e-6):
        e = fb[(fb > a - 0.25e-6) & (fb <= a)]
        if len(e) >= 2:
            print(f"# {(a - T_RST) * 1e6:.2f} us: N f_fb {corner.ndiv * (len(e) - 1) / (e[-1] - e[0]) / 1e6:.1f} MHz",
                  flush=True)
    if len(t_prop):
        emit("t_closed_us", (t_prop[0] - T_RST) * 1e6)
        # the search's result, which the logic applies on the edge that raises prop_en: 64 m + 32
        emit("cal_band", int(round(np.interp(t_prop[0] + ld.T_SAMPLE, t, w["band"]))), "{:d}")
        emit("cal_code", int(round(np.interp(t_prop[0] + ld.T_SAMPLE, t, w["code"]))), "{:d}")
        r = ref[ref > t_prop[0]]
        lvl = np.rint(ld.at_edges(t, w["lvl"], r, ld.T_SAMPLE))
        for level in range(int(lvl.max()) if len(lvl) else -1, -1, -1):
            at = r[lvl == level]
            if len(at):
                print(f"# ladder level {level} first at {(at[0] - T_RST) * 1e6:.3f} us", flush=True)
        if len(lvl) and np.any(lvl == 0):
            emit("t_tracking_us", (r[lvl == 0][0] - T_RST) * 1e6)
    trace = {"t_rst": T_RST, "t_end": t[-1], "ref": ref, "fb": fb}
    tf = np.arange(0, t[-1], T_FINE)
    for n in ("code", "band", "lvl", "lock", "lol", "prop_en", "bias_en", "byp"):
        trace[n] = np.interp(tf, t, w[n])
    trace["vp"] = np.interp(tf, t, w["vp"] - w["vcm"])
    trace["tf"] = tf
    np.savez_compressed(os.path.join(corner.dir, "reset_trace.npz"), **trace)
    if len(t_lock) == 0:
        raise BenchError(f"no lock by {t[-1] * 1e6:.3f} us")
    tl = t_lock[0]
    emit("lock_time_us", (tl - T_RST) * 1e6)
    emit("band", int(round(np.interp(tl, t, w["band"]))), "{:d}")
    before = (t >= tl - 4 * 32 / ld.F_REF) & (t <= tl)
    emit("lock_code", np.trapezoid(w["code"][before], t[before]) / (t[before][-1] - t[before][0]), "{:.2f}")
    end = min(t[-1], tl + AFTER)
    if end - tl > 10 / ld.F_REF:
        _, d = measure.pair_edges(ref, fb, (tl, end - 1 / ld.F_REF))
        emit("phase_error_ps", np.mean(d) * 1e12, "{:.1f}")
        sel = (t >= tl) & (t <= end)
        emit("power_mw", -np.trapezoid(w["ivdd"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * corner.vdd * 1e3)
        emit("lol_after_lock", int(np.max(w["lol"][sel]) > half), "{:d}")


def run(corner, argv):
    if argv:
        raise BenchError(f"reset: unknown argument {argv[0]}")
    t_max = float(os.environ.get("HK_RESET_STOP_US", T_MAX * 1e6)) * 1e-6
    deck = ld.loop_deck(corner, 8, 512, 0, [], t_max, ld.T_REF0, t_step=1.0, from_reset=(T_RST, control(t_max)))
    t0 = time.time()
    try:
        run_ngspice(corner, "reset", deck, may_fail=(), tolerate=ld.boot_reversal(ld.T_REF0))
    except cosim.CosimError as e:
        raise BenchError(str(e))
    print(f"# transistor run from reset: {time.time() - t0:.0f} s", flush=True)
    t, w = read_waves(os.path.join(corner.dir, WAVE_FILE))
    judge(corner, t, w)


class Folder:
    """A finished run's folder, judged again without simulating (--judge)."""

    def __init__(self, folder):
        self.dir = folder
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.ndiv = int(float(os.environ.get("SIGNOFF_NDIV", "16")))
        self.name, self.temp = "tt", 27.0


def main(argv):
    t0 = time.time()
    try:
        if argv[1:2] == ["--judge"] and len(argv) == 3:
            corner = Folder(argv[2])
            judge(corner, *read_waves(os.path.join(argv[2], WAVE_FILE)))
            return 0
        corner = Corner()
        run(corner, argv[1:])
    except BenchError as e:
        print(f"reset_start.py: FAILED: {e}", file=sys.stderr, flush=True)
        return 1
    print(f"# reset_start.py at {corner.name} {corner.temp:g} C took {time.time() - t0:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
