"""The loop bench (architecture section 7, R1): the first-cut fit at the corner, then the transistor
loop from that warm start, hk_ctrl co-simulated.

1. Fit. The VCO (hk_bias, hk_dac, hk_v2i, hk_vco_core on transistors, the proportional path at rest)
   is run at band candidates at D = 512 to find the band nearest N f_ref, then at two or three codes
   in that band by secant steps, and the code for N f_ref is read off them (the lock code predicted).
   The fit runs at the loop's step ceiling; its code is then checked on the whole loop deck open loop
   (up to OL_STEPS secant corrections), because the ring's simulated frequency depends on the step
   ceiling and on the deck around it (doc/notes/loop-fit-numerics.md).
2. Warm start. hk_ctrl's override registers take N, that band, that code and the tracking gear
   after the acquisition schedule (GEAR[2]: a hold of 8 cycles while the proportional path pulls
   the phase in, then 32 cycles of 1/16 LSB, then tracking at k = 1, k/1024 LSB a cycle), which takes
   up the fit's residual error; model/cosim/cosim.py writes them at t = 0 with the loop open, and
   closes it at T_CLOSE = 150 ns, once the VCO has settled from its start state; vp starts at vcm
   from the operating point.
3. Transistor loop. spice/hk_afe.spice with every leaf on transistors (or, for the first closure and
   for swaps, chosen leaves replaced by model/behav.spice's hkb_ blocks), ref at 50 MHz, clkout into
   250 fF. At T_STEP ref steps 100 ps late; the run stops at T_STOP. The timeline (loop closed at
   0.15 us, acquisition to 0.95 us, locked window 1.0 to 1.6 us, step at 1.6 us, stop at 1.9 us) is
   shorter than the
   architecture's (step at 3.5 us, stop by 6 us) because the whole deck runs at about 8.5 minutes a
   simulated microsecond here, against the 3 to 4 of the plan (doc/notes/loop-run-time.md).
4. Figures, from the edge times in the locked window before the step:
   locked          1 when, in each of 3 windows of 0.2 us before the step, the fb count equals the
                   ref count, the mean ref-to-fb offset is within 1 ns, and the DAC code is off its
                   rails, and the mean offset drifts by less than 50 ps over the windows. Both
                   BBPD signs need not occur: in the tracking gear (k/1024 LSB a cycle) the integral
                   path takes several us to remove a residual of a fraction of an LSB, during which
                   a noise-free loop holds a static offset of one sign (printed as the count of
                   early decisions). The logic's own lock detector (R3) comes in the next issue.
   phase_error_ps  |mean(t_fb - t_ref)| in the last window before the step
   spur_dbc        the reference spur of the VCO tap's edge times (model/measure.py)
   power_mw        mean supply power over the locked window, times vdd
   and, printed for the datasheet: f_out_mhz, the fit's band and code, the code at the end, the
   step's response (peak phase after the step and its settling).
step_match_pct needs the behavioural model of the next issue and is not printed yet.

    --behav hk_vco_core,hk_dac,...   leaves to run as behavioural blocks (development only)
    --stop US                        run length in us (default T_STOP)
"""
import math, os, re, sys, time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cosim"))
import cosim  # noqa: E402
from common import ROOT, BenchError, emit, figures, need, run_ngspice  # noqa: E402
import measure  # noqa: E402
import vco_bench  # noqa: E402  (the ring's start state)

F_REF = 50e6
T_REF0 = 2.5e-9          # earliest first rising ref edge (the wrapper's boot ends before it)
T_CLOSE = 150e-9         # the loop closes (hk_ctrl's CTRL written out of open loop) after the VCO has
                         # settled from its start state, open loop at the warm-start code: closing at
                         # about 2 ns left a 2.5 to 3.4 ns phase excursion that the proportional path
                         # was still pulling in through the locked window (doc/notes/loop-warm-start.md)
T_FIRST = T_CLOSE + 45e-9  # the start run that finds the first fb edge after the loop closes
T_OL_WIN = (120e-9, 200e-9)  # the open-loop check's count window: the VCO rises from its start state
                             # for about 120 ns (a 60 to 140 ns window read 1.5 MHz low at tt)
