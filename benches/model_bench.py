import concurrent.futures as cf
import copy, functools, heapq, itertools, math, os, re, shutil, subprocess, sys, threading, time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "cosim"))
import common  # noqa: E402
import cosim  # noqa: E402
from common import ROOT, BenchError, emit, figures, need, run_ngspice  # noqa: E402
import vco_bench  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
LAW_CODES = (0, 256, 512, 640, 768, 896, 1023)
CQ_PS = (-300, -100, -40, -20, -10, 0, 10, 20, 40, 100, 300)   # charge against phase, ps
VP_SWEEP = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)              # V2I, vp - vcm in V
TMAX = float(os.environ.get("HK_TMAX", "20e-12"))   # the oscillator bounds its own steps near its edges (hk_osc.va)
NSTEP = float(os.environ.get("HK_NSTEP", "40"))
MODEL_DIR = os.path.join(ROOT, "model")
sys.path.insert(0, MODEL_DIR)
# ngspice at once in a model run (run() opens them; fewer while another run shares the machine); the loop
# bench's own calls of measure() and the deck functions keep one at a time
WORKERS = int(os.environ.get("HK_WORKERS", "3"))


class Slots:
    """At most `width` decks at once. Waiting decks start in the order of their jobs' ranks (parallel()
    ranks each job by its place in the list, under the rank of the job that started it), so the
    longest chains go first; no figure depends on that order: every deck has its own folder and seed."""

    def __init__(self, width=1):
        self.width, self.busy, self.failed = width, 0, None
        self.cv = threading.Condition()
        self.queue = []
        self.count = itertools.count()
        self.t0 = time.time()
        self.log = []

    def run(self, name, f, *a, **kw):
        me = (getattr(_job, "rank", ()), next(self.count))
        with self.cv:
            heapq.heappush(self.queue, me)
            while self.failed is None and (self.busy >= self.width or self.queue[0] != me):
                self.cv.wait()
            heapq.heappop(self.queue)
            if self.failed is not None:
                self.cv.notify_all()
                raise BenchError(f"{name}: not run, {self.failed} failed")
            self.busy += 1
            self.cv.notify_all()
        t = time.time()
        ok = False
        try:
            r = f(*a, **kw)
            ok = True
            return r
        finally:
            with self.cv:
                self.busy -= 1
                self.log.append((name, t - self.t0, time.time() - self.t0))
                if not ok and self.failed is None:
                    self.failed = name
                self.cv.notify_all()


SLOTS = Slots(1)
_job = threading.local()
_once = threading.Lock()


def at_temp(corner, temp=None, sub=None):
    """The corner at another temperature, or with its decks in a sub-folder (parallel runs write
    files of the same names)."""
    c = copy.copy(corner)
    if temp is not None:
        c.temp = temp
    if sub is not None:
        c.dir = os.path.join(corner.dir, sub)
        os.makedirs(c.dir, exist_ok=True)
    return c


def parallel(jobs):
    """Run (function, args) pairs side by side, each on its own thread (its decks pass SLOTS); results
    in order; the first failure raises."""
    rank = getattr(_job, "rank", ())

    def job(i, f, a):
        _job.rank = rank + (i,)
        return f(*a)
    with cf.ThreadPoolExecutor(max(1, len(jobs))) as ex:
        futs = [ex.submit(job, i, f, a) for i, (f, a) in enumerate(jobs)]
        return [f.result() for f in futs]


def spice(corner, name, deck, **kw):
    """run_ngspice through SLOTS."""
    return SLOTS.run(name, run_ngspice, corner, name, deck, **kw)


# measurements on transistors at the corner

def f_guess(band):
    return 300e6 * math.sqrt(vco_bench.units(band) / 5.0)


def ring_runs(corner, name, cases):
    """(band, code) cases: {(band, code): (f Hz, I(ca) A, I(cb) A)} from vco_bench's kick runs."""
    res = {}
    corner = at_temp(corner, sub=name)
    SLOTS.run(name, vco_bench.run_bands, corner, name, [(b, c, 1.2 / f_guess(b)) for b, c in cases], res)
    out = {}
    for k, v in res.items():
        f, _, c, _, itot = v[:5]
        out[k] = (f * 1e6, c * itot, (1 - c) * itot)
    return out


def blocks_deck(corner):
    vdd = corner.vdd
    lines = [corner.preamble("model bench: charge against phase, V2I, loop filter"),
             ".param dt=0",
             "vsup vdd 0 {vdd}",
             "iib vdd ib 20u",
             "ven en 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)",
             "vref ref 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)",
             "vfb fb 0 pulse(0 {vdd} {2n+dt} 50p 50p 9.95n 20n)",
             "xpfd vdd 0 en ref fb up upb dn dnb hk_pfd",
             "xcp vdd 0 ib up upb dn dnb vp hk_cp",
             "vvp vp 0 {vdd/2}",
             # the V2I: ca and cb held where the core's PMOS diodes hold them
             "iiv vdd ibv 20u",
             "vvcm vcm 0 {vdd/2}",
             "vdv vpv vcm 0",
             f"vca ca 0 {vdd - 0.75:g}",
             f"vcb cb 0 {vdd - 0.75:g}",
             "* byp low: the V2I's reference filter in, as in lock (a dc sweep: no matter)",
             "xv2i vdd 0 ibv vpv vcm ca cb 0 hk_v2i",
             "ilpf 0 vl dc 0 ac 1",
             "xlpf vl 0 hk_lpf"]
    ctl = [".control", "set num_threads=1", "option reltol=1e-5", "option klu",
           "dc vdv -0.3 0.3 0.1",
           "let iav = -i(vca)", "let ibv = -i(vcb)",
           "wrdata model_v2i.txt iav ibv",
           "ac lin 1 10meg 10meg",
           "let zr = real(v(vl))", "let zi = imag(v(vl))",
           "wrdata model_lpf.txt zr zi"]
    for i, d in enumerate(CQ_PS):
        ctl += [f"alterparam dt={d}p", "reset", "tran 2p 7n 0 10p",
                "let n = length(time)", "let ia = i(vvp)", "let w = time ge 1.5e-9",
                "let qk = mean((ia[1,n-1] + ia[0,n-2]) * (time[1,n-1] - time[0,n-2]) * w[1,n-1]) * (n - 1) / 2",
                f"echo q{i} = $&qk"]
    ctl += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(ctl) + "\n"


def measure_blocks(corner):
    out = spice(corner, "model_blocks", blocks_deck(corner))
    figs = figures(out)
    # i(vvp) is the pump's current into vp (it enters the source's + terminal)
    q = np.array([need(figs, f"q{i}") for i in range(len(CQ_PS))])
    dts = np.array(CQ_PS) * 1e-12
    v = np.loadtxt(os.path.join(corner.dir, "model_v2i.txt"))
    if v.shape[0] != len(VP_SWEEP):
        raise BenchError(f"V2I sweep: {v.shape[0]} points, expected {len(VP_SWEEP)}")
    x, ia, ib = v[:, 0], v[:, 1], v[:, 3]
    z = np.loadtxt(os.path.join(corner.dir, "model_lpf.txt"))
    wt = -z[3] / z[1]                     # Z = R / (1 + j w tau) at 10 MHz
    r = z[1] * (1 + wt * wt)
    c2 = wt / (2 * math.pi * 1e7) / r
    # the pump as two currents: the slopes of Q on either side of zero over +-100 ps, and the reset
    # width that puts Q(0) where it was measured
    pos = (dts > 0) & (dts <= 100e-12)
    neg = (dts < 0) & (dts >= -100e-12)
    q0 = q[list(CQ_PS).index(0)]
    iup = np.polyfit(dts[pos | (dts == 0)], q[pos | (dts == 0)], 1)[0]
    idn = np.polyfit(dts[neg | (dts == 0)], q[neg | (dts == 0)], 1)[0]
    pa = np.polyfit(x, ia * 1e6, 3)
    pb = np.polyfit(x, ib * 1e6, 3)
    return {"q_fc": (q * 1e15).tolist(), "q0": q0, "iup": iup, "idn": idn, "rlpf": r, "c2": c2,
            "ga": pa.tolist(), "gb": pb.tolist(), "g_v2i": float(pa[2] * 1e-6)}


