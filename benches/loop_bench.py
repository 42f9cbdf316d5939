import concurrent.futures, copy, math, os, sys, threading, time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "cosim"))
import cosim  # noqa: E402
import common  # noqa: E402
from common import BenchError, emit, figures, need, run_ngspice  # noqa: E402
import loop_decks as lb  # noqa: E402
import measure  # noqa: E402
import model_bench as mb  # noqa: E402

# the loop bench's two runs (R16, architecture section 7): a settling run of the behavioural loop, then
# the transistors started in lock, as two decks side by side: the locked window, and the step

# the single run took 23 to 27 minutes at tt and ss and over 30 at ff (doc/notes/loop-ff-run-time.md)
CORNERS = ("tt", "ss", "ff")
T_REF = 1 / lb.F_REF
SIMS = 3                     # ngspice runs of the bench at once

# settling run: model/hk_model.spice at the loop bench's lock point, warm start as the transistor run's
SETTLE_STOP = 3.0e-6
SETTLE_AVG = 64              # reference cycles at the end whose mean code is the settled accumulator
SETTLE_VP = 0.5e-6           # vp read over the run's last half microsecond

# open-loop check: one deck with the transistor decks up to their close (their start), then open loop on;
# at ss the band lines (pgi, ngi) settle from the operating point to the rings' switching average by
# about 80 ns (doc/notes/loop-two-run.md); the bias filter's node starts at its running value
T_BYP = 20e-9
T_OL = (80e-9, 140e-9)

# transistor decks: the open-loop check's deck up to the close, T_LEAD before ref's first edge, where
# the logic writes the preset and leaves open loop. ref's first edge on an fb edge of the check after
# T_FIRST from which on the ring, settling from its start, runs less than T_AHEAD ahead of its settled
# frequency (from ref's edge at 30 ns it ran 17 ps ahead at tt, which the loop took in over 15 cycles);
# its time scaled to the preset's code over T_LEAD only (the step to the preset ran the ring 1.2 MHz
# faster than the fit's slope at tt: 30 ps over 20 ns); prop_en T_PE before it
T_FIRST = 18e-9
T_AHEAD = 5e-12
T_LEAD = 8e-9
T_PE = 5e-9
STEP_AFTER = 2               # reference cycles in lock before the step
STEP_CYCLES = lb.STEP_CYCLES
STEP_PS = lb.STEP_PS
N_EDGES = STEP_AFTER + 1 + STEP_CYCLES
T_AFTER = (N_EDGES - 1 + 0.1) * T_REF            # each deck's length after ref's first edge
WIN = (N_EDGES - 10.95, N_EDGES - 0.95)          # the locked window, its last 10 reference edges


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
    """The whole deck at the fit's code, open loop and without ref: f (MHz) over T_OL, after the
    ring has settled from its start, and the fb edges."""
    deck = lb.loop_deck(corner, band, code, 0, [], T_OL[1], 1.0, "ol_waves.txt", t_close=10e-6, t_byp=T_BYP,
                        t_step=1.0, gate_at=1.0)
    run_ngspice(corner, "ol", deck, tolerate=lb.boot_reversal(10e-6))
    t, w = measure.read_wrdata(os.path.join(corner.dir, "ol_waves.txt"), lb.WAVES)
    ck = measure.rising_edges(t, w["ckv"], corner.vdd / 2)
    return 1e-6 / period(ck, corner.ndiv, T_OL), measure.rising_edges(t, w["fb"], corner.vdd / 2)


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


def transistor_deck(c, band, code, d, frac, t_close, ref0, step):
    """The transistor deck: the open-loop check's deck up to t_close (its start code, the same logic
    writes), the preset from there, ref's first edge at ref0, prop_en from ref0 - T_PE; step: ref is
    STEP_PS late from its edge STEP_AFTER + 1 on."""
    t_step = ref0 + (STEP_AFTER - 0.1) * T_REF if step else 1.0
    return lb.loop_deck(c, band, d, frac, [], ref0 + T_AFTER, ref0, t_close=t_close, t_byp=T_BYP, t_step=t_step,
                        start_code=code, gate_at=ref0 - T_PE)


def start(fb_ol, f, f_new, n_div):
    """The close and ref's first edge: T_LEAD before the open-loop check's first fb edge after T_FIRST
    from which on the ring, still settling from its start, runs ahead of its settled frequency f by
    less than T_AHEAD; and that edge, its time from the close scaled from f to f_new."""
    per = np.diff(fb_ol)
    ahead = np.cumsum((n_div / (f * 1e6) - per)[::-1])[::-1]
    late = [fb_ol[k] for k in range(len(per)) if fb_ol[k] >= T_FIRST and abs(ahead[k]) < T_AHEAD]
    if len(late) == 0:
        raise BenchError(f"open-loop check: the ring ran {ahead[-1] * 1e12:.1f} ps ahead in its last fb period")
    t_close = float(late[0]) - T_LEAD
    return t_close, t_close + T_LEAD * f / f_new