FIT_STEPS = 5            # secant steps of the fit in its band (about 15 s each)
OL_STEPS = 2             # corrections of the code by the open-loop check
WAVES = ["ref", "fb", "ckv", "early", "vp", "ivdd", "code", "prop_en"]
T_STEP = 1.6e-6          # reference phase step (after the locked window)
STEP_PS = 100.0
T_STOP = 1.9e-6          # 15 reference cycles after the step
N_WIN = 3                # the locked window before the step: 3 windows of 10 reference cycles
T_WIN = N_WIN * 0.2e-6
TMAX = 25e-12            # maximum time step: 50 points a cycle at 800 MHz (toolnotes)
LEAVES = ["hk_bias", "hk_pfd", "hk_cp", "hk_lpf", "hk_v2i", "hk_bbpd", "hk_dac", "hk_vco_core",
          "hk_presc", "hk_pcount", "hk_scount", "hk_dca", "hk_outbuf", "hk_dcd"]
# behavioural VCO parameters (used only when hk_vco_core runs behavioural): stage delay at band 8, band ratio
BEHAV_VCO = {"vco_td8": 192e-12, "vco_step": 1.07}


def afe_text(behav):
    """spice/hk_afe.spice, with the leaves in behav replaced by their hkb_ blocks."""
    src = open(os.path.join(ROOT, "spice", "hk_afe.spice")).read()
    for leaf in behav:
        if leaf not in LEAVES:
            raise BenchError(f"--behav: {leaf} is not a leaf")
        src, n = re.subn(rf"(\s){leaf}\s*$", rf"\1hkb_{leaf[3:]}", src, flags=re.M)
        if n != 1:
            raise BenchError(f"hk_afe.spice: found {n} instances of {leaf}")
    return src


def dac_code_nodes(code):
    """Voltages for hk_dac's t0..t14, b0..b5 at code D (as hk_integ decodes it)."""
    msb, lsb = code >> 6, code & 63
    return [1 if msb > i else 0 for i in range(15)] + [(lsb >> k) & 1 for k in range(6)]


# ---------------------------------------------------------------- 1. fit

def vco_deck(corner, band, code, behav, f_guess=400e6):
    """A deck of the VCO with its control at rest: f of the prescaler tap at band and code."""
    bits = dac_code_nodes(code)
    tv = " ".join("vdd" if b else "0" for b in bits)
    bb = " ".join("vdd" if (band >> k) & 1 else "0" for k in range(4))
    sub = lambda leaf: ("hkb_" + leaf[3:]) if leaf in behav else leaf
    beh = ""
    if behav:
        beh = f".include {os.path.join(ROOT, 'model', 'behav.spice')}\n" + \
              f".param vco_td8={BEHAV_VCO['vco_td8']} vco_step={BEHAV_VCO['vco_step']} ndiv={corner.ndiv}\n"
    return corner.preamble(f"loop fit: band {band} code {code}") + beh + f"""
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm {sub('hk_bias')}
xv2i vdd 0 ib_v2i vcm vcm ca cb {sub('hk_v2i')}
xdac vdd 0 ib_dac {tv} ca cb {sub('hk_dac')}
xvco vdd 0 ib_vco ca cb {bb} ckp ckn ck {sub('hk_vco_core')}
* the taps' loads in the loop: hk_presc's input (about 9 fF) and hk_dca's inputs
cck ck 0 9f
cckp ckp 0 5f
cckn ckn 0 5f
{'' if 'hk_vco_core' in behav else vco_bench.KICK.strip()}
* the loop deck's solver options and step ceiling: the ring's simulated frequency moves by about 1 %
* with the ceiling (800.1 MHz at 10 ps, 812.4 at 25 ps, 808.2 at 5 ps: runs/lead/tmax), so the fit
* takes the loop's (doc/notes/loop-fit-numerics.md); rshunt and bypass as in the loop deck (bypass
* alone moved the ring by 0.6 %)
.options rshunt=1e12 method=trap bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10
.control
set num_threads=1
tran 5p {5e-9 + 27 / f_guess:.4g} 0 {TMAX}
meas tran ta when v(ck)={corner.vdd / 2} rise=6
meas tran tb when v(ck)={corner.vdd / 2} rise=26
let fmhz = 20/(tb-ta)/1e6
print fmhz
.endc
.end
"""


def vco_freq(corner, band, code, behav, f_guess=400e6):
    """f in MHz at band and code; the run lasts 27 periods of f_guess (a lower bound of f) and more."""
    out = run_ngspice(corner, f"fit_b{band}_d{code}", vco_deck(corner, band, code, behav, f_guess))
    return need(figures(out), "fmhz")