def bbpd_deck(corner):
    src = open(os.path.join(ROOT, "benches", "bbpd.sp")).read().splitlines()
    body = "\n".join(src[1:])
    # the vernier over -100 .. +29 ps in 1.5 ps steps (fb's rising edges every other cycle: 3 ps);
    # the BBPD's zero lies a few ps either side of the PFD's balance (doc/notes/bbpd-pfd-balance.md)
    body = re.sub(r"^\.param .*$", ".param tref=5n dx=1.5p x0=-100p ncyc=86 tr0=2n", body, flags=re.M)
    body = re.sub(r"^tran 1p 807n 0 5p", "tran 1p 437n 0 5p", body, flags=re.M)
    return corner.preamble("model bench: BBPD aperture") + body + "\n"


def measure_bbpd(corner):
    out = spice(corner, "model_bbpd", bbpd_deck(corner))
    return need(figures(out), "bbpd_aperture_ps") * 1e-12


def measure_filter(corner):
    out = spice(corner, "model_filter", vco_bench.filter_deck(corner))
    fc = need(figures(out), "filter_hz")
    return 1 / (2 * math.pi * fc)


def lock_band(bands, target):
    """Calibration's choice (architecture section 2): the highest band reading below target at D = 512."""
    below = [b for b in range(16) if bands[(b, 512)][0] < target]
    return max(below) if below else 0


def measure(corner, band=None, temps=True):
    """Every number the model needs at this corner. band None: every band at D = 512, and the lock
    band is calibration's choice; a band given: that band alone (the loop bench's lock point).
    temps: the lock band's law again at the ends of -40 to 125 C."""
    target = corner.ndiv * F_REF
    ends = [t for t in (-40.0, 125.0) if abs(t - corner.temp) > 1] if temps else []

    def rings():
        """The ring decks, the longest chain: the bands and calibration's choice among them, then the
        lock band's law (D = 512 from the bands), at the corner and at the temperature ends."""
        b, ring = band, {}
        if b is None:
            for r in parallel([(ring_runs, (corner, "model_bands_lo", [(k, 512) for k in range(8)])),
                               (ring_runs, (corner, "model_bands_hi", [(k, 512) for k in range(8, 16)]))]):
                ring.update(r)
            b = lock_band(ring, target)
        jobs = [(ring_runs, (corner, "model_law", [(b, c) for c in LAW_CODES if (b, c) not in ring]))]
        jobs += [(ring_runs, (at_temp(corner, t), f"model_law_{'m' if t < 0 else 'p'}{abs(t):.0f}",
                              [(b, c) for c in LAW_CODES])) for t in ends]
        rs = parallel(jobs)
        ring.update(rs[0])
        return b, ring, rs[1:]
    (lock, ring, rs), blk, ap, tauf = parallel([(rings, ()), (measure_blocks, (corner,)), (measure_bbpd, (corner,)),
                                                (measure_filter, (corner,))])
    m = dict(blk)
    m.update(corner=corner.name, temp=corner.temp, ndiv=corner.ndiv, vdd=corner.vdd, band=lock, ap=ap,
             tauf=tauf, bands={b: ring[(b, 512)][0] for b in range(16) if (b, 512) in ring},
             law={c: ring[(lock, c)] for c in LAW_CODES})
    m["law_t"] = {t: {c: r[(lock, c)][0] for c in LAW_CODES} for t, r in zip(ends, rs)}
    fit_law(m)
    return m


def fit_law(m):
    """The DAC's currents as straight lines in D, C at each code, and the oscillator's exponents."""
    codes = np.array(LAW_CODES, float)
    ia = np.array([m["law"][c][1] for c in LAW_CODES]) * 1e6
    ib = np.array([m["law"][c][2] for c in LAW_CODES]) * 1e6
    ga, gb = m["ga"], m["gb"]
    ia0, ib0 = ga[3], gb[3]        # the V2I's share at vp = vcm
    da1, da0 = np.polyfit(codes, ia - ia0, 1)
    db1, db0 = np.polyfit(codes, ib - ib0, 1)
    m.update(da0=da0, da1=da1, db0=db0, db1=db1, ia0=ia0, ib0=ib0)
    m["c"] = [c_of_code(m, c) for c in LAW_CODES]
    m["lnf"] = [math.log(m["law"][c][0]) for c in LAW_CODES]
    bl = math.log(m["bands"][m["band"]])
    # a band not measured (the loop bench's lock point measures its own alone) gets the lock band's law
    m["boff"] = [math.log(m["bands"][b]) - bl if b in m["bands"] else 0.0 for b in range(16)]
    # d ln f / d ln I from the bands (every stage current scales with vco_bench.units)
    bs = sorted(m["bands"])
    m["alpha"] = float(np.polyfit(np.log([vco_bench.units(b) for b in bs]),
                                  [math.log(m["bands"][b]) for b in bs], 1)[0]) if len(bs) > 2 else 0.8
    m["dlo"] = [0.0] * 7
    m["dhi"] = [0.0] * 7
    m["tlo"], m["thi"] = -40.0, 125.0
    for t, fs in m["law_t"].items():
        d = [math.log(fs[c]) - math.log(m["law"][c][0]) for c in LAW_CODES]
        m["dlo" if t < m["temp"] else "dhi"] = d


def c_of_code(m, code):
    """C at a code with vp at vcm, as the deck computes it from the fitted currents."""
    a = m["ia0"] + m["da0"] + m["da1"] * code
    return float(a / (a + m["ib0"] + m["db0"] + m["db1"] * code))


def law_at(m, code):
    """ln f and d ln f / dC of the lock band at a code (the oscillator's piecewise-linear law)."""
    c = c_of_code(m, code)
    i = int(np.clip(np.searchsorted(m["c"], c) - 1, 0, 5))
    s = (m["lnf"][i + 1] - m["lnf"][i]) / (m["c"][i + 1] - m["c"][i])
    return m["lnf"][i] + s * (c - m["c"][i]), s, c


def code_at_c(m, c):
    return float(np.interp(c, m["c"], LAW_CODES))


def gains(m, code):
    """The loop's gains at a lock code (architecture section 3)."""
    lnf, dlnf_dc, c = law_at(m, code)
    f = math.exp(lnf)
    itot = m["da0"] + m["da1"] * code + m["db0"] + m["db1"] * code + m["ia0"] + m["ib0"]
    dc_dvp = (m["ga"][2] * (1 - c) - m["gb"][2] * c) / itot
    kp = f * dlnf_dc * dc_dvp                                  # Hz/V
    dc_dd = (m["da1"] * (1 - c) - m["db1"] * c) / itot
    kdac = f * dlnf_dc * dc_dd                                 # Hz per LSB
    icp = 0.5 * (m["iup"] + m["idn"])
    return {"f": f, "c": c, "dlnf_dc": dlnf_dc, "kp": kp, "kdac": kdac, "icp": icp,
            "wc": icp * m["rlpf"] * kp / m["ndiv"]}


# the behavioural deck

_OSDI = set()


def compile_osc(corner):
    """hk_osc.osdi in the corner's folder, compiled once a run (decks side by side copy it)."""
    out = os.path.join(corner.dir, "hk_osc.osdi")
    with _once:
        if out in _OSDI:
            return out
        if shutil.which("openvaf") is None:
            raise BenchError("openvaf is not on PATH")
        r = subprocess.run(["openvaf", os.path.join(MODEL_DIR, "hk_osc.va"), "-o", out], capture_output=True, text=True)
        if r.returncode != 0 or not os.path.isfile(out):
            raise BenchError("openvaf failed: " + (r.stdout + r.stderr).strip()[-400:])
        _OSDI.add(out)
    return out


