"""The transistor loop at every corner, each deck started in lock from the open-loop check's own deck
(architecture section 7; the design review, R16, R20, R21)."""
import concurrent.futures, copy, math, os, re, sys, threading, time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "cosim"))
import cosim  # noqa: E402
import common  # noqa: E402
from common import ROOT, BenchError, emit, figures, need, run_ngspice  # noqa: E402
import loop_decks as lb  # noqa: E402
import measure  # noqa: E402
import model_bench as mb  # noqa: E402

CORNERS = ("tt", "ss", "ff")
T_REF = 1 / lb.F_REF
SIMS = 4                     # ngspice runs of the bench at once

# settling run: model/hk_model.spice at the loop bench's lock point, warm start as the transistor run's
SETTLE_STOP = 3.0e-6
SETTLE_AVG = 64              # reference cycles at the end whose mean code is the settled accumulator
SETTLE_VP = 0.5e-6           # vp read over the run's last half microsecond

# open-loop check: one deck with the transistor decks up to their close (their start), then open loop on;
# at ss the band lines (pgi, ngi) settle from the operating point to the rings' switching average by
# about 80 ns (doc/notes/loop-two-run.md); the bias filter's node starts at its running value
T_BYP = 20e-9
T_OL = (80e-9, 140e-9)
OL_ROUNDS = 3                # rounds of the check until two codes bracket the lock code

# transistor decks: the open-loop check's deck up to the close, T_LEAD before ref's first edge, where
# the logic writes the preset and leaves open loop. ref's first edge on an fb edge of the check after
# T_FIRST from which on the ring, settling from its start, runs less than T_AHEAD ahead of its settled
# frequency (from ref's edge at 30 ns it ran 17 ps ahead at tt, which the loop took in over 15 cycles);
# its time scaled to the preset's code over T_LEAD only; prop_en T_PE before it
T_FIRST = 18e-9
T_AHEAD = 5e-12
T_LEAD = 8e-9
T_PE = 5e-9
STEP_AFTER = 2               # reference cycles in lock before the step
STEP_CYCLES = lb.STEP_CYCLES
STEP_PS = lb.STEP_PS
FIRST_CYCLES = STEP_AFTER + 1 + STEP_CYCLES     # the step deck
# the first pass runs on to 34 cycles: over its 8th to 18th cycle the start's phase error was still
# decaying, and vp_rest read there overshot the lock code by 0.2 LSB on the drawn core at tt
# (doc/notes/loop-preset.md)
FIRST_PASS_CYCLES = 34
FIRST_WIN = 10               # the first pass's last cycles, over which vp_rest is read
SEC_FROM = 20                # the passes' cycles from this one to their end give the secant's points
SEC_MIN_PS = 5.0             # the least difference of the two passes' offsets for a secant
LOCK_LEAD = 8                # the locked deck: cycles before its window (the start's own settling)
LOCK_WIN = 40                # the locked window: the limit cycle shows both signs over 40 or more (R21)
PULL_LSB = 0.5               # the second pass's start above the check's code; the pull-in's above the lock code
PULL_CYCLES = 104            # 64 equal decisions leave the ladder's bottom (0.125 LSB at 2/1024), levels 1 and 2
                             # take the rest in some 20, and the phase follows about 10 cycles later: back
                             # at cycles 88 to 92 in the clean-clone CI run of db4771f
PULL_TOL_PS = 10.0           # the pull-in's offset back within this of the shared zero, in the mean of
PULL_END = 4                 # this many cycles, after the ladder has climbed
TRR = 20e-12                 # ref's edge in the decks (0 to 100 %)


def after(n):
    """A deck's length after ref's first edge for n reference edges."""
    return (n - 1 + 0.1) * T_REF