def fit(corner, behav):
    """Choose the band whose f at D = 512 is nearest N f_ref, and predict the lock code in it."""
    target = corner.ndiv * F_REF / 1e6
    lo, hi, tried = 0, 15, {}
    while lo <= hi:                     # binary search of a monotonic band law
        b = (lo + hi) // 2
        tried[b] = vco_freq(corner, b, 512, behav)
        if tried[b] < target:
            lo = b + 1
        else:
            hi = b - 1
    band = min(tried, key=lambda b: abs(tried[b] - target))
    # the code: secant steps from D = 512, starting from the plan's slope (architecture section 2:
    # df/dD = 0.85 x 0.6 x f / 1023 at C = 0.5), between the nearest simulated codes that bracket
    # the target (the law is monotonic but far from straight where the multiplexer selects)
    pts = [(512, tried[band])]
    slope = 0.85 * 0.6 * tried[band] / 1023
    code = int(round(min(1023, max(0, 512 + (target - tried[band]) / slope))))
    for _ in range(FIT_STEPS):
        if code in dict(pts):
            break
        pts = sorted(pts + [(code, vco_freq(corner, band, code, behav, 0.9e6 * target))])
        print(f"# fit: band {band} code {code}: {dict(pts)[code]:.1f} MHz", flush=True)
        below = [p for p in pts if p[1] <= target]
        above = [p for p in pts if p[1] >= target]
        if below and above:
            lo, hi = max(below, key=lambda p: p[0]), min(above, key=lambda p: p[0])
            if hi[0] == lo[0]:
                break
            code = int(round(lo[0] + (target - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])))
        else:                      # not bracketed yet: extend along the last two points' slope
            (d0, f0), (d1, f1) = pts[0], pts[-1]
            s_ = (f1 - f0) / (d1 - d0) if d1 != d0 and f1 != f0 else slope
            ref_d, ref_f = (pts[-1] if not above else pts[0])
            step = (target - ref_f) / s_
            code = int(min(1023, max(0, ref_d + (math.ceil(step) if step > 0 else math.floor(step)))))
    # the prediction stands if it is bracketed by simulated codes, or within 2 LSB of the nearest
    # simulated one (the acquisition schedule takes up 2 LSB); otherwise the fit failed
    near = min(pts, key=lambda p: abs(p[0] - code))
    bracketed = any(p[1] <= target for p in pts) and any(p[1] >= target for p in pts)
    if not bracketed and abs(near[0] - code) > 2:
        raise BenchError(f"fit: {target:.0f} MHz not reached in band {band}: " +
                         ", ".join(f"{d}: {f:.1f}" for d, f in pts))
    # the local slope (MHz a code) from the two simulated codes nearest the prediction
    local = slope
    nearest = sorted(pts, key=lambda p: abs(p[0] - code))[:2]
    if len(nearest) == 2:
        (d0, f0), (d1, f1) = nearest
        if d0 != d1 and f0 != f1:
            local = (f1 - f0) / (d1 - d0)
    return band, code, tried, local


# ---------------------------------------------------------------- 2, 3. the loop deck