def osc_card(m, lcorr=0.0):
    p = {"vdd": m["vdd"], "nstep": NSTEP, "t0": m["temp"], "tlo": m["tlo"], "thi": m["thi"], "alpha": m["alpha"]}
    for i in range(7):
        p[f"c{i + 1}"] = m["c"][i]
        p[f"l{i + 1}"] = m["lnf"][i] + lcorr
        p[f"dl{i + 1}"] = m["dlo"][i]
        p[f"dh{i + 1}"] = m["dhi"][i]
    for b in range(16):
        p[f"b{b}"] = m["boff"][b]
    return ".model hkosc hk_osc " + " ".join(f"{k}={v:.9g}" for k, v in p.items())


def params(m):
    ga, gb = m["ga"], m["gb"]
    p = {"vdd": m["vdd"], "ndiv": m["ndiv"], "iup": m["iup"], "idn": m["idn"], "rlpf": m["rlpf"], "c2": m["c2"],
         "ga1": ga[2], "ga2": ga[1], "ga3": ga[0], "gb1": gb[2], "gb2": gb[1], "gb3": gb[0],
         "ia0": m["ia0"], "ib0": m["ib0"], "da0": m["da0"], "da1": m["da1"], "db0": m["db0"], "db1": m["db1"],
         "ap": m["ap"], "tauf": m["tauf"]}
    # the reset width that leaves Q(0) as measured: Q(0) = (iup - idn) trst
    di = m["iup"] - m["idn"]
    trst = m["q0"] / di if abs(di) > 1e-7 and 50e-12 < m["q0"] / di < 400e-12 else 150e-12
    p["trst"] = trst
    return ".param " + " ".join(f"{k}={v:.9g}" for k, v in p.items())


def ref_pwl(edges, t_stop, vdd):
    """ref as a PWL with each rising edge centred on its time, 2 ps edges, 50 % duty."""
    pts = [(0.0, 0.0)]
    for t in edges:
        for tt, v in ((t - 1e-12, 0), (t + 1e-12, vdd), (t + T_REF / 2 - 1e-12, vdd), (t + T_REF / 2 + 1e-12, 0)):
            if tt > pts[-1][0] and tt < t_stop:
                pts.append((tt, v))
    return " ".join(f"{t:.13g} {v:g}" for t, v in pts)


def noise_pwl(seed, sigma, dt, t_stop):
    """Seeded white relative frequency noise, a value every dt (trnoise cannot be seeded)."""
    if sigma <= 0:
        return "0 0"
    rng = np.random.default_rng(seed)
    n = int(t_stop / dt) + 2
    v = rng.standard_normal(n) * sigma
    return " ".join(f"{k * dt:.12g} {x:.6g}" for k, x in enumerate(v))


def warm_regs(ndiv, band, code, frac, start=None):
    regs = {"NDIV": ndiv, "BAND": band, "DAC": int(code), "DCC": 128}
    regs["FRAC"] = int(frac)
    regs["GEAR"] = cosim.gear(cosim.START_TRACK if start is None else start, 2)
    regs["CTRL"] = cosim.ctrl(enable=True)
    return regs


def acq_regs(ndiv, band, code):
    """The hand-over of calibration: the acquisition ladder from its top at a code."""
    return {"NDIV": ndiv, "BAND": band, "DAC": int(code), "DCC": 128,
            "GEAR": cosim.gear(cosim.START_ACQ, 2), "CTRL": cosim.ctrl(enable=True)}


def reset_regs(ndiv):
    return {"NDIV": ndiv, "CTRL": cosim.ctrl(enable=True, auto_band=True)}


COSIM = os.environ.get("HK_COSIM", "vl")    # vl: Verilator; ivl: Icarus, called at every time point
VL_BRIDGED = (["bias_en", "prop_en", "band3", "band2", "band1", "band0", "vco_byp", "lock", "lol", "lvl2", "lvl1",
               "lvl0"] + [f"c{i}" for i in range(10)])
_VL = {}
_vl_once = threading.Lock()


def logic_build(corner):
    """hk_ctrl under Verilator, built once a run into the run's folder."""
    top = os.environ.get("SIGNOFF_DIR", corner.dir)
    with _vl_once:
        if top not in _VL:
            try:
                _VL[top] = SLOTS.run("vl", cosim.build_vl, os.path.join(top, "vl"))
            except cosim.CosimError as e:
                raise BenchError(str(e))
    return _VL[top]


def deck(m, folder, name, ref_edges, t_stop, regs, seed=1, sigma_fm=0.0, tk=None, bias_settled=True,
         lcorr=0.0, f_nom=None, stop_at_lock=False, so=None, ramp=None, fb_edges=True):
    """The behavioural loop; writes name.sp into folder and returns its text. tk: (times, temps).
    ramp: (duration, hold after, from, to, lock by): the temperature ramps from lock's rise, and the run
    stops after the hold, or at 'lock by' without lock. so: the Verilator build (logic_build), else Icarus."""
    if so is None:
        cosim.compile(folder, regs)
    else:
        cosim.write_mem(folder, regs)
    vdd = m["vdd"]
    nodes = {"clk_ref": "ref", "rst_n": "rst_n", "fb": "fb", "early": "early", "cmp": "cmp"}
    outs = set(cosim.OUT_PORTS)
    tv = " ".join(f"t{i}" for i in range(15))
    bv = " ".join(f"b{i}" for i in range(6))
    byp = "vco_byp" if "vco_byp" in outs else "0"
    if f_nom is None:
        phase = ""
        stop = f"stop when v(lock) > {vdd / 2}\n" if stop_at_lock else ""
        if ramp is not None:
            # a loss of lock fails the row: the run stops there too
            stop = (f"stop when v(rmp) > {1 + ramp[1] / ramp[0]:.6g}\nstop when v(nolock) > 0.5\n"
                    f"stop when v(lol) > {vdd / 2}\n")
        if t_stop > 2e-6:
            # long runs: the flags and the code on a 1 ns grid (every point of a 20 us run is 1 GB)
            # a stopped run's grid runs on to t_stop, zero past the stop: sim_end says where it ended
            keep = WAVES + (["rmp", "nolock"] if ramp is not None else [])
            save = (stop + "save " + " ".join(f"v({n})" for n in keep) + f"\ntran 1n {t_stop:.9g} 0 {TMAX}\n"
                    "let sim_end = time[length(time) - 1]\necho sim_end = $&sim_end\n"
                    "linearize " + " ".join(f"v({n})" for n in WAVES) + f"\nwrdata {name}.txt "
                    + " ".join(f"v({n})" for n in WAVES))
        else:
            save = (stop + f"tran 5p {t_stop:.9g} 0 {TMAX}\n"
                    f"wrdata {name}.txt " + " ".join(f"v({n})" for n in WAVES))
    else:
        # the VCO's phase against f_nom, in cycles (its edges' delay is -ph / f_nom), on a 1 ns grid
        phase = (f"bph 0 ph i = v(xvco.fo)*1e9 - {f_nom:.12g}\ncph ph 0 1\n.ic v(ph)=0")
        if fb_edges:
            save = (f"save v(ph) v(ref) v(fb)\ntran 1n {t_stop:.9g} 0 {TMAX}\n"
                    f"wrdata {name}_fb.txt v(ref) v(fb)\nlinearize v(ph)\nwrdata {name}.txt v(ph)")
        else:
            save = f"save v(ph)\ntran 1n {t_stop:.9g} 0 {TMAX}\nlinearize v(ph)\nwrdata {name}.txt v(ph)"
    if so is None:
        dac = f"xdac {tv} {bv} iad ibd code hkm_idac"
    else:
        dac = "xdac " + " ".join(f"c{i}" for i in range(9, -1, -1)) + " iad ibd code hkm_idacc"
    tks = "0 %g" % m["temp"] if tk is None else " ".join(f"{a:.9g} {b:g}" for a, b in zip(*tk))
    if ramp is None:
        temp = f"vtk tk 0 pwl({tks})"
    else:
        # rmp counts the ramp's share from lock's rise; it pauses while lock is low
        temp = (f"brmp 0 rmp i = (v(lock) > {vdd / 2}) / {ramp[0]:.9g}\ncrmp rmp 0 1\nrrmp rmp 0 1e15\n.ic v(rmp)=0\n"
                f"btk tk 0 v = {ramp[2]:g} + {ramp[3] - ramp[2]:g} * min(v(rmp), 1)\n"
                f"bnl nolock 0 v = (time > {ramp[4]:.9g}) * (v(rmp) < 1e-6)")
    return f"""* model: the behavioural loop, {m['corner']}, N = {m['ndiv']}
.include {os.path.join(MODEL_DIR, 'hk_model.spice')}
{params(m)}
{osc_card(m, lcorr)}
vref ref 0 pwl({ref_pwl(ref_edges, t_stop, vdd)})
vrst rst_n 0 {vdd}
vcmp cmp 0 0
vcm vcm 0 {vdd / 2}
vfm fm 0 pwl({noise_pwl(seed, sigma_fm, 1e-9, t_stop)})
{temp}
{'vbe be 0 ' + str(vdd) if bias_settled else ''}
xedges ref ck prop_en refd fbd end hkm_edges
afb [fbd] [fb] hkm_dac
xpfd refd fbd end up dn hkm_pfd
xcp up dn vp hkm_cp
xlpf vp vcm hkm_lpf
xv2i vp vcm iap ibp hkm_v2i
{dac}
xbbpd refd fbd early hkm_bbpd
xvco iap ibp iad ibd band0 band1 band2 band3 {'be' if bias_settled else 'bias_en'} {byp} fm tk ck hkm_vco
{cosim.netlist(nodes, vdd=vdd, so=so, bridged=VL_BRIDGED)}
{phase}
.options method=trap reltol=1e-4 abstol=1e-12 klu
.control
pre_osdi hk_osc.osdi
set num_threads=1
set xtrtol=7
{save}
.endc
.end
"""