def predicted(fb_ol, f, f_new, t_close):
    """The decks' fb edges from the open-loop check's: the same up to t_close, scaled from f to f_new
    from there."""
    return np.where(fb_ol < t_close, fb_ol, t_close + (fb_ol - t_close) * f / f_new)


def started(c, ref0, fb_ol, f, f_new, t_close):
    """The deck's waves, once its start is checked: its fb edges up to ref's first are the open-loop
    check's (one deck up to the close: the divider's phase after the start differs from deck to
    deck, doc/notes/loop-two-run.md), and none comes between prop_en and ref's first edge. Returns the
    waves, prop_en's rise and ref's first edge less the deck's fb edge there."""
    t, w = lb.read_run(c, ref0 + T_AFTER, c.dir)
    half = c.vdd / 2
    pe = measure.rising_edges(t, w["prop_en"], half)
    fb = measure.rising_edges(t, w["fb"], half)
    a = fb[fb < ref0 + 1e-9]
    b = predicted(fb_ol, f, f_new, t_close)
    b = b[b < ref0 + 1e-9]
    tol = np.where(b < t_close, 1e-12, 100e-12)
    if len(a) != len(b) or np.any(np.abs(a - b) > tol):
        raise BenchError(f"{c.dir}: the start in lock failed: fb edges up to ref's first at "
                         + " ".join(f"{x * 1e9:.4f}" for x in a) + " ns, the open-loop check's at "
                         + " ".join(f"{x * 1e9:.4f}" for x in b))
    if len(pe) == 0 or np.any((fb > pe[0]) & (fb < ref0 - 0.5e-9)):
        raise BenchError(f"{c.dir}: the start in lock failed: an fb edge came between prop_en and ref's first edge")
    return t, w, float(pe[0]), float(ref0 - a[-1])


def prepare_model(corner, band):
    """The model's measurements in the lock band and its builds (the oscillator, the logic)."""
    t0 = time.time()
    m = mb.measure(corner, band=band, temps=False)
    mb.compile_osc(corner)
    mb.logic_build(corner)
    print(f"# model measured in band {band}: {time.time() - t0:.0f} s", flush=True)
    return m


def sub(corner, name):
    c = copy.copy(corner)
    c.dir = os.path.join(corner.dir, name)
    os.makedirs(c.dir, exist_ok=True)
    return c