def loop_deck(corner, band, code, behav, t_stop, t_ref0, waves="loop_waves.txt", open_loop=False,
              close_at=None):
    """The whole deck; open loop throughout with open_loop, or open loop until close_at (s)."""
    regs = {"NDIV": corner.ndiv, "BAND": band, "DAC": code, "DCC": 128,
            "GEAR": cosim.gear(cosim.GEAR_TRACK, 1, acq=True),
            "CTRL": cosim.ctrl(enable=True, open_loop=open_loop or close_at is not None)}
    cosim.compile(corner.dir, regs, None if close_at is None else close_at * 1e12)
    per = 1 / F_REF
    hi = per / 2 - 20e-12
    beh = ""
    if behav:
        beh = f".include {os.path.join(ROOT, 'model', 'behav.spice')}\n" + \
              f".param vco_td8={BEHAV_VCO['vco_td8']} vco_step={BEHAV_VCO['vco_step']} ndiv={corner.ndiv}\n"
    afe = os.path.join(corner.dir, "hk_afe_run.spice")
    with open(afe, "w") as fh:
        fh.write(afe_text(behav))
    ports = ("ref bias_en prop_en band0 band1 band2 band3 " + " ".join(f"t{i}" for i in range(15)) + " "
             + " ".join(f"b{i}" for i in range(6)) + " p0 p1 s " + " ".join(f"d{i}" for i in range(8))
             + " dcd_clk fb early cmp clkout vp vcm ckv")
    return f"""* loop: N = {corner.ndiv}, band {band}, code {code}, behavioural: {','.join(behav) or 'none'}
.include {corner.header}
.include {corner.netlist}
{beh}.include {afe}
.temp {corner.temp:g}
vdd vdd 0 {{vdd}}
* ref: 50 MHz, {STEP_PS:g} ps later from T_STEP on (switched in its low phase)
vr1 r1 0 pulse(0 {{vdd}} {t_ref0} 20p 20p {hi} {per})
vr2 r2 0 pulse(0 {{vdd}} {t_ref0 + STEP_PS * 1e-12} 20p 20p {hi} {per})
bref ref 0 v = time < {T_STEP + per * 0.75} ? v(r1) : v(r2)
vrst rst_n 0 {{vdd}}
* the bias runs from the operating point on (R1: the warm start begins with the bias settled);
* hk_ctrl's own bias_en (node bias_en_q) is high from its boot at about 2 ns
xafe vdd 0 {ports.replace('bias_en', 'vdd', 1)} hk_afe
cload clkout 0 250f
* the DAC code as a number, for the record (hk_integ's D)
bcode code 0 v = (64*({'+'.join(f'v(t{i})' for i in range(15))}) + {'+'.join(f'{1 << k}*v(b{k})' for k in range(6))})/{{vdd}}
{cosim.netlist({'clk_ref': 'ref', 'rst_n': 'rst_n', 'fb': 'fb', 'early': 'early', 'cmp': 'cmp', 'bias_en': 'bias_en_q'}, vdd=corner.vdd)}
* start: every ring node at the rail it holds in the wanted order, as the vco bench starts it (a
* symmetric operating point of a noise-free deck need not leave its balance; a real ring starts from
* its noise; a partial start state let the multiplexers' keepers latch the ring)
{'' if 'hk_vco_core' in behav else vco_bench.KICK.strip().replace('v(xvco.', 'v(xafe.xvco.')}
* solver: trap; tolerances relaxed from ngspice's defaults (reltol 1e-3 -> 2e-3) cut the run on this
* deck (doc/notes/loop-run-time.md); edges are still resolved to well under a picosecond by the
* 25 ps step ceiling and the crossing interpolation. Device bypass is off: it does not conserve the
* charge of bypassed devices, and hk_vco_core's R8-filtered node, held by gates behind 1.5 Mohm,
* drifted by about 0.9 mV a microsecond under it even with its MIM capacitor, which moved the
* locked loop's offset by 400 ps over its window (doc/notes/loop-vco-bias-drift.md); off costs
* about 25 % of the run.
* rshunt (1 Tohm from every node to ground, 1.8 pA at most) lets the whole deck's operating point
* converge: without it gmin stepping failed at ss, 125 C, and the operating point it left (vcm 0.50 V,
* the VCO's filtered bias 1.29 V against 0.75 V) stopped the VCO (doc/notes/loop-operating-point.md)
.options rshunt=1e12 method=trap bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10
* the output buffer's last stage held at a rail for the operating point only: at ff, -40 C its 40/16 um
* inverter at mid-rail (0.73 A) kept gmin stepping from converging (doc/notes/loop-operating-point.md)
.ic v(xafe.xbuf.n3)={{vdd}} v(clkout)=0
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the bridges, d_cosim)
* are present; xtrtol keeps the analog default: 35 % fewer iterations and 1813 -> 124 rejected
* points a 100 ns of this deck (doc/notes/loop-run-time.md)
set xtrtol=7
save v(ref) v(fb) v(ckv) v(early) v(vp) v(vcm) i(vdd) v(code) v(prop_en)
tran 5p {t_stop} 0 {TMAX}
wrdata {waves} v(ref) v(fb) v(ckv) v(early) v(vp) i(vdd) v(code) v(prop_en)
.endc
.end
"""


# ---------------------------------------------------------------- 4. figures

REVERSAL_RE = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")