WAVES = ["ref", "fb", "early", "code", "vp", "lock", "lol", "band0", "band1", "band2", "band3", "lvl2", "lvl1",
         "lvl0", "vco_byp", "tk"]


def run_deck(corner, m, name, ref_edges, t_stop, regs, **kw):
    """Compile the logic and run the deck in its own folder; (t, waves)."""
    so = logic_build(corner) if COSIM == "vl" else None
    c = at_temp(corner, sub=name)
    shutil.copy(os.path.join(corner.dir, "hk_osc.osdi"), c.dir)
    text = deck(m, c.dir, name, ref_edges, t_stop, regs, so=so, **kw)
    try:
        out = spice(c, name, text, tolerate=lambda l: "time reversal" in l and "Icarus" in l)
    except cosim.CosimError as e:
        raise BenchError(str(e))
    a = np.loadtxt(os.path.join(c.dir, name + ".txt"))
    t = a[:, 0]
    met = re.search(r"condition met: stop", out) is not None
    if "sim_end" in figures(out):
        end = need(figures(out), "sim_end")
        keep = t <= end + 1e-12
        a, t = a[keep], t[keep]
    if t[-1] < t_stop * 0.999 and not met:
        raise BenchError(f"{name}: the transient stopped at {t[-1] * 1e6:.3f} us")
    if kw.get("f_nom") is not None:
        if not kw.get("fb_edges", True):
            return t, {"ph": a[:, 1]}, None, None
        b = np.loadtxt(os.path.join(c.dir, name + "_fb.txt"))
        return t, {"ph": a[:, 1]}, b[:, 0], {"ref": b[:, 1], "fb": b[:, 3]}
    w = {n: a[:, 2 * i + 1] for i, n in enumerate(WAVES)}
    w["stop"] = float(t[-1]) if met else None
    return t, w


def edges_of(t, v, level):
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def osc_error(corner, m, band, code, sub="osc_check"):
    """ln of the oscillator's frequency as simulated over as written, at a band and code: the
    integration's own error (about 2e-4 at TMAX), taken out of the law by lcorr. sub: its folder."""
    c = at_temp(corner, sub=sub)
    shutil.copy(os.path.join(corner.dir, "hk_osc.osdi"), c.dir)
    lnf, _, cc = law_at(m, code)
    lnf += m["boff"][band]
    text = f"""* model: the oscillator alone, band {band}, C = {cc:.4f}
{osc_card(m)}
vc c 0 {cc:.9g}
vb bnd 0 {band}
vbi bias 0 1
vfm fm 0 0
vtk tk 0 {m['temp']:g}
nosc ck ckn fo c bnd bias fm tk hkosc
aq [ck] [dq] qa
adiv dq dfb qd
aout [dfb] [fb] qb
.model qa adc_bridge(in_low={m['vdd'] / 2} in_high={m['vdd'] / 2} rise_delay=1p fall_delay=1p)
.model qd d_fdiv(div_factor={m['ndiv']} high_cycles=1 i_count=0 rise_delay=100p fall_delay=100p)
.model qb dac_bridge(out_low=0 out_high={m['vdd']} out_undef={m['vdd'] / 2} t_rise=5p t_fall=5p)
.options method=trap reltol=1e-4 abstol=1e-12 klu
.control
pre_osdi hk_osc.osdi
set num_threads=1
tran 5p 400n 0 {TMAX}
meas tran ta when v(fb)={m['vdd'] / 2} rise=3
meas tran tb when v(fb)={m['vdd'] / 2} rise=18
let fsim = 15*{m['ndiv']}/(tb-ta)
print fsim
.endc
.end
"""
    f = need(figures(SLOTS.run(sub, run_ngspice, c, "osc_check", text)), "fsim")
    return math.log(f) - lnf


def lnf_at(m, code, temp):
    """ln f of the lock band at a code and temperature, as hk_osc.va computes it."""
    lnf, _, c = law_at(m, code)
    t0 = m["temp"]
    if temp < t0 and t0 > m["tlo"]:
        lnf += np.interp(c, m["c"], m["dlo"]) * (temp - t0) / (m["tlo"] - t0)
    elif temp > t0 and m["thi"] > t0:
        lnf += np.interp(c, m["c"], m["dhi"]) * (temp - t0) / (m["thi"] - t0)
    return float(lnf)


def code_for(m, f, temp=None):
    """The code of the lock band whose frequency is f (bisection of the monotonic law)."""
    temp = m["temp"] if temp is None else temp
    lo, hi = 0.0, 1023.0
    for _ in range(40):
        mid = (lo + hi) / 2
        if lnf_at(m, mid, temp) < math.log(f):
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def lock_point(corner, m, band, code, sub="osc_check"):
    """lcorr that puts the model's lock at band and code (its law otherwise as measured), less the
    oscillator's own integration error (its deck in folder sub)."""
    compile_osc(corner)
    err = osc_error(corner, m, band, code, sub)
    lnf = law_at(m, code)[0] + m["boff"][band]
    return math.log(m["ndiv"] * F_REF) - lnf - err


def aligned_start(corner, m, name, regs, lcorr, t_first=60e-9):
    """The first fb edge after prop_en: ref's first edge goes there (the PFD sees no edge before)."""
    t, w = run_deck(corner, m, name, [1.0], t_first, regs, lcorr=lcorr)
    fb = edges_of(t, w["fb"], m["vdd"] / 2)
    fb = fb[fb > 5e-9]
    if len(fb) == 0:
        raise BenchError(f"{name}: no fb edge in the first {t_first * 1e9:g} ns")
    return float(fb[0])


