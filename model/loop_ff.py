import contextlib, math, os, sys, time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cosim"))
import cosim  # noqa: E402
from common import BenchError, emit, run_ngspice  # noqa: E402
import loop_bench as lb  # noqa: E402
import measure  # noqa: E402
import model_bench as mb  # noqa: E402

# the loop bench's two runs (R16, architecture section 7), for a corner whose single transistor run
# needs over 30 minutes: a settling run of the behavioural loop, then the transistor deck started in lock

# ff at -40 C takes twice tt's Newton iterations a point (doc/notes/loop-ff-run-time.md); tt passed 30
# minutes too with nine simulations on the machine; at ss the start in lock failed (doc/notes/loop-two-run.md)
CORNERS = ("tt", "ff")
T_REF = 1 / lb.F_REF

# settling run: model/hk_model.spice at the loop bench's lock point, warm start as the transistor run's
SETTLE_STOP = 3.0e-6
SETTLE_AVG = 64              # reference cycles at the end whose mean code is the settled accumulator
SETTLE_VP = 0.5e-6           # vp read over the run's last half microsecond

# transistor run: started in lock; the open loop only while the ring starts
T_BYP = 20e-9                # bias filter bypassed (nif settles in about 10 ns through the switch)
T_OL = (40e-9, 110e-9)       # open-loop check: the ring has settled by 40 ns at ff (to 0.1 LSB)
T_RING = 40e-9               # the transistor run closes before its first fb edge after T_RING
T_PE = 5e-9                  # that far before it (prop_en follows the close by about 2 ns)
SETTLE_CYCLES = 2            # after ref's first edge, before the locked window
N_WIN = 1                    # windows of 10 reference cycles (the specification's ten cycles)
STEP_CYCLES = lb.STEP_CYCLES


@contextlib.contextmanager
def timeline(**kw):
    """loop_bench's deck and judge with this path's times in place of the single run's."""
    old = {k: getattr(lb, k) for k in kw}
    for k, v in kw.items():
        setattr(lb, k, v)
    try:
        yield
    finally:
        for k, v in old.items():
            setattr(lb, k, v)