def run(corner, argv=()):
    if argv or corner.name not in CORNERS:
        return lb.single_run(corner, argv, SIMS)
    t0 = time.time()
    common.SLOTS = threading.BoundedSemaphore(SIMS)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=6)
    jobs = {}
    # 1. fit (bands three at a time); the model's measurements from the band's choice on
    band, code, tried, slope = lb.fit(corner, [], on_band=lambda b: jobs.update(
        model=pool.submit(prepare_model, corner, b)))
    print(f"# fit: band {band}, predicted lock code {code}, {slope:.4f} MHz a code ({time.time() - t0:.0f} s)",
          flush=True)
    # 2. the open-loop check, with the model's measurements and, at ss, the drift pair (R13) beside
    # it, the two drift runs side by side: a fourth ngspice run there, so that the pair ends within
    # the transistor decks (one after the other, the second ended 170 s after them)
    t1 = time.time()
    if corner.name in lb.DRIFT_CORNERS:
        common.SLOTS = threading.BoundedSemaphore(SIMS + 1)
        for k, byp in (("drift_byp", True), ("drift_nobyp", False)):
            jobs[k] = pool.submit(lb.timed, lb.drift_one, corner, band, code, [], byp)
    target = corner.ndiv * lb.F_REF / 1e6
    f, fb_ol = open_loop(corner, band, code)
    # along the fit's slope (doc/notes/loop-two-run.md)
    x = min(1023.0, max(0.0, code + (target - f) / slope))
    print(f"# open-loop check on the whole deck (run ol): code {code}: {f:.3f} MHz over "
          f"{T_OL[0] * 1e9:g} to {T_OL[1] * 1e9:g} ns; lock code {x:.3f} ({time.time() - t1:.0f} s)", flush=True)
    # 3. the settling run
    t1 = time.time()
    m = jobs["model"].result()
    acc, _, t_set = settle(corner, m, band, x)
    d, frac = split(acc)
    # until ref's first edge the DAC holds the integer code
    f_new = f + (d - code) * slope
    t_close, ref0 = start(fb_ol, f, f_new, corner.ndiv)
    print(f"# settling run: {time.time() - t1:.0f} s; preset {d} + {frac}/256. Transistor decks: the "
          f"open-loop check's start to {t_close * 1e9:.3f} ns, the preset from there ({f_new:.3f} MHz open loop), "
          f"prop_en at {(ref0 - T_PE) * 1e9:.3f} ns, ref's first edge at {ref0 * 1e9:.3f} ns; the locked window "
          f"{(ref0 + WIN[0] * T_REF) * 1e6:.3f} to {(ref0 + WIN[1] * T_REF) * 1e6:.3f} us, the step after "
          f"{STEP_AFTER} cycles; stop {(ref0 + T_AFTER) * 1e6:.3f} us", flush=True)
    # 4. the transistor decks side by side, and the model's step run when a third run is free
    t1 = time.time()
    lc, sc = sub(corner, "lock"), sub(corner, "step")
    try:
        decks = {c: transistor_deck(c, band, code, d, frac, t_close, ref0, c is sc) for c in (lc, sc)}
        runs = [pool.submit(run_ngspice, c, "loop", decks[c], tolerate=lb.boot_reversal(ref0)) for c in (lc, sc)]
        mstep = pool.submit(lb.model_step, corner, band, d, frac, m=m)
        for r in runs:
            r.result()
    except cosim.CosimError as e:
        raise BenchError(str(e))
    print(f"# transistor decks: {time.time() - t1:.0f} s for {(ref0 + T_AFTER) * 1e6:.3f} us each", flush=True)
    for k in ("drift_byp", "drift_nobyp"):
        if k in jobs:
            print(f"# {k}: {jobs[k].result():.0f} s", flush=True)
    # 5. figures: lock from the locked window's deck, lol and the step from the step's
    tl, wl, pe, miss = started(lc, ref0, fb_ol, f, f_new, t_close)
    ts, ws, _, _ = started(sc, ref0, fb_ol, f, f_new, t_close)
    print(f"# the decks' fb edge at ref's first: {miss * 1e12:.1f} ps before it", flush=True)
    half = corner.vdd / 2
    ref = measure.rising_edges(tl, wl["ref"], half)
    fb = measure.rising_edges(tl, wl["fb"], half)
    r, off = measure.pair_edges(ref, fb, (ref0 - 1e-9, ref0 + T_AFTER))
    print("# locked deck: fb - ref at each reference edge (ps): " + " ".join(f"{x * 1e12:.1f}" for x in off),
          flush=True)
    lb.lock_figures(corner, tl, wl, (ref0 + WIN[0] * T_REF, ref0 + WIN[1] * T_REF), 1, pe, ref0 + T_AFTER,
                    band, d, frac)
    t_sw = ref0 + (STEP_AFTER + 0.65) * T_REF
    emit("lol_after_step", int(np.max(ws["lol"][ts >= t_sw]) > half), "{:d}")
    emit("settle_us", t_set * 1e6)
    # the step response: the step deck's offset less the locked deck's at each reference edge from the
    # first late one; the two decks are one run up to the step, so the start's own settling cancels
    rs, ds = measure.pair_edges(measure.rising_edges(ts, ws["ref"], half), measure.rising_edges(ts, ws["fb"], half),
                                (t_sw, ref0 + T_AFTER))
    rl, dl = measure.pair_edges(ref, fb, (t_sw, ref0 + T_AFTER))
    if len(rs) != STEP_CYCLES or len(rl) != STEP_CYCLES or np.max(np.abs(rs - rl - STEP_PS * 1e-12)) > 1e-12:
        raise BenchError(f"step: {len(rs)} and {len(rl)} reference edges after the step, {STEP_CYCLES} needed")
    resp = (ds - dl) * 1e12
    print(f"# step response (ps, fb offset change at each reference cycle after the {STEP_PS:g} ps ref step, "
          "against the locked deck): " + " ".join(f"{x:.1f}" for x in resp), flush=True)
    print(f"# the step deck's offset change against its {STEP_AFTER + 1} edges before the step (ps): "
          + " ".join(f"{x:.1f}" for x in (ds - np.mean(off[:STEP_AFTER + 1])) * 1e12), flush=True)
    pct = lb.compare_steps(mstep.result(), resp)
    pool.shutdown()
    print("# two runs (R16): settle_us and the preset from the settling run (behavioural oscillator and "
          "dividers); locked, phase_error_ps, spur_dbc, power_mw, residual_lsb from the locked deck, "
          "lol_after_step and the step response from the step deck, both started in lock; step_match_pct: "
          f"the model's step run against that response{'' if pct is not None else ' (no value)'}; "
          f"{time.time() - t0:.0f} s", flush=True)