def offsets(t, w, vdd, window):
    """(t_ref, t_fb - t_ref) at each ref edge in window, fb's nearest edge."""
    ref = edges_of(t, w["ref"], vdd / 2)
    fb = edges_of(t, w["fb"], vdd / 2)
    r = ref[(ref >= window[0]) & (ref <= window[1])]
    j = np.clip(np.searchsorted(fb, r), 1, len(fb) - 1)
    near = np.where(np.abs(fb[j] - r) < np.abs(fb[j - 1] - r), fb[j], fb[j - 1])
    return r, near - r


T_SETTLE = 0.4e-6
STEP_PS = 100.0


def step_response(corner, band, code, frac, cycles=30, m=None):
    """The change of the fb-to-ref offset (ps) at each reference edge from the first one 100 ps late,
    against its mean over the 10 edges before; noise off; the model at (band, code + frac/256) with
    the gains measured at this corner (measure(), unless m is given); warm start, tracking gear."""
    if m is None:
        m = measure(corner, band=band, temps=False)
    dcode = code + frac / 256.0
    lcorr = lock_point(corner, m, band, dcode)
    regs = warm_regs(m["ndiv"], band, code, frac)
    t0 = aligned_start(corner, m, "step_start", regs, lcorr)
    n0 = int(math.ceil((T_SETTLE - t0) / T_REF))
    t_step = t0 + n0 * T_REF
    t_stop = t_step + (cycles + 2) * T_REF
    edges = [t0 + k * T_REF + (STEP_PS * 1e-12 if k >= n0 else 0) for k in range(n0 + cycles + 3)]
    t, w = run_deck(corner, m, "step", edges, t_stop, regs, lcorr=lcorr)
    _, d0 = offsets(t, w, m["vdd"], (t_step - 10.5 * T_REF, t_step - 0.5 * T_REF))
    _, d1 = offsets(t, w, m["vdd"], (t_step, t_stop))
    if len(d0) < 10 or len(d1) < cycles:
        raise BenchError(f"step: {len(d0)} edges before, {len(d1)} after the step")
    return (d1[:cycles] - np.mean(d0)) * 1e12


TONES = (1, 2, 3, 4, 5, 6, 8, 10, 12)    # multiples of 1/T_WIN, 0.25 to 3 MHz, all nine in every tone run
BINS = 30                                # the window's bins to 7.5 MHz; the 21 without a tone read the noise
T_WIN = 4e-6
T_PM0 = 0.4e-6                           # the tones rise over it (raised cosine) and the loop settles with them
TONE_RUNS = 3                            # each tone's phase a third of a turn on from run to run
SIGMA_RISE = 1.05                        # the tones' aim: sigma_theta 5 % over its value without them
SIGMA_LIMIT = 1.10
POINT_DB = 1.5                           # a point further than this from H(s) fails
KNEE_LSB = 8                             # about the code's dither in tracking
L_VCO_1M = -96.0                         # dBc/Hz at 1 MHz, the VCO's target (architecture section 4)


def sigma_fm(f, l_dbc=L_VCO_1M, dt=1e-9):
    """Relative frequency noise a PWL point every dt that gives L(1 MHz) = l_dbc as white FM."""
    s_f = 2 * 1e12 * 10 ** (l_dbc / 10)           # Hz^2/Hz, one-sided
    return math.sqrt(s_f / (2 * dt)) / f


def tone_amplitudes(hs, sigma):
    """Peak amplitudes (s) on ref. At the detector each tone is (1 - H) of itself, and together they
    add SIGMA_RISE's share to sigma_theta in quadrature; tone k's share goes as (|1 - H| / |H|)^(1/2), so
    the tones far above the bandwidth, whose output is small, get more than an equal share."""
    g, a = np.abs(1 - hs), np.abs(hs)
    w = np.sqrt(g / a)
    return np.sqrt(2 * (SIGMA_RISE ** 2 - 1) * sigma ** 2 * w / np.sum(w)) / g


def lockin(t, x):
    """Complex amplitude of x on bins 1 to BINS of 1/T_WIN over the window (whole periods of each, so
    the bins are orthogonal), with the line through x fitted with them; sin + j cos."""
    cols = [np.ones_like(t), t - t.mean()]
    for k in range(1, BINS + 1):
        w = 2 * math.pi * k / T_WIN
        cols += [np.sin(w * t), np.cos(w * t)]
    c = np.linalg.lstsq(np.vstack(cols).T, x, rcond=None)[0]
    return c[2::2] + 1j * c[3::2]


def transfer(corner, m, band, code, tag, seed, g):
    """The jitter transfer at (band, code). A run with seeded noise and no tones gives sigma_theta; the
    tones are then sized from it and H(s) of the gains g, and TONE_RUNS runs with the same noise carry
    every tone, its phase a third of a turn on from run to run. Each point is the lock-in projection of
    the output's delay onto its tone, the runs turned back by their phase steps and averaged: the noise
    that the runs share (the VCO's seeded noise, with one seed) cancels, the noise in which they part
    (their BBPD decisions, the sigma-delta's patterns) averages. Its noise is read off the bins beside
    it: those without a tone, and the runs' scatter about the fit at the tones'."""
    f_nom = m["ndiv"] * F_REF
    lcorr = lock_point(corner, m, band, code, f"{tag}_osc")
    # the small-signal transfer in tracking at the ladder's bottom, held there (GEAR start 3): in one
    # of a pair of runs a ladder rise, a large-signal event, set the outputs 9 ps apart
    regs = warm_regs(m["ndiv"], band, int(code), int(round((code - int(code)) * 256)) % 256, cosim.START_FLAT)
    t0 = aligned_start(corner, m, f"{tag}_start", regs, lcorr)
    t_stop = T_PM0 + T_WIN + 2 * T_REF
    tk = t0 + np.arange(int((t_stop - t0) / T_REF) + 1) * T_REF
    win = (T_PM0, T_PM0 + T_WIN)
    kws = dict(seed=seed, sigma_fm=sigma_fm(f_nom), lcorr=lcorr, f_nom=f_nom)

    def read(res):
        t, w, te, we = res
        sel = (t >= win[0]) & (t < win[1])
        tr, d = offsets(te, we, m["vdd"], win)
        return t[sel], -w["ph"][sel] / f_nom, d, tr
    t, x0, d0, tr0 = read(run_deck(corner, m, f"{tag}_0", list(tk), t_stop, regs, **kws))
    sigma = float(np.std(d0))
    f = np.array(TONES) / T_WIN
    hs = h_model(m, g, sigma, f)
    amp = tone_amplitudes(hs, sigma)
    ph = np.random.default_rng(7).uniform(0, 2 * math.pi, len(f))
    env = np.clip((tk - t0) / (T_PM0 - t0), 0, 1)
    env = 0.5 - 0.5 * np.cos(math.pi * env)
    steps = [2 * math.pi * j / TONE_RUNS for j in range(TONE_RUNS)]

    def edges(step):
        return list(tk + env * np.sum(amp * np.sin(2 * math.pi * np.outer(tk, f) + ph + step), axis=1))
    res = parallel([(functools.partial(run_deck, **kws), (corner, m, f"{tag}_{j + 1}", edges(s), t_stop, regs))
                    for j, s in enumerate(steps)])
    runs = [read(r) for r in res]
    n = min([len(t)] + [len(r[0]) for r in runs])
    if n < int(T_WIN / 1e-9) - 1:
        raise BenchError(f"{tag}: {n} points in the window")
    c = np.array([lockin(r[0][:n], r[1][:n]) for r in runs])           # runs x bins
    rot = np.exp(-1j * np.array(steps))
    est = np.mean(c * rot[:, None], axis=0)                              # the tones' share, turned back
    common = np.mean(c, axis=0)
    resid = c - common[None, :] - est[None, :] * np.conj(rot)[:, None]
    # the variance of est at each bin: |est|^2 where no tone is, the scatter (1 complex degree of
    # freedom left by common and est) over TONE_RUNS where one is
    var = np.abs(est) ** 2
    bins = np.array(TONES) - 1
    var[bins] = np.sum(np.abs(resid[:, bins]) ** 2, axis=0) / (TONE_RUNS - 2) / TONE_RUNS
    near = [np.argsort(np.abs(np.arange(BINS) - b), kind="stable")[:5] for b in bins]
    noise = np.sqrt([np.mean(var[k]) for k in near])
    inp = amp * np.exp(1j * ph)
    h = est[bins] / inp
    sig_t = [float(np.std(r[2])) for r in runs]
    return {"f": f, "h": h, "hs": hs, "amp": amp, "herr": noise / amp, "sigma": sigma,
            "mean": float(np.mean(d0)), "sigma_tones": sig_t,
            "mean_ends": (float(np.mean(d0[tr0 < win[0] + 0.5e-6])), float(np.mean(d0[tr0 >= win[1] - 0.5e-6])))}