def boot_reversal(t_limit):
    """d_cosim's Icarus shim reports 'time reversal' when ngspice rejects a step that the logic had
    already run past; it then waits for ngspice to catch up. Before the first ref edge the logic runs
    only its boot (on the wrapper's own clock, or paused), which reads no input (fb and cmp reach only
    a placeholder register), so nothing is lost: such lines are tolerated; any later one fails the bench."""
    def ok(line):
        m = REVERSAL_RE.search(line)
        return m is not None and max(float(m.group(1)), float(m.group(2))) < t_limit
    return ok


def judge(corner, t_stop, band, code):
    t, w = measure.read_wrdata(os.path.join(corner.dir, "loop_waves.txt"), WAVES)
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"the transient stopped at {t[-1] * 1e6:.3f} us, before {t_stop * 1e6:.3f} us")
    half = corner.vdd / 2
    ref = measure.rising_edges(t, w["ref"], half)
    fb = measure.rising_edges(t, w["fb"], half)
    ck = measure.rising_edges(t, w["ckv"], half)
    # locked window: the last T_WIN before the step, in N_WIN windows
    w_end = T_STEP
    w_start = w_end - T_WIN
    wins = np.linspace(w_start, w_end, N_WIN + 1)
    ok, means = True, []
    for a, b in zip(wins[:-1], wins[1:]):
        ce = measure.count_error(ref, fb, (a, b))
        r, d = measure.pair_edges(ref, fb, (a, b))
        # the BBPD's decision at each ref edge: early read 2 ns after it
        e = np.interp(r + 2e-9, t, w["early"]) > half
        codes = np.interp(r, t, w["code"])
        means.append(np.mean(d))
        print(f"# window {a * 1e6:.2f}-{b * 1e6:.2f} us: count error {ce}, mean offset {means[-1] * 1e12:.1f} ps, "
              f"early {np.count_nonzero(e)}/{len(e)}, code {codes.min():.0f} to {codes.max():.0f}", flush=True)
        ok = ok and ce == 0 and abs(means[-1]) < 1e-9 and codes.min() > 0.5 and codes.max() < 1022.5
    drift = abs(means[-1] - means[0])
    print(f"# offset drift over the locked window: {drift * 1e12:.1f} ps", flush=True)
    ok = ok and drift < 50e-12
    r, d = measure.pair_edges(ref, fb, (wins[-2], wins[-1]))
    phase_error = abs(np.mean(d)) * 1e12
    spur, f_out = measure.spur_dbc(ck, F_REF, (w_start, w_end))
    sel = (t >= w_start) & (t <= w_end)
    i_avg = np.trapezoid(w["ivdd"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    power = -i_avg * corner.vdd * 1e3
    # the step: the ref-to-fb offset after T_STEP, against its locked value
    r2, d2 = measure.pair_edges(ref, fb, (T_STEP + 0.05e-6, t_stop))
    base = np.mean(d)
    resp = (d2 - base) * 1e12
    emit("locked", 1 if ok else 0, "{:d}")
    emit("phase_error_ps", phase_error)
    emit("spur_dbc", spur)
    emit("power_mw", power)
    emit("f_out_mhz", f_out / 1e6)
    emit("fit_band", band, "{:d}")
    emit("fit_code", code, "{:d}")
    print(f"# step response (ps, fb offset change after the {STEP_PS:g} ps ref step): "
          + " ".join(f"{x:.0f}" for x in resp[:24]), flush=True)


def open_loop_freq(corner, band, code, behav):
    """f in MHz of the VCO in the whole deck, open loop (CTRL's open loop: prop_en low, D at the
    override), from its tap's edges in T_OL_WIN; no ref edge comes in the run."""
    name = f"open_loop_d{code}"
    run_ngspice(corner, name, loop_deck(corner, band, code, behav, T_OL_WIN[1], 1.0, name + ".txt", open_loop=True),
                tolerate=boot_reversal(T_REF0))
    t, w = measure.read_wrdata(os.path.join(corner.dir, name + ".txt"), WAVES)
    ck = measure.rising_edges(t, w["ckv"], corner.vdd / 2)
    ck = ck[(ck >= T_OL_WIN[0]) & (ck <= T_OL_WIN[1])]
    if len(ck) < 20:
        raise BenchError(f"open-loop check: {len(ck)} VCO edges in {T_OL_WIN[0] * 1e9:g} to {T_OL_WIN[1] * 1e9:g} ns")
    return (len(ck) - 1) / (ck[-1] - ck[0]) / 1e6


def check_open_loop(corner, band, code, slope, behav):
    """The fit's last secant steps, taken on the whole deck open loop: its VCO runs with the real
    loads and the real step pattern of the deck, which the fit's VCO-only deck lacks (doc/notes/
    loop-fit-numerics.md). The first correction follows the fit's local slope, later ones the secant
    of the open-loop points; up to OL_STEPS corrections, stopping within 1 LSB. The code returned is
    read off the two open-loop points that bracket the target, else the point nearest it."""
    target = corner.ndiv * F_REF / 1e6
    pts = []
    for _ in range(OL_STEPS + 1):
        f = open_loop_freq(corner, band, code, behav)
        pts.append((code, f))
        s = slope
        if len(pts) > 1:
            (d0, f0), (d1, f1) = pts[-2], pts[-1]
            sec = (f1 - f0) / (d1 - d0) if d1 != d0 else 0.0
            if 0.25 * slope <= sec <= 4 * slope:   # a secant that noise has not swamped
                s = sec
        step = int(round((target - f) / s))
        print(f"# open-loop check on the whole deck: code {code}: {f:.2f} MHz, correction {step:+d}", flush=True)
        code = int(min(1023, max(0, code + step)))
        if abs(step) <= 1:
            break
    below = [p for p in pts if p[1] <= target]
    above = [p for p in pts if p[1] >= target]
    if below and above and len(pts) > 1:
        lo = max(below, key=lambda p: p[1])
        hi = min(above, key=lambda p: p[1])
        if hi[1] != lo[1]:
            code = int(round(lo[0] + (target - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])))
    print(f"# open-loop check: lock code {code}", flush=True)
    return code


def run(corner, argv=()):
    """The bench; argv holds the development options."""
    behav, t_stop = [], T_STOP
    args = list(argv)
    while args:
        a = args.pop(0)
        if a == "--behav":
            behav = [x for x in args.pop(0).split(",") if x]
        elif a == "--stop":
            t_stop = float(args.pop(0)) * 1e-6
        else:
            raise BenchError(f"loop: unknown argument {a}")
    t0 = time.time()
    band, code, tried, slope = fit(corner, behav)
    print(f"# fit: band {band}, predicted lock code {code} ({time.time() - t0:.0f} s)", flush=True)
    code = check_open_loop(corner, band, code, slope, behav)
    t1 = time.time()
    try:
        # phase-aligned start: the PFD is held in reset until prop_en rises (the logic's boot, which
        # closes the loop at T_CLOSE after the VCO has settled open loop), and
        # the first fb edge after that does not depend on ref (the PFD sees no edge before it); a
        # short run without ref finds that edge, and ref's first edge is put there. An fb edge
        # with no ref edge to answer it would hold dn on and pull vp down until ref came.
        run_ngspice(corner, "loop_start", loop_deck(corner, band, code, behav, T_FIRST, 1.0, "start_waves.txt",
                                                    close_at=T_CLOSE),
                    tolerate=boot_reversal(T_CLOSE + T_REF0))
        t, w = measure.read_wrdata(os.path.join(corner.dir, "start_waves.txt"), WAVES)
        half = corner.vdd / 2
        pe = measure.rising_edges(t, w["prop_en"], half)
        if len(pe) == 0:
            raise BenchError(f"prop_en did not rise in the first {T_FIRST * 1e9:g} ns")
        fb = measure.rising_edges(t, w["fb"], half)
        fb = fb[fb > max(pe[0], T_CLOSE + T_REF0)]
        if len(fb) == 0:
            raise BenchError(f"no fb edge after prop_en in the first {T_FIRST * 1e9:g} ns")
        t_ref0 = float(fb[0])
        print(f"# phase-aligned start: ref's first edge at {t_ref0 * 1e9:.3f} ns", flush=True)
        run_ngspice(corner, "loop", loop_deck(corner, band, code, behav, t_stop, t_ref0, close_at=T_CLOSE),
                    tolerate=boot_reversal(t_ref0))
    except cosim.CosimError as e:
        raise BenchError(str(e))
    print(f"# transistor loop: {time.time() - t1:.0f} s for {t_stop * 1e6:.2f} us", flush=True)
    judge(corner, t_stop, band, code)