def period(edges, n_div, window):
    """The VCO's mean period from its tap's edges in window: the mean of every span of a whole
    number of divider cycles (the prescaler's pattern in the ring's period cancels in each)."""
    e = edges[(edges >= window[0]) & (edges <= window[1])]
    m = (len(e) - 1) // n_div - 1
    if m < 1:
        raise BenchError(f"open-loop check: {len(e)} VCO edges in {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    span = m * n_div
    return float(np.mean(e[span:] - e[:-span])) / span


def rise_time(t, v, vdd, window):
    """fb's mean 10 to 90 % rise time at its pin over window (edges linearly interpolated)."""
    a = measure.rising_edges(t, v, 0.1 * vdd)
    b = measure.rising_edges(t, v, 0.9 * vdd)
    a = a[(a >= window[0]) & (a <= window[1])]
    tr = [float(b[np.searchsorted(b, x)] - x) for x in a if np.searchsorted(b, x) < len(b)]
    tr = [x for x in tr if 0 < x < 1e-9]
    if len(tr) < 2:
        raise BenchError(f"fb's rise time: {len(tr)} edges in {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    return float(np.mean(tr))


def open_loop(corner, band, code, so):
    """The whole deck at code, open loop and without ref, in its own folder: f (MHz) over T_OL, after
    the ring has settled from its start; the fb edges; fb's 10 to 90 % rise time at the pin."""
    c = sub(corner, f"ol_{code}")
    deck = lb.loop_deck(c, band, code, 0, [], T_OL[1], 1.0, "ol_waves.txt", t_close=10e-6, t_byp=T_BYP,
                        t_step=1.0, gate_at=1.0, so=so)
    run_ngspice(c, "ol", deck, tolerate=lb.boot_reversal(10e-6))
    t, w = measure.read_wrdata(os.path.join(c.dir, "ol_waves.txt"), lb.WAVES)
    ck = measure.rising_edges(t, w["ckv"], corner.vdd / 2)
    return (1e-6 / period(ck, corner.ndiv, T_OL), measure.rising_edges(t, w["fb"], corner.vdd / 2),
            rise_time(t, w["fb"], corner.vdd, T_OL))


def lock_code(corner, band, code, slope, so):
    """The open-loop check: the fit's code and its neighbours side by side, a second round when the
    lock code lies outside them; the lock code along the DAC's own step between the two codes that
    bracket it. Returns the lock code, the step (MHz a code) and the runs by code."""
    target = corner.ndiv * lb.F_REF / 1e6
    runs = {}
    want = [code - 1, code, code + 1]
    for k in range(OL_ROUNDS):
        t1 = time.time()
        want = [c for c in want if c not in runs and 0 <= c <= 1023]
        runs.update(zip(want, lb.side_by_side([(open_loop, (corner, band, c, so)) for c in want])))
        print(f"# open-loop check, round {k + 1} ({time.time() - t1:.0f} s): " + ", ".join(
            f"code {c}: {runs[c][0]:.3f} MHz" for c in sorted(runs)) + f"; fb's edge at the pin "
            + ", ".join(f"{runs[c][2] * 1e12:.1f}" for c in sorted(runs)) + " ps (10 to 90 %)", flush=True)
        lo = [c for c in runs if runs[c][0] <= target and c + 1 in runs and runs[c + 1][0] >= target]
        if lo:
            d = lo[0]
            step = runs[d + 1][0] - runs[d][0]
            x = d + (target - runs[d][0]) / step
            print(f"# lock code between {d} and {d + 1}: the DAC's own step {step:.4f} MHz there (the fit's "
                  f"slope {slope:.4f}); lock code {x:.3f}", flush=True)
            return x, step, runs
        below = [c for c in runs if runs[c][0] <= target]
        above = [c for c in runs if runs[c][0] >= target]
        if below and above:
            # codes run on both sides: along the line between the nearest of each
            a, b = max(below), min(above)
            x = a + (target - runs[a][0]) * (b - a) / (runs[b][0] - runs[a][0])
            how = f"between {a} and {b}"
        else:
            near = min(runs, key=lambda c: abs(runs[c][0] - target))
            x = near + (target - runs[near][0]) / slope
            how = f"along the fit's slope from {near}"
        d = int(math.floor(x))
        # the neighbours too: the step between codes moves by 10 % from code to code (ff's 739 to 744
        # read 0.36 MHz a code where 737 to 739 read 0.335, and 744, 745 missed the lock code 743.6)
        want = [d - 1, d, d + 1]
        print(f"# lock code outside the codes run: {x:.2f} {how}", flush=True)
    raise BenchError(f"open-loop check: no two codes bracket {target:.0f} MHz after {OL_ROUNDS} rounds: "
                     + ", ".join(f"{c}: {runs[c][0]:.3f}" for c in sorted(runs)))


def shared_zero(corner, trf):
    """The detectors' shared zero for the loop's own edges: benches/balance.sp (ref and fb through their
    buffers into the PFD and pump, and into the BBPD) with ref's edge of the decks and fb's of the
    open-loop check. Returns the BBPD's zero and the pump's balance (s, fb - ref at the pins)."""
    src = open(os.path.join(ROOT, "benches", "balance.sp")).read().splitlines()
    body = "\n".join(src[1:])
    body, n = re.subn(r"^\.param dt=0 trr=\S+ trf=\S+$", f".param dt=0 trr={TRR * 1e12:.1f}p trf={trf * 1e12:.1f}p",
                      body, flags=re.M)
    if n != 1:
        raise BenchError("benches/balance.sp: no '.param dt=0 trr= trf=' line")
    deck = (corner.preamble(f"loop: the detectors' shared zero, fb's edge {trf * 1e12:.1f} ps") + body + "\n")
    figs = figures(run_ngspice(corner, "zero", deck))
    zero, bal = need(figs, "bbpd_zero_ps", "pump_balance_ps")
    print(f"# the detectors' shared zero for the loop's edges (ref {TRR * 1e12:.0f} ps, fb {trf * 1e12:.1f} ps "
          f"0 to 100 %): the BBPD's {zero:.1f} ps, the pump's balance {bal:.1f} ps (fb - ref at the pins)",
          flush=True)
    return zero * 1e-12, bal * 1e-12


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


def transistor_deck(c, band, code, d, frac, t_close, ref0, n_edges, so, step=False):
    """The transistor deck: the open-loop check's deck up to t_close (its start code, the same logic
    writes), the preset d + frac/256 from there, ref's first edge at ref0, prop_en from ref0 - T_PE,
    n_edges reference edges; step: ref is STEP_PS late from its edge STEP_AFTER + 1 on."""
    t_step = ref0 + (STEP_AFTER - 0.1) * T_REF if step else 1.0
    return lb.loop_deck(c, band, d, frac, [], ref0 + after(n_edges), ref0, t_close=t_close, t_byp=T_BYP,
                        t_step=t_step, start_code=code, gate_at=ref0 - T_PE, so=so)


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


class Deck:
    """One transistor deck from the open-loop check's start: its folder, preset, close and ref's first
    edge (the DAC holds the preset's integer code from the close to ref's first edge)."""

    def __init__(self, corner, name, band, runs, cs, x, n_edges, dstep, so, step=False):
        self.c = sub(corner, name)
        self.so = so
        self.band, self.cs, self.n_edges, self.step = band, cs, n_edges, step
        self.d, self.frac = split(x)
        self.x = self.d + self.frac / 256
        self.f, self.fb_ol = runs[cs][0], runs[cs][1]
        # the open-loop frequency at the integer code, from its own run where there is one
        self.f_new = runs[self.d][0] if self.d in runs else self.f + (self.d - cs) * dstep
        self.t_close, self.ref0 = start(self.fb_ol, self.f, self.f_new, corner.ndiv)
        self.t_end = self.ref0 + after(n_edges)

    def run(self):
        deck = transistor_deck(self.c, self.band, self.cs, self.d, self.frac, self.t_close, self.ref0,
                               self.n_edges, self.so, self.step)
        t0 = time.time()
        try:
            run_ngspice(self.c, "loop", deck, tolerate=lb.boot_reversal(self.ref0))
        except cosim.CosimError as e:
            raise BenchError(str(e))
        self.seconds = time.time() - t0
        return self

    def waves(self):
        """The deck's waves, once its start is checked: its fb edges up to ref's first are the open-loop
        check's (one deck up to the close: the divider's phase after the start differs from deck to
        deck, doc/notes/loop-two-run.md), and none comes between prop_en and ref's first edge. Sets
        prop_en's rise and ref's first edge less the deck's fb edge there."""
        t, w = lb.read_run(self.c, self.t_end, self.c.dir)
        half = self.c.vdd / 2
        pe = measure.rising_edges(t, w["prop_en"], half)
        fb = measure.rising_edges(t, w["fb"], half)
        a = fb[fb < self.ref0 + 1e-9]
        b = predicted(self.fb_ol, self.f, self.f_new, self.t_close)
        b = b[b < self.ref0 + 1e-9]
        tol = np.where(b < self.t_close, 1e-12, 100e-12)
        if len(a) != len(b) or np.any(np.abs(a - b) > tol):
            raise BenchError(f"{self.c.dir}: the start in lock failed: fb edges up to ref's first at "
                             + " ".join(f"{x * 1e9:.4f}" for x in a) + " ns, the open-loop check's at "
                             + " ".join(f"{x * 1e9:.4f}" for x in b))
        if len(pe) == 0 or np.any((fb > pe[0]) & (fb < self.ref0 - 0.5e-9)):
            raise BenchError(f"{self.c.dir}: the start in lock failed: an fb edge came between prop_en and "
                             "ref's first edge")
        self.pe, self.miss = float(pe[0]), float(self.ref0 - a[-1])
        return t, w

    def describe(self):
        return (f"preset {self.d} + {self.frac}/256 ({self.f_new:.3f} MHz open loop), the close at "
                f"{self.t_close * 1e9:.3f} ns, ref's first edge at {self.ref0 * 1e9:.3f} ns, "
                f"{self.n_edges} reference cycles to {self.t_end * 1e6:.3f} us")


def cycles(t, w, r, half):
    """fb - ref, the DAC code and the ladder's level at each reference edge r (as the logic reads them)."""
    fb = measure.rising_edges(t, w["fb"], half)
    _, off = measure.pair_edges(r, fb, (r[0] - 1e-12, r[-1] + 1e-12))
    code = lb.at_edges(t, w["code"], r, lb.T_SAMPLE)
    lvl = np.rint(lb.at_edges(t, w["lvl"], r, lb.T_SAMPLE))
    return off, code, lvl


def pass_point(dk, t, w):
    """A pass's mean accumulator and mean fb - ref over its cycles SEC_FROM to the end. At the ladder's
    bottom P = 0 and each decision moves the accumulator by k/1024 LSB (down on early), so it follows
    from the preset and the decisions; the sigma-delta's code would carry its own residue."""
    half = dk.c.vdd / 2
    ref = measure.rising_edges(t, w["ref"], half)
    r = ref[(ref >= dk.ref0 - 1e-9) & (ref < dk.t_end - lb.T_SAMPLE)]
    off, _, lvl = cycles(t, w, r, half)
    if lvl.max() != 0:
        raise BenchError(f"{dk.c.dir}: the ladder left its bottom in the pass: no accumulator from the decisions")
    early = lb.at_edges(t, w["early"], r, lb.T_SAMPLE) > half
    acc = dk.x + np.concatenate([[0.0], np.cumsum(np.where(early, -1.0, 1.0))])[:len(r)] * lb.GEAR_K / 1024
    return float(np.mean(acc[SEC_FROM:])), float(np.mean(off[SEC_FROM:]))


def pull_in(dk, t, w, x_lock, zero):
    """The pull-in deck's figures: the ladder climbs, the code moves toward the lock code x_lock and fb's
    offset comes back within PULL_TOL_PS of the shared zero over its last PULL_END cycles."""
    half = dk.c.vdd / 2
    ref = measure.rising_edges(t, w["ref"], half)
    r = ref[(ref >= dk.ref0 - 1e-9) & (ref < dk.t_end - lb.T_SAMPLE)]
    off, code, lvl = cycles(t, w, r, half)
    print("# pull-in deck, per reference cycle: fb - ref (ps), code, level:", flush=True)
    for k in range(len(r)):
        print(f"#   {k:3d} {off[k] * 1e12:7.1f} {code[k]:5.0f} {lvl[k]:.0f}", flush=True)
    sel = (t >= r[-PULL_END - 1]) & (t <= r[-1])
    code_end = float(np.trapezoid(w["code"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    off_end = float(np.mean(off[-PULL_END:]))
    moved = code_end - dk.x
    right = (x_lock - dk.x) * moved > 0 and abs(code_end - x_lock) < abs(dk.x - x_lock)
    climbed = lvl.max() >= 1
    k_up = int(np.argmax(lvl > 0)) if climbed else len(r)
    run = np.convolve(off, np.ones(PULL_END) / PULL_END, mode="valid")   # mean of cycles k .. k + PULL_END - 1
    near = [k + PULL_END - 1 for k in range(len(run)) if k >= k_up and abs(run[k] - zero) <= PULL_TOL_PS * 1e-12]
    back = len(near) > 0
    print(f"# pull-in: started at {dk.x:.3f}, {dk.x - x_lock:+.3f} LSB from the corrected lock code {x_lock:.3f}; "
          f"ladder highest level {lvl.max():.0f} (first above the bottom at cycle "
          f"{k_up if climbed else -1}); the offset's mean over {PULL_END} cycles first within {PULL_TOL_PS:g} ps of "
          f"the zero at cycle {near[0] if back else -1}; mean code over the last {PULL_END} cycles {code_end:.3f} "
          f"(moved {moved:+.3f} LSB); offset over them {off_end * 1e12:.1f} ps against the zero "
          f"{zero * 1e12:.1f} ps", flush=True)
    emit("pullin_ok", int(climbed and right and back), "{:d}")
    emit("pullin_start_lsb", dk.x - x_lock)
    emit("pullin_moved_lsb", moved)
    emit("pullin_level_max", int(lvl.max()), "{:d}")
    emit("pullin_offset_end_ps", (off_end - zero) * 1e12)
    emit("pullin_back_cycle", near[0] if back else -1, "{:d}")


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


def run(corner, argv=(), pull=False):
    """The loop at the corner; pull: the pull-in deck in place of the locked and step decks."""
    if argv or corner.name not in CORNERS:
        return lb.single_run(corner, argv, SIMS)
    t0 = time.time()
    common.SLOTS = threading.BoundedSemaphore(SIMS)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=8)
    jobs = {}
    # hk_ctrl under Verilator for every deck with logic, built beside the fit, which has none: 161 s of
    # a 150 ns locked deck under Icarus took 128 (doc/notes/loop-verilator.md)
    vl_job = pool.submit(mb.logic_build, corner)
    # 1. fit (bands three at a time); the model's measurements from the band's choice on
    band, code, tried, slope = lb.fit(corner, [], on_band=lambda b: jobs.update(
        model=pool.submit(prepare_model, corner, b)))
    print(f"# fit: band {band}, predicted lock code {code}, {slope:.4f} MHz a code ({time.time() - t0:.0f} s)",
          flush=True)
    # 2. the open-loop check
    t1 = time.time()
    so = vl_job.result()
    x0, step, runs = lock_code(corner, band, code, slope, so)
    cs = min(runs, key=lambda c: abs(c - x0))
    trf = runs[cs][2] / 0.8
    print(f"# open-loop check: {time.time() - t1:.0f} s; the decks start from its run at code {cs}", flush=True)
    zero_job = pool.submit(shared_zero, corner, trf)
    # 3. two closed-loop passes, from the check's lock code and half an LSB above it, whose secant gives
    # the lock code; the settling run beside them
    t1 = time.time()
    m = jobs["model"].result()
    first = Deck(corner, "first", band, runs, cs, x0, FIRST_PASS_CYCLES, step, so)
    second = Deck(corner, "second", band, runs, cs, x0 + PULL_LSB, FIRST_PASS_CYCLES, step, so)
    for name, dk in (("first pass", first), ("second pass", second)):
        print(f"# {name}: {dk.describe()}", flush=True)
    futs = {k: pool.submit(dk.run) for k, dk in (("first", first), ("second", second))}
    settle_job = pool.submit(settle, corner, m, band, x0)
    futs["first"].result()
    futs["second"].result()
    t_first = time.time() - t1
    # the preset's correction from the first pass: vp_rest over its last FIRST_WIN cycles moves the
    # frequency by K_p vp_rest; the code makes it up at the DAC's own step an LSB
    tf, wf = first.waves()
    a, b = first.ref0 + (FIRST_PASS_CYCLES - FIRST_WIN - 0.95) * T_REF, first.ref0 + (FIRST_PASS_CYCLES - 0.95) * T_REF
    sel = (tf >= a) & (tf <= b)
    mean_code = float(np.trapezoid(wf["code"][sel], tf[sel]) / (tf[sel][-1] - tf[sel][0]))
    vp_rest = float(np.trapezoid((wf["vp"] - wf["vcm"])[sel], tf[sel]) / (tf[sel][-1] - tf[sel][0]))
    g = mb.gains(m, x0)
    kp = step * 1e6 * g["kp"] / g["kdac"]          # Hz/V: the deck's own step, the V2I against the DAC
    # in lock the BBPD holds fb at its zero, where the pump still carries the charge of the gap between
    # the BBPD's zero and its own balance: vp rests there at R f_ref I_cp (zero - balance), not at vcm
    zero, bal = zero_job.result()
    dvp = m["rlpf"] * lb.F_REF * g["icp"]          # V a second of fb - ref
    vp_lock = dvp * (zero - bal)
    corr_vp = (vp_rest - vp_lock) * kp / (step * 1e6)
    # the lock code on the secant of the two passes: each pass's accumulator and fb's offset over the
    # same cycles; where the line crosses the detectors' zero. It takes the loop's static gain from the
    # transistors themselves: the vp estimate above reads it through K_p and R f_ref I_cp, and missed
    # the pull-in's settled code by -0.08 (tt), +0.2 (ss) and -0.45 LSB (ff) (doc/notes/loop-drawn-core.md)
    xa, oa = pass_point(first, tf, wf)
    ts, ws = second.waves()
    xb, ob = pass_point(second, ts, ws)
    if abs(ob - oa) < SEC_MIN_PS * 1e-12:
        raise BenchError(f"the two passes' offsets differ by {(ob - oa) * 1e12:.1f} ps: no secant")
    x1 = xa + (xb - xa) * (zero - oa) / (ob - oa)
    corr = x1 - mean_code
    rf = measure.rising_edges(tf, wf["ref"], corner.vdd / 2)
    _, off1 = measure.pair_edges(rf[(rf >= a) & (rf <= b)], measure.rising_edges(tf, wf["fb"], corner.vdd / 2),
                                 (a, b))
    print(f"# first pass ({t_first:.0f} s): over its last {FIRST_WIN} cycles mean code {mean_code:.3f} (preset "
          f"{first.x:.3f}), vp_rest {vp_rest * 1e3:.3f} mV, fb - ref {np.mean(off1) * 1e12:.1f} ps; vp at the BBPD's "
          f"zero {vp_lock * 1e3:.3f} mV (R f_ref I_cp {dvp * 1e-9:.4f} mV a ps, the gap {(zero - bal) * 1e12:.1f} ps); "
          f"K_p {kp / 1e6:.1f} MHz/V (the model's {g['kp'] / 1e6:.1f}), the DAC's step {step:.4f} MHz: along vp "
          f"{mean_code + corr_vp:.3f}", flush=True)
    print(f"# the secant over cycles {SEC_FROM} to {FIRST_PASS_CYCLES - 1}: first pass accumulator {xa:.3f}, fb "
          f"{oa * 1e12:.1f} ps; second pass {xb:.3f}, {ob * 1e12:.1f} ps; {(ob - oa) * 1e12 / (xb - xa):.1f} ps an LSB; "
          f"the zero {zero * 1e12:.1f} ps at {x1:.3f}: correction {corr:+.3f} LSB", flush=True)
    emit("preset_lsb", first.x)
    emit("preset_corr_lsb", corr)
    emit("vp_lock_mv", vp_lock * 1e3)
    # 4. the locked deck from the secant's lock code, the step deck from there as the locked deck, and
    # the model's step run from its own lock there (from the check's code the step began 0.69 LSB off
    # lock at ff, where the model's is locked); or, for the pull-in bench, the pull-in deck from half an
    # LSB above it (started from the check's code, the pull-in began 0.06 LSB from the lock code at ff)
    if pull:
        pulld = Deck(corner, "pullin", band, runs, cs, x1 + PULL_LSB, PULL_CYCLES, step, so)
        print(f"# pull-in deck: {pulld.describe()}", flush=True)
        pulld.run()
        print(f"# deck times: first pass {first.seconds:.0f} s for {first.t_end * 1e6:.3f} us, pull-in "
              f"{pulld.seconds:.0f} s for {pulld.t_end * 1e6:.3f} us", flush=True)
        tp, wp = pulld.waves()
        pull_in(pulld, tp, wp, x1, zero)
        pool.shutdown()
        print(f"# figures: preset_corr_lsb from the first pass; pullin_* from the pull-in deck; "
              f"{time.time() - t0:.0f} s", flush=True)
        return
    lockd = Deck(corner, "lock", band, runs, cs, x1, LOCK_LEAD + LOCK_WIN, step, so)
    stepd = Deck(corner, "step", band, runs, cs, x1, FIRST_CYCLES, step, so, step=True)
    for name, dk in (("locked deck", lockd), ("step deck", stepd)):
        print(f"# {name}: {dk.describe()}", flush=True)
    t2 = time.time()
    futs["lock"] = pool.submit(lockd.run)
    futs["step"] = pool.submit(stepd.run)
    mstep = pool.submit(lb.model_step, corner, band, lockd.d, lockd.frac, m=m)
    # the drift pair (R13) beside them, once both hold their ngspice slots
    if corner.name in lb.DRIFT_CORNERS:
        time.sleep(10)
        for k, byp in (("drift_byp", True), ("drift_nobyp", False)):
            jobs[k] = pool.submit(lb.timed, lb.drift_one, corner, band, code, [], byp)
    futs["lock"].result()
    print(f"# locked deck: {time.time() - t2:.0f} s", flush=True)
    futs["step"].result()
    print("# deck times: " + ", ".join(f"{n} {dk.seconds:.0f} s for {dk.t_end * 1e6:.3f} us" for n, dk in
                                        (("first pass", first), ("step", stepd), ("locked", lockd))), flush=True)
    for k in ("drift_byp", "drift_nobyp"):
        if k in jobs:
            print(f"# {k}: {jobs[k].result():.0f} s", flush=True)
    # 5. figures: lock from the locked deck
    tl, wl = lockd.waves()
    print(f"# the locked deck's fb edge at ref's first: {lockd.miss * 1e12:.1f} ps before it", flush=True)
    half = corner.vdd / 2
    ref = measure.rising_edges(tl, wl["ref"], half)
    fb = measure.rising_edges(tl, wl["fb"], half)
    r, off = measure.pair_edges(ref, fb, (lockd.ref0 - 1e-9, lockd.t_end))
    print("# locked deck: fb - ref at each reference edge (ps): " + " ".join(f"{v * 1e12:.1f}" for v in off),
          flush=True)
    win = (lockd.ref0 + (LOCK_LEAD - 0.95) * T_REF, lockd.ref0 + (LOCK_LEAD + LOCK_WIN - 0.95) * T_REF)
    mean_off = lb.lock_figures(corner, tl, wl, win, LOCK_WIN // 10, lockd.pe, lockd.t_end, band, lockd.d,
                               lockd.frac)
    print(f"# the locked window's mean offset {mean_off * 1e12:.1f} ps at the pins against the detectors' shared "
          f"zero {zero * 1e12:.1f} ps (the pump's balance {bal * 1e12:.1f} ps): {(mean_off - zero) * 1e12:+.1f} ps",
          flush=True)
    emit("shared_zero_ps", zero * 1e12)
    emit("offset_vs_zero_ps", (mean_off - zero) * 1e12)
    emit("fb_edge_ps", runs[cs][2] * 1e12)
    # the step: the step deck against the locked deck, one run up to the step
    ts, ws = stepd.waves()
    t_sw = lockd.ref0 + (STEP_AFTER + 0.65) * T_REF
    emit("lol_after_step", int(np.max(ws["lol"][ts >= t_sw]) > half), "{:d}")
    reff, fbf = ref, fb
    _, offf = measure.pair_edges(reff, fbf, (lockd.ref0 - 1e-9, lockd.t_end))
    rs, ds = measure.pair_edges(measure.rising_edges(ts, ws["ref"], half), measure.rising_edges(ts, ws["fb"], half),
                                (t_sw, stepd.t_end))
    rl, dl = measure.pair_edges(reff, fbf, (t_sw, stepd.t_end))
    if len(rs) != STEP_CYCLES or len(rl) != STEP_CYCLES or np.max(np.abs(rs - rl - STEP_PS * 1e-12)) > 1e-12:
        raise BenchError(f"step: {len(rs)} and {len(rl)} reference edges after the step, {STEP_CYCLES} needed")
    resp = (ds - dl) * 1e12
    print(f"# step response (ps, fb offset change at each reference cycle after the {STEP_PS:g} ps ref step, "
          "against the locked deck): " + " ".join(f"{v:.1f}" for v in resp), flush=True)
    print(f"# the step deck's offset change against its {STEP_AFTER + 1} edges before the step (ps): "
          + " ".join(f"{v:.1f}" for v in (ds - np.mean(offf[:STEP_AFTER + 1])) * 1e12), flush=True)
    pct = lb.compare_steps(mstep.result(), resp)
    acc, _, t_set = settle_job.result()
    emit("settle_us", t_set * 1e6)
    pool.shutdown()
    print("# figures: locked, phase_error_ps, offset_vs_zero_ps, spur_dbc, power_mw, residual_lsb from the locked "
          "deck; preset_corr_lsb from the first pass; lol_after_step and the step response from the step deck "
          "against the locked deck; step_match_pct: the model's step run against that response"
          f"{'' if pct is not None else ' (no value)'}; settle_us from the "
          f"settling run; {time.time() - t0:.0f} s", flush=True)