def h_model(m, g, sigma_theta, f):
    """H(s) of architecture section 3 with the measured gains: proportional path I_cp (R || C2) K_p,
    integral path ki K_dac f_ref K_bb, K_bb = sqrt(2/pi)/sigma_theta (R7); s in rad/s."""
    s = 2j * math.pi * np.asarray(f)
    z = m["rlpf"] / (1 + s * m["rlpf"] * m["c2"])
    kbb = math.sqrt(2 / math.pi) / sigma_theta               # per second of phase error
    ki = 2 / 1024
    # delays in seconds: the pump's mean current I_cp f_ref (x_fb - x_ref) through Z moves f by K_p Z,
    # and the output's delay at -df/f a second; the code moves ki K_bb (x_fb - x_ref) a cycle
    lp = g["icp"] * F_REF * z * g["kp"] / g["f"] / s
    li = kbb * ki * g["kdac"] * F_REF / g["f"] / (s * s)
    lg = lp + li
    return lg / (1 + lg)


def h2(f, z, fn):
    s = 1j * np.asarray(f) / fn
    return (2 * z * s + 1) / (s * s + 2 * z * s + 1)


FIT_Z = np.geomspace(0.2, 8, 120)
FIT_FN = np.geomspace(0.05e6, 5e6, 160)


def fit_h2(f, h, err):
    """zeta and f_n of the type-2 second order (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2) that
    fits the measured H best: least squares on the complex values, each weighted by the inverse of
    its variance (err, the rms error of each H). Also whether the best sits on the grid's edge: then
    it is the grid's answer, not the fit's."""
    wgt = 1 / np.asarray(err) ** 2
    e = np.array([[np.sum(wgt * np.abs(h2(f, z, fn) - h) ** 2) for fn in FIT_FN] for z in FIT_Z])
    i, j = np.unravel_index(np.argmin(e), e.shape)
    edge = i in (0, len(FIT_Z) - 1) or j in (0, len(FIT_FN) - 1)
    return float(FIT_Z[i]), float(FIT_FN[j]), edge


def h_figures(f, hdb):
    """-3 dB frequency and peaking of |H| in dB on a dense grid f."""
    i = np.nonzero(hdb < -3)[0][0]
    return float(f[i]), max(0.0, float(np.max(hdb)))


def h2_figures(z, fn):
    f = np.geomspace(fn / 100, fn * 100, 4000)
    return h_figures(f, 20 * np.log10(np.abs(h2(f, z, fn))))


def hs_figures(m, g, sigma):
    f = np.geomspace(1e4, 1e8, 4000)
    return h_figures(f, 20 * np.log10(np.abs(h_model(m, g, sigma, f))))


def print_gains(m, code, tag=""):
    g = gains(m, code)
    print(f"# gains{tag}: band {m['band']} code {code:.1f} C {g['c']:.3f}: d ln f/dC {g['dlnf_dc']:.3f}, "
          f"K_p {g['kp'] / 1e6:.1f} MHz/V, K_dac {g['kdac'] / 1e3:.1f} kHz/LSB, I_cp {g['icp'] * 1e6:.2f} uA, "
          f"R {m['rlpf']:.0f} ohm, C2 {m['c2'] * 1e12:.3f} pF, V2I {m['g_v2i'] * 1e6:.2f} uA/V, "
          f"aperture {m['ap'] * 1e12:.1f} ps, filter tau {m['tauf'] * 1e6:.2f} us, "
          f"f_c {g['wc'] * (m['ndiv'] * F_REF / g['f']) / 2 / math.pi / 1e6:.3f} MHz at N f_ref", flush=True)
    return g


def at_lock(m, g):
    """The gains with the law moved so that its lock is at N f_ref (K_p and K_dac scale with f)."""
    k = m["ndiv"] * F_REF / g["f"]
    return dict(g, f=g["f"] * k, kp=g["kp"] * k, kdac=g["kdac"] * k, wc=g["wc"] * k)


def db(x):
    return 20 * math.log10(abs(x))


def window_end(corner, m, c, seed):
    """The jitter transfer with the lock at C = c in the lock band: its points against H(s), the fit,
    and whether the end's figures stand (every point within POINT_DB of H(s), sigma_theta within
    SIGMA_LIMIT with the tones, the fit off its grid's edge)."""
    code = code_at_c(m, c)
    g = at_lock(m, gains(m, code))
    r = transfer(corner, m, m["band"], code, f"tf{int(c * 100)}", seed, g)
    f, h, hs, err, sig = r["f"], r["h"], r["hs"], r["herr"], r["sigma"]
    z, fn, edge = fit_h2(f, h, err)
    bw, pk = h2_figures(z, fn)
    bwm, pkm = hs_figures(m, g, sig)
    bad = []
    lines = [f"# C = {c}: code {code:.1f}, d ln f/dC {g['dlnf_dc']:.3f}, K_p {g['kp'] / 1e6:.1f} MHz/V, K_dac "
             f"{g['kdac'] / 1e3:.1f} kHz/LSB, f_c {g['wc'] / 2 / math.pi / 1e6:.3f} MHz; sigma_theta "
             f"{sig * 1e12:.2f} ps, mean offset {r['mean'] * 1e12:.1f} ps ({r['mean_ends'][0] * 1e12:.1f} in the "
             f"window's first 0.5 us, {r['mean_ends'][1] * 1e12:.1f} in its last)",
             f"# C = {c}: sigma_theta with the tones " + ", ".join(f"{s * 1e12:.2f}" for s in r["sigma_tones"])
             + f" ps ({', '.join(f'{(s / sig - 1) * 100:+.1f}' for s in r['sigma_tones'])} %, limit "
             f"{(SIGMA_LIMIT - 1) * 100:+.0f} %); tones " + ", ".join(f"{a * 1e12:.2f}" for a in r["amp"])
             + " ps peak"]
    # the three runs carry the same tones: their sigma_theta is pooled (one run's own reads +-4 %)
    pooled = float(np.sqrt(np.mean(np.square(r["sigma_tones"]))))
    lines[-1] += f"; pooled {pooled * 1e12:.2f} ps ({(pooled / sig - 1) * 100:+.1f} %)"
    if pooled > SIGMA_LIMIT * sig:
        lines[-1] += ": FAILED"
        bad.append(f"the tones raise sigma_theta by {(pooled / sig - 1) * 100:.1f} %, over {(SIGMA_LIMIT - 1) * 100:.0f} %")
    for fk, hk, mk, ek in zip(f, h, hs, err):
        d = db(hk) - db(mk)
        # the noise as the point's own spread: |H| +- err
        spread = db(1 + ek / abs(hk)) if ek < abs(hk) else float("inf")
        ok = abs(d) <= POINT_DB
        lines.append(f"# C = {c}: {fk / 1e6:g} MHz |H| {db(hk):.2f} dB, H(s) {db(mk):.2f} dB, difference {d:+.2f} dB, "
                     f"noise +-{spread:.2f} dB" + ("" if ok else f": FAILED, more than {POINT_DB:g} dB from H(s)"))
        if not ok:
            bad.append(f"{fk / 1e6:g} MHz {d:+.2f} dB from H(s)")
    lines.append(f"# C = {c}: fitted second order zeta {z:.2f}, f_n {fn / 1e6:.3f} MHz: -3 dB {bw / 1e6:.3f} MHz, "
                 f"peaking {pk:.2f} dB; H(s) {bwm / 1e6:.3f} MHz, {pkm:.2f} dB")
    bp = min(LAW_CODES, key=lambda x: abs(x - code))
    if 0 < bp < LAW_CODES[-1] and abs(bp - code) < KNEE_LSB:
        # the law is piecewise linear in the measured codes: a lock this near a breakpoint runs on both slopes
        g2 = at_lock(m, gains(m, bp + 0.5 if code < bp else bp - 0.5))
        hs2 = h_model(m, g2, sig, f)
        bw2, pk2 = hs_figures(m, g2, sig)
        lines.append(f"# C = {c}: the lock {code - bp:+.1f} LSB from the law's breakpoint at D = {bp}, d ln f/dC "
                     f"{g['dlnf_dc']:.3f} on its side, {g2['dlnf_dc']:.3f} on the other; H(s) with the other's: "
                     + ", ".join(f"{a / 1e6:g} MHz {db(x):.2f} dB" for a, x in zip(f, hs2))
                     + f"; -3 dB {bw2 / 1e6:.3f} MHz, peaking {pk2:.2f} dB")
    if edge:
        lines.append(f"# C = {c}: FAILED, the fit sits on its grid's edge (zeta {FIT_Z[0]:g} to {FIT_Z[-1]:g}, "
                     f"f_n {FIT_FN[0] / 1e6:g} to {FIT_FN[-1] / 1e6:g} MHz)")
        bad.append("the fit on its grid's edge")
    return {"bw": bw, "pk": pk, "zeta": z, "sigma": sig, "g": g, "code": code, "bw_hs": bwm, "pk_hs": pkm,
            "bad": bad, "lines": lines}