def period(edges, n_div, window):
    """The VCO's mean period from its tap's edges in window: the mean of every span of a whole
    number of divider cycles (the prescaler's pattern in the ring's period cancels in each)."""
    e = edges[(edges >= window[0]) & (edges <= window[1])]
    m = (len(e) - 1) // n_div - 1
    if m < 1:
        raise BenchError(f"open-loop check: {len(e)} VCO edges in {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    span = m * n_div
    return float(np.mean(e[span:] - e[:-span])) / span


def open_loop(corner, band, code):
    """The whole deck at the fit's code, open loop and without ref: f (MHz) over the ring's settled
    part, and the fb edges, which the transistor run repeats up to its close."""
    with timeline(T_BYP=T_BYP, T_CLOSE=10e-6):
        deck = lb.loop_deck(corner, band, code, 0, [], T_OL[1], 1.0, "ol_waves.txt")
    run_ngspice(corner, "ol", deck, tolerate=lb.boot_reversal(10e-6))
    t, w = measure.read_wrdata(os.path.join(corner.dir, "ol_waves.txt"), lb.WAVES)
    half = corner.vdd / 2
    ck = measure.rising_edges(t, w["ckv"], half)
    f = 1e-6 / period(ck, corner.ndiv, T_OL)
    fb = measure.rising_edges(t, w["fb"], half)
    vcm = float(np.mean(w["vp"][t >= T_OL[0]]))
    return f, fb, vcm


def settle(corner, m, band, x):
    """The settling run: the behavioural loop with its lock put at the open-loop check's code x,
    from the warm start the transistor run would take (x, ladder at its tracking bottom). Returns the
    settled accumulator (its mean code over the last SETTLE_AVG cycles), vp - vcm, and the time the
    ladder was last above its bottom."""
    d, frac = split(x)
    lcorr = mb.lock_point(corner, m, band, x)
    regs = mb.warm_regs(m["ndiv"], band, d, frac)
    t0 = mb.aligned_start(corner, m, "settle_start", regs, lcorr)
    n = int((SETTLE_STOP - t0) / T_REF)
    t, w = mb.run_deck(corner, m, "settle", [t0 + k * T_REF for k in range(n + 1)], SETTLE_STOP, regs,
                       lcorr=lcorr)
    half = m["vdd"] / 2
    ref = mb.edges_of(t, w["ref"], half)
    ref = ref[ref < SETTLE_STOP - lb.T_SAMPLE]
    lvl = np.rint(sum(k * (np.interp(ref + lb.T_SAMPLE, t, w[f"lvl{i}"]) > half)
                      for i, k in ((2, 4), (1, 2), (0, 1))))
    early = np.interp(ref + lb.T_SAMPLE, t, w["early"]) > half
    up = ref[lvl > 0]
    t_set = float(up[-1] - ref[0]) if len(up) else 0.0
    a, b = ref[-SETTLE_AVG], ref[-1]
    sel = (t >= a) & (t <= b)
    acc = float(np.trapezoid(w["code"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    sel = t >= SETTLE_STOP - SETTLE_VP
    dvp = float(np.mean(w["vp"][sel])) - half
    tail = early[-SETTLE_AVG:]
    print(f"# settling run (behavioural loop, model/hk_model.spice, lock put at code {x:.3f}): ladder "
          f"highest level {lvl.max():.0f}, last above its bottom {t_set * 1e6:.3f} us after ref's first edge; last {SETTLE_AVG} "
          f"cycles: early {np.count_nonzero(tail)}, late {np.count_nonzero(~tail)}, mean code {acc:.3f}, "
          f"vp - vcm {dvp * 1e3:.2f} mV", flush=True)
    return acc, dvp, t_set


def split(x):
    """A code as the DAC's integer and the accumulator's fraction in 1/256 LSB (FRAC)."""
    d = int(math.floor(x))
    frac = int(round((x - d) * 256))
    if frac == 256:
        d, frac = d + 1, 0
    return d, frac


def run(corner):
    t0 = time.time()
    band, code, tried, slope = lb.fit(corner, [])
    print(f"# fit: band {band}, predicted lock code {code}, {slope:.4f} MHz a code ({time.time() - t0:.0f} s)",
          flush=True)
    t1 = time.time()
    target = corner.ndiv * lb.F_REF / 1e6
    f, fb_ol, vcm = open_loop(corner, band, code)
    # along the fit's slope, not the DAC's own step: with the step the preset lands on the open-loop
    # code, 0.2 to 0.3 LSB below where the closed loop locks at ff; the fit's slope, 20 % low, lands
    # within 0.15 LSB of it by chance, not by design (doc/notes/loop-two-run.md)
    x = min(1023.0, max(0.0, code + (target - f) / slope))
    print(f"# open-loop check on the whole deck (run ol): code {code}: {f:.3f} MHz over "
          f"{T_OL[0] * 1e9:g} to {T_OL[1] * 1e9:g} ns; lock code {x:.3f} ({time.time() - t1:.0f} s)", flush=True)
    t1 = time.time()
    m = mb.measure(corner, band=band, temps=False)
    acc, dvp, t_set = settle(corner, m, band, x)
    d, frac = split(acc)
    print(f"# model measured and the settling run: {time.time() - t1:.0f} s; preset {d} + {frac}/256", flush=True)
    # the transistor run: the open-loop check's start up to the close, then ref's first edge on the
    # first fb edge after prop_en, that edge's time scaled from the check's code to the preset's
    f_new = f + (d + frac / 256 - code) * slope
    late = fb_ol[fb_ol >= T_RING + T_PE]
    if len(late) == 0:
        raise BenchError(f"open-loop check: no fb edge after {(T_RING + T_PE) * 1e9:g} ns")
    t_ref0 = float(late[0]) * f / f_new
    t_close = float(late[0]) - T_PE
    k_step = SETTLE_CYCLES + 10 * N_WIN
    t_step = t_ref0 + (k_step - 0.1) * T_REF
    t_stop = t_step + (STEP_CYCLES + 1.75) * T_REF
    print(f"# transistor run (run loop): closes at {t_close * 1e9:.3f} ns, ref's first edge at {t_ref0 * 1e9:.3f} ns, "
          f"vp {vcm + dvp:.4f} V, locked window {(t_step - 10 * N_WIN * T_REF) * 1e6:.3f} to {t_step * 1e6:.3f} us, "
          f"step at {t_step * 1e6:.3f} us, stop {t_stop * 1e6:.3f} us", flush=True)
    t1 = time.time()
    tl = dict(T_BYP=T_BYP, T_CLOSE=t_close, T_STEP=t_step, N_WIN=N_WIN, T_WIN=N_WIN * 10 * T_REF)
    try:
        with timeline(**tl):
            deck = lb.loop_deck(corner, band, d, frac, [], t_stop, t_ref0)
        deck = deck.replace("\n.control\n", f"\n.ic v(vp)={vcm + dvp:.6g}\n.control\n", 1)
        run_ngspice(corner, "loop", deck, tolerate=lb.boot_reversal(t_ref0))
    except cosim.CosimError as e:
        raise BenchError(str(e))
    print(f"# transistor run: {time.time() - t1:.0f} s for {t_stop * 1e6:.3f} us", flush=True)
    t, w = measure.read_wrdata(os.path.join(corner.dir, "loop_waves.txt"), lb.WAVES)
    half = corner.vdd / 2
    pe = measure.rising_edges(t, w["prop_en"], half)
    pe = pe[pe > t_close - 1e-9]
    fb = measure.rising_edges(t, w["fb"], half)
    if len(pe) == 0 or np.any((fb > pe[0]) & (fb < t_ref0 - 0.5e-9)):
        raise BenchError("the start in lock failed: an fb edge came between prop_en and ref's first edge")
    with timeline(**tl):
        resp = lb.judge(corner, t_stop, band, d, frac)
    emit("settle_us", t_set * 1e6)
    pct = lb.step_match(corner, band, d, frac, resp, m=m)
    print("# two runs (R16): settle_us and the preset from the settling run (behavioural oscillator and "
          "dividers); locked, phase_error_ps, spur_dbc, power_mw, residual_lsb, lol_after_step and the "
          "step response from the transistor run started in lock; step_match_pct: the model's step run "
          f"against that response{'' if pct is not None else ' (no value)'}; {time.time() - t0:.0f} s", flush=True)