def has_rtl(name):
    return os.path.isfile(os.path.join(ROOT, "rtl", name + ".sv"))


def lock_time(t, w, vdd, t_stop, t_from=0.0):
    """Time of lock's first rise after t_from, or None. A run that stops at lock ends on its rise. A
    rise in a full run's last 20 ns is not taken."""
    if w.get("stop") is not None and w["stop"] > t_from:
        return w["stop"]
    r = edges_of(t, w["lock"], vdd / 2)
    r = r[(r > t_from) & (r < t_stop - 20e-9)]
    return float(r[0]) if len(r) else None


T_RESET_MAX = 40e-6     # the lock time row's limit: the run stops there, or at lock
T_ACQ_MAX = 12e-6       # a hand-over with 76 LSB of residual: the row's limit
T_RAMP = (8e-6, 8e-6, 0.5e-6)   # the temperature ramp: lock within, ramp to 125 C from lock, hold after


def from_reset(corner, m, seed):
    ref = list(np.arange(5e-9, T_RESET_MAX + T_REF, T_REF))
    t, w = run_deck(corner, m, "reset", ref, T_RESET_MAX, reset_regs(m["ndiv"]), seed=seed,
                    sigma_fm=sigma_fm(m["ndiv"] * F_REF), bias_settled=False, stop_at_lock=True)
    return lock_time(t, w, m["vdd"], T_RESET_MAX), t, w


def residual(corner, m, dl, seed):
    """Lock from the hand-over of calibration with dl LSB of residual (R4, R18)."""
    code = code_for(m, m["ndiv"] * F_REF)
    start = int(round(code)) + dl
    ref = list(np.arange(5e-9, T_ACQ_MAX + T_REF, T_REF))
    t, w = run_deck(corner, m, f"res{'m' if dl < 0 else 'p'}{abs(dl)}", ref, T_ACQ_MAX,
                    acq_regs(m["ndiv"], m["band"], start), seed=seed, sigma_fm=sigma_fm(m["ndiv"] * F_REF),
                    stop_at_lock=True)
    return lock_time(t, w, m["vdd"], T_ACQ_MAX), code, start


def ramp(corner, m, seed):
    """Lock at -40 C, then the oscillator's law ramped to 125 C over T_RAMP[1] from lock's rise (refitted
    at both ends, R5): 1 when lock rose within T_RAMP[0] of the warm start and stayed 1, with lol 0, to
    T_RAMP[2] after the ramp's end."""
    f = m["ndiv"] * F_REF
    code = code_for(m, f, -40.0)
    lcorr = lock_point(corner, m, m["band"], code, "ramp_osc") - (lnf_at(m, code, -40.0) - lnf_at(m, code, m["temp"]))
    regs = warm_regs(m["ndiv"], m["band"], int(code), int((code % 1) * 256))
    t0 = aligned_start(corner, m, "ramp_start", regs, lcorr)
    t_max = T_RAMP[0] + T_RAMP[1] + T_RAMP[2]
    ref = list(t0 + np.arange(int(t_max / T_REF) + 1) * T_REF)
    t, w = run_deck(corner, m, "ramp", ref, t_max, regs, seed=seed, sigma_fm=sigma_fm(f), lcorr=lcorr,
                    ramp=(T_RAMP[1], T_RAMP[2], -40.0, 125.0, T_RAMP[0]))
    w["stop"] = None                 # this run stops at the ramp's end, not at lock
    vh = m["vdd"] / 2
    t_lock = lock_time(t, w, m["vdd"], t_max)
    after = t > (t_lock if t_lock is not None else t_max)
    done = bool(t_lock) and w["tk"][-1] > 125.0 - 1e-3 and t[-1] - t_lock > T_RAMP[1] + T_RAMP[2] * 0.9
    held = t_lock is not None and t_lock < T_RAMP[0] and done and bool(np.all(w["lock"][after] > vh)) \
        and bool(np.all(w["lol"] < vh))
    codes = w["code"]
    ramping = (w["tk"] > -40.0 + 1e-3)
    cmin = float(codes[ramping].min()) if ramping.any() else float("nan")
    cmax = float(codes[ramping].max()) if ramping.any() else float("nan")
    vp_end = float(np.mean(w["vp"][t > t[-1] - 0.2e-6]) - m["vdd"] / 2)
    return held, t_lock, code, cmin, cmax, code_for(m, f, 125.0), vp_end


def run(corner, argv=()):
    seed = int(corner.seed) if str(corner.seed).isdigit() else 1
    common.NICE = ["nice", "-n", "5"]
    SLOTS.width, SLOTS.t0 = WORKERS, time.time()
    # the law at -40 and 125 C serves the temperature ramp, which runs at N = 16 only; the logic's build
    # fills the slots that the measurement leaves free
    first = [(measure, (corner, None, corner.ndiv == 16))]
    if COSIM == "vl":
        first.append((logic_build, (corner,)))
    m = parallel(first)[0]
    t_meas = time.time() - SLOTS.t0
    compile_osc(corner)
    n, f = m["ndiv"], m["ndiv"] * F_REF
    print("# bands at D = 512 (MHz): " + " ".join(f"{m['bands'][b] / 1e6:.1f}" for b in sorted(m["bands"])))
    print(f"# lock band {m['band']} (the highest below {f / 1e6:.0f} MHz at D = 512): " +
          " ".join(f"D {c} C {cc:.3f} {m['law'][c][0] / 1e6:.1f}" for c, cc in zip(LAW_CODES, m["c"])) + " MHz")
    for t, fs in m["law_t"].items():
        print(f"# lock band at {t:g} C: " + " ".join(f"D {c} {fs[c] / 1e6:.1f}" for c in LAW_CODES) + " MHz")
    print(f"# charge against phase (fC at {', '.join(str(x) for x in CQ_PS)} ps): "
          + " ".join(f"{q:.2f}" for q in m["q_fc"]) + f"; I_up {m['iup'] * 1e6:.2f} uA, I_dn {m['idn'] * 1e6:.2f} uA")
    print(f"# R {m['rlpf']:.0f} ohm, C2 {m['c2'] * 1e12:.3f} pF, V2I {m['g_v2i'] * 1e6:.2f} uA/V at vcm, DAC "
          f"{m['da1'] * 1e3:.2f} / {m['db1'] * 1e3:.2f} nA an LSB out of ca / cb, BBPD aperture {m['ap'] * 1e12:.1f} ps, "
          f"VCO filter tau {m['tauf'] * 1e6:.2f} us, d ln f / d ln I {m['alpha']:.2f}", flush=True)

    # every loop deck side by side, the longest chains first: lock from reset, the noise budget's decks
    # (they need the lock code only; sigma_theta comes from the transfer), the ramp, the residual runs,
    # then the transfer's ends, whose short runs fill the last slots
    noise = None
    if n == 16:
        try:
            import noise
        except ImportError:
            print("# jitter_ps: model/noise.py is not in the model yet", flush=True)
    lock, cal = has_rtl("hk_lock"), has_rtl("hk_cal")
    cl = code_for(m, f)
    jobs = {}
    if lock and cal:
        jobs["reset"] = (from_reset, (corner, m, seed))
    if noise is not None:
        jobs["noise"] = (functools.partial(SLOTS.run, "noise", noise.simulate),
                         (at_temp(corner, sub="noise"), m["band"], int(round(cl)), f))
    if lock and n == 16:
        jobs["ramp"] = (ramp, (corner, m, seed))
    if lock:
        jobs["res_m76"] = (residual, (corner, m, -76, seed))
        jobs["res_p76"] = (residual, (corner, m, 76, seed))
    jobs["tf50"] = (window_end, (corner, m, 0.5, seed))
    jobs["tf75"] = (window_end, (corner, m, 0.75, seed))
    res = dict(zip(jobs, parallel(list(jobs.values()))))

    lo, hi = res["tf50"], res["tf75"]
    for line in lo["lines"] + hi["lines"]:
        print(line)

    def put(name, value, ends, hs=None):
        """A figure of the transfer, or 'failed' when an end it rests on failed its checks (its value
        and H(s)'s then printed beside the reasons)."""
        bad = [f"C = {e}: {b}" for e, r in ends for b in r["bad"]]
        if not bad:
            emit(name, value)
            return
        print(f"# {name}: {value:.4g}" + ("" if hs is None else f" (H(s) {hs:.4g})") + ", not judged: "
              + "; ".join(bad), flush=True)
        print(f"{name} = failed", flush=True)
    # the two ends of the window that calibration can leave (R11, R17): the lower bandwidth, the higher
    # peaking, zeta at the end with more peaking
    both = [(0.5, lo), (0.75, hi)]
    put("bw_mhz", min(lo["bw"], hi["bw"]) / 1e6, both, min(lo["bw_hs"], hi["bw_hs"]) / 1e6)
    put("peaking_db", max(lo["pk"], hi["pk"]), both, max(lo["pk_hs"], hi["pk_hs"]))
    put("zeta", lo["zeta"] if lo["pk"] >= hi["pk"] else hi["zeta"], both)
    put("bw_c50_mhz", lo["bw"] / 1e6, both[:1], lo["bw_hs"] / 1e6)
    put("bw_c75_mhz", hi["bw"] / 1e6, both[1:], hi["bw_hs"] / 1e6)
    put("peaking_c50_db", lo["pk"], both[:1], lo["pk_hs"])
    put("peaking_c75_db", hi["pk"], both[1:], hi["pk_hs"])

    nb = None
    if noise is not None:
        # the noise budget (model/noise.py) at the lock code at 800 MHz, sigma_theta from the nearer end
        g = at_lock(m, gains(m, cl))
        near = lo if abs(lo["code"] - cl) < abs(hi["code"] - cl) else hi
        loop = {"f_ref": F_REF, "n": n, "f_out": f, "kvco_hz_per_v": g["kp"], "icp_a": g["icp"],
                "r_ohm": m["rlpf"], "c2_f": m["c2"], "kdac_hz_per_lsb": g["kdac"], "ki_lsb": 2 / 1024,
                "sigma_theta_s": near["sigma"], "band": m["band"], "code": cl}
        nb = noise.budget(at_temp(corner, sub="noise"), corner.dir, loop, res["noise"])
    if lock:
        if cal:
            tl = res["reset"][0]
            if tl is None:
                print(f"# lock from reset: no lock within {T_RESET_MAX * 1e6:g} us", flush=True)
            else:
                emit("lock_time_us", tl * 1e6)
        else:
            print("# lock_time_us: not run, calibration (rtl/hk_cal.sv) is not in the logic yet", flush=True)
        for dl in (-76, 76):
            tl, code, start = res[f"res_{'m' if dl < 0 else 'p'}76"]
            print(f"# residual {dl:+d} LSB: from code {start} to the lock code {code:.1f}: "
                  + (f"lock at {tl * 1e6:.2f} us" if tl else f"no lock in {T_ACQ_MAX * 1e6:g} us"), flush=True)
            emit(f"lock_res_{'m' if dl < 0 else 'p'}76", 1 if tl else 0, "{:d}")
            if tl:
                emit(f"acq_res_{'m' if dl < 0 else 'p'}76_us", tl * 1e6)
        if n != 16:
            print("# temperature ramp: run at N = 16 only (its row's condition)", flush=True)
        else:
            held, tl, c0, cmin, cmax, c125, vp_end = res["ramp"]
            print(f"# temperature ramp -40 to 125 C over {T_RAMP[1] * 1e6:g} us from lock: lock code {c0:.1f} at -40 C, "
                  f"{c125:.1f} at 125 C; code {cmin:.0f} to {cmax:.0f} through the ramp, vp - vcm {vp_end * 1e3:.0f} mV at "
                  "its end; lock at " + (f"{tl * 1e6:.2f} us" if tl else "none"), flush=True)
            emit("temp_ramp_lock", 1 if held else 0, "{:d}")
    else:
        print("# lock_time_us, the residual runs and the temperature ramp: not run, the lock detector "
              "(rtl/hk_lock.sv) is not in the logic yet", flush=True)
    if nb is not None:
        b = nb
        for src, ps in b["rows"]:
            print(f"# jitter by source: {src} {ps:.2f} ps")
        print(f"# L(1 MHz) of the VCO from the budget: {b.get('l_vco_1mhz_dbc', float('nan')):.1f} dBc/Hz; the loop's "
              f"seeded noise is sized from the target, {L_VCO_1M:g} dBc/Hz")
        print(f"# the budget's K_bb from its own phase error at the BBPD: sigma_theta {b['sigma_theta_ps']:.2f} ps "
              f"({b['bb_steps']} steps) against the seeded run's {b['sigma_theta_seeded_ps']:.2f} ps", flush=True)
        print("# jitter_ps is an estimate: the noise budget (impulse sensitivity, .noise at the cycle's bias "
              "points, closed-loop shaping), not a jitter simulated in the time domain")
        emit("jitter_ps", b["jitter_ps"])
    print(f"# decks, {SLOTS.width} at once (s from the run's start; the measurement ended at {t_meas:.0f}): "
          + ", ".join(f"{nm} {a:.0f}-{b:.0f}" for nm, a, b in sorted(SLOTS.log, key=lambda x: x[1])), flush=True)
