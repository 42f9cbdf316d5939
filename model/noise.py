import math, os, re, sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from common import BenchError, figures, need, run_ngspice  # noqa: E402
from vco_bench import KICK  # noqa: E402  (the ring's start state)

RING = ["a1p", "a1n", "a2p", "a2n", "a3p", "a3n", "b1p", "b1n", "b2p", "b2n", "b3p", "b3n"]
STAGES = ("1", "2", "3")
KICK_Q = 1e-15           # about 2 % of a ring node's swing charge (35 fF x 1.8 V at the mux)
KICK_W = 6e-12           # triangle base, well under a ring edge
KICKS_PER_STAGE = 13
GOLDEN = 0.618034         # a stage's kicks step by this fraction of a cycle: spread over the cycle even
                          # where the ring runs 1 % off the guessed period (a step of 1/16 collapsed to
                          # 0.09 of a cycle at ff, 796 MHz against 800)
KICK_GAP = 5             # cycles from one kick to the next: 2 to recover, 3 to read the step
T_SETTLE = 25e-9         # the ring settles from the start state first (its period still creeps)
STEPS_PER_CYCLE = 100
M_PHASES = 16            # over the whole cycle: the deck's total repeats every quarter, but each device's
                         # own noise does not, and its coherent part needs its whole cycle
F_MIN, F_MAX = 10e3, 25e6
BB_ITER, BB_TOL = 60, 1e-4   # sigma_theta's fixed point: damped steps, relative tolerance
K_T = 1.380649e-23


def kick_nodes():
    """The stage of each kick in turn: 1, 2, 3, on ring A's p nodes."""
    return [s for _ in range(KICKS_PER_STAGE) for s in STAGES]


def dac_bits(code):
    t = [1 if (code >> 6) > i else 0 for i in range(15)]
    b = [(code >> k) & 1 for k in range(6)]
    return t, b


def control_lines(band, code):
    t, b = dac_bits(code)
    return ("\n".join(f"vt{i} t{i} 0 {'{vdd}' if v else 0}" for i, v in enumerate(t)) + "\n"
            + "\n".join(f"vb{k} b{k} 0 {'{vdd}' if v else 0}" for k, v in enumerate(b)) + "\n"
            + "\n".join(f"vband{k} band{k} 0 {'{vdd}' if (band >> k) & 1 else 0}" for k in range(4)) + "\n")


def core_lines(lpf):
    """The VCO with its bias and control; vp at vcm (transient) or through hk_lpf (noise)."""
    vp = "vp" if lpf else "vcm"
    return (f"xbias vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias\n"
            f"xv2i vdd 0 ib_v2i {vp} vcm ca cb 0 hk_v2i\n"
            + (f"xlpf vp vcm hk_lpf\n" if lpf else "")
            + "xdac vdd 0 ib_dac " + " ".join(f"t{i}" for i in range(15)) + " "
            + " ".join(f"b{k}" for k in range(6)) + " ca cb 0 hk_dac\n"
            "xvco vdd 0 ib_vco ca cb band0 band1 band2 band3 ckp ckn ck 0 hk_vco_core\n"
            "* the taps' loads in the loop, and the bias outputs that no block here takes\n"
            "cck ck 0 9f\ncckp ckp 0 5f\ncckn ckn 0 5f\n"
            "xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1\n"
            "xldc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1\n")


# impulse sensitivity: dx/dt = sum_j h_j(t) i_j(t), h_j = dx/dq_j, x the excess delay of the edges.
# 13 kicks on each stage of ring A, a golden fraction of a cycle apart, each read from the step it
# leaves in a3p - a3n's edges; the n nodes and ring B take the same function of the phase from their
# own crossing (the rings are symmetric, B a quarter cycle behind A).
def kick_times(f_out):
    per = 1.0 / f_out
    n = 3 * KICKS_PER_STAGE
    return [T_SETTLE + k * (KICK_GAP + GOLDEN / 3) * per for k in range(n)]


def isf_deck(corner, band, code, f_out):
    per = 1.0 / f_out
    times = kick_times(f_out)
    t_stop = times[-1] + (KICK_GAP + 1) * per
    peak = 2 * KICK_Q / KICK_W
    src = []
    for s in STAGES:
        pts = ["0 0"]
        for t, st in zip(times, kick_nodes()):
            if st == s:
                pts += [f"{t:.6e} 0", f"{t + KICK_W / 2:.6e} {peak:.6e}", f"{t + KICK_W:.6e} 0"]
        src.append(f"ik{s} 0 xvco.a{s}p pwl({' '.join(pts)})")
    tmax = per / STEPS_PER_CYCLE
    ring = " ".join(f"v(xvco.{n})" for n in RING)
    return (corner.preamble(f"noise: impulse sensitivity, band {band} code {code}")
            + "vdd vdd 0 {vdd}\n" + core_lines(False) + control_lines(band, code)
            + "\n".join(src) + "\n" + KICK
            + "* reltol 1e-3 left 0.3 ps of scatter on steps of 1 to 3 ps; 1e-4 leaves about 0.1 ps\n"
            + ".options method=trap bypass=0 reltol=1e-4 vntol=1e-6 abstol=1e-12 rshunt=1e12 klu\n"
            + ".control\nset num_threads=1\n"
            + f"tran {tmax:.4e} {t_stop:.6e} 0 {tmax:.4e}\n"
            + f"wrdata noise_isf_waves.txt {ring}\n.endc\n.end\n"), times, t_stop


def diff_edges(t, p, n):
    d = p - n
    i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    return t[i] - d[i] / (d[i + 1] - d[i]) * (t[i + 1] - t[i])


def kick_steps(edges, times, per):
    """The step each kick leaves in the edge times: a line of one slope through the edges of the
    gap before the kick and of the gap after it (the ring's period still drifts slowly after its
    start), the edges within 2 cycles of a kick left out."""
    steps = []
    for k, tk in enumerate(times):
        lo = times[k - 1] + 2.2 * per if k else tk - (KICK_GAP - 2) * per
        hi = times[k + 1] if k + 1 < len(times) else tk + (KICK_GAP + 1) * per
        pre = edges[(edges > lo) & (edges < tk)]
        post = edges[(edges > tk + 2.2 * per) & (edges < hi)]
        if len(pre) < 2 or len(post) < 2:
            raise BenchError(f"impulse sensitivity: kick {k} at {tk * 1e9:.2f} ns has {len(pre)} edges "
                             f"before and {len(post)} after it")
        e = np.concatenate([pre, post])
        idx = np.rint((e - pre[0]) / per)
        a = np.column_stack([np.ones(len(e)), idx, (e > tk).astype(float)])
        sol, *_ = np.linalg.lstsq(a, e, rcond=None)
        steps.append(sol[2])
    return np.array(steps)


def rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def periodic_interp(ph, val, x):
    """Linear interpolation of samples val at phases ph (0..1) of a periodic function, at x."""
    o = np.argsort(ph)
    ph, val = np.asarray(ph)[o], np.asarray(val)[o]
    ph = np.concatenate([ph[-1:] - 1, ph, ph[:1] + 1])
    val = np.concatenate([val[-1:], val, val[:1]])
    return np.interp(np.mod(x, 1.0), ph, val)


class Isf:
    """Each ring node's impulse sensitivity (s/C) as a function of time within the read cycle."""

    def __init__(self, t, w, times, vdd):
        e = diff_edges(t, w["a3p"], w["a3n"])
        late = e[e > T_SETTLE]
        if len(late) < 3 * KICKS_PER_STAGE * KICK_GAP:
            raise BenchError(f"impulse sensitivity: the ring gave {len(late)} edges after the start")
        self.per = float(np.median(np.diff(late)))
        steps = kick_steps(e, times, self.per)
        self.cross = {n: rising(t, w[n], vdd / 2) for n in RING}
        self.samples = {}
        for s in STAGES:
            ks = [k for k, st in enumerate(kick_nodes()) if st == s]
            ph = []
            for k in ks:
                c = self.cross[f"a{s}p"]
                tc = times[k] + KICK_W / 2
                last = c[c <= tc]
                if len(last) == 0:
                    raise BenchError(f"impulse sensitivity: no crossing of a{s}p before kick {k}")
                ph.append((tc - last[-1]) / self.per)
            self.samples[s] = (np.array(ph), steps[ks] / KICK_Q)
        self.steps = steps

    def at(self, node, tm):
        """h of ring node at time tm, from its stage's function and the node's own rising crossing."""
        c = self.cross[node]
        last = c[c <= tm][-1]
        ph, h = self.samples[node[1]]
        return float(periodic_interp(ph, h, (tm - last) / self.per))


CP_ON = {"tt": 182e-12, "ss": 230e-12, "ff": 148e-12}   # hk_pfd: the shorter of up and dn, both on


PLACED = {"xvco": ("hk_vco_core", "vdd 0 ib_vco ca cb band0 band1 band2 band3 ckp ckn ck 0"),
          "xbias": ("hk_bias", "vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm"),
          "xdac": ("hk_dac", "vdd 0 ib_dac " + " ".join(f"t{i}" for i in range(15)) + " "
                   + " ".join(f"b{k}" for k in range(6)) + " ca cb 0"),
          "xv2i": ("hk_v2i", "vdd 0 ib_v2i vp vcm ca cb 0")}


def series_merged(res, body, ports):
    """res: (name, a, b, w, l) of one cell. The drawn core's resistors are strips in series joined by
    metal through nets of their own (and their wiring capacitors): each such chain becomes one
    resistor of the summed length."""
    res = [list(r) for r in res]
    # the extraction's capacitors touch the strips' nets too; only devices count
    devices = "\n".join(x for x in body.splitlines() if not x.lstrip().startswith("c"))
    while True:
        uses = {}
        for r in res:
            for n in r[1:3]:
                uses[n] = uses.get(n, 0) + 1
        inner = [n for n, k in uses.items() if k == 2 and n not in ports
                 and len(re.findall(rf"(?<!\S){re.escape(n)}(?!\S)", devices)) == 2]
        if not inner:
            return [tuple(r) for r in res]
        n = inner[0]
        r1, r2 = [r for r in res if n in r[1:3]]
        if r1[3] != r2[3]:
            raise BenchError(f"noise: resistors {r1[0]} and {r2[0]} in series differ in width")
        ends = [x for x in r1[1:3] + r2[1:3] if x != n]
        res.remove(r2)
        r1[1], r1[2], r1[4] = ends[0], ends[1], f"{float(r1[4]) + float(r2[4]):g}"


def xhigh_resistors(corner):
    """Every res_xhigh_po of the noise deck's blocks: (instance path, top-level nodes a and b, w, l),
    read from the netlist under test. The drawn core's extraction renames its devices, names the
    resistor by its width (res_xhigh_po_0p35) and cuts it in strips: its filter resistor is the
    chain from ib to nif, xri."""
    txt = re.sub(r"\n\+", " ", open(corner.netlist).read())
    found = []
    for inst, (cell, top) in PLACED.items():
        m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", txt, re.M | re.S | re.I)
        if m is None:
            raise BenchError(f"noise: {cell} not found in the netlist")
        ports = m.group(1).lower().split()
        net = dict(zip(ports, top.split()))
        res = []
        for r in re.finditer(r"^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?\s+([^\n]*)",
                             m.group(2), re.M | re.I):
            par = dict(re.findall(r"(\w+)\s*=\s*(\S+)", r.group(6).lower()))
            w = par.get("w") or (f"{r.group(4)}.{r.group(5)}" if r.group(4) else None)
            if w is None or "l" not in par:
                raise BenchError(f"noise: {cell}: no w or l for the resistor {r.group(1)}")
            res.append((r.group(1).lower(), r.group(2).lower(), r.group(3).lower(), w, par["l"]))
        for name, a, b, w, l in series_merged(res, m.group(2).lower(), ports):
            if inst == "xvco" and {a, b} == {"ib", "nif"}:
                name = "xri"
            node = lambda n: net.get(n, f"{inst}.{n}")
            found.append((f"{inst}.{name}", node(a), node(b), w, l))
    if not any(f[0] == "xvco.xri" for f in found):
        raise BenchError("noise: hk_vco_core's filter resistor from ib to nif (res_xhigh_po) not found in the netlist")
    return found


# P_d,m(f) = |sum_j h_j(t_m) H_d->j(t_m, f)|^2 S_d(t_m, f), .noise at M_PHASES points of the cycle.
# A device keeps its sign over the cycle, so its low-frequency part adds coherently and its white part
# folds down from the harmonics:
#   S_dx/dt(f) = sum_d [ (mean_m sqrt P_d,m(f))^2 + mean_m P_d,m(f_w) - (mean_m sqrt P_d,m(f_w))^2 ]
# Check: y's response to a current steered from ca to cb is the VCO's df/dI, which the DAC's measured
# step per LSB gives independently (df_di_hz_per_a).
def noise_deck(corner, band, code, holds, weights, ibias_cp):
    """.noise at each phase: ring nodes held, y = sum_j h_j i(hold_j); then the charge pump alone with
    both switches on and vp held at vcm, its output current as v(ycp)."""
    lines = [corner.preamble(f"noise: sources at {len(holds)} points of the cycle, band {band} code {code}"),
             "vdd vdd 0 {vdd}", core_lines(True), control_lines(band, code)]
    for j, n in enumerate(RING):
        lines.append(f"vh{j} xvco.{n} 0 dc {holds[0][j]:.6f}")
        lines.append(f"vw{j} w{j} 0 dc {weights[0][j]:.6e}")
    lines.append("by y 0 v = " + " + ".join(f"v(w{j})*i(vh{j})" for j in range(len(RING))))
    lines.append("vin vin 0 dc 0 ac 1")
    # The kit's res_xhigh_po body is a voltage-dependent (behavioural) resistor, which .noise takes as
    # noiseless: xri's 1.5 Mohm would show only its heads. Each one's thermal noise enters as an image:
    # a linear resistor of the body's value, measured on a copy at 1 uA, whose short-circuit current
    # is copied across it (R15).
    images = xhigh_resistors(corner)
    for k, (path, a, b, rw, rl) in enumerate(images):
        tag = path.replace(".", "_")
        lines += [f"irm{k} 0 rm{k} dc 1u", f"xrm{k} rm{k} 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl}",
                  f"vimg{k} nimg{k} 0 dc 0", f"rimg_{tag} nimg{k} 0 1meg", f"fimg{k} {a} {b} vimg{k} 1"]
    # the check: a unit current pulled from ca and pushed into cb, as the V2I and the DAC steer
    lines += ["ichk1 ca 0 dc 0 ac 1", "ichk2 0 cb dc 0 ac 1"]
    # the pump on its own: an ideal (noiseless) reference current, up and dn both on
    lines += ["icpb vdd cib dc " + f"{ibias_cp:.4e}",
              "xcpn vdd 0 cib vdd 0 vdd 0 cvp hk_cp",
              "vcph cvp 0 dc {vdd/2}", "hcp ycp 0 vcph 1"]
    lines.append(".options klu=0 rshunt=1e12")
    ctl = [".control", "set num_threads=1", "set filetype=ascii", "op"]
    for k, (path, *_r) in enumerate(images):
        tag = path.replace(".", "_")
        ctl += [f"let r_{tag} = v(rm{k})/1e-6", f"print r_{tag}", f"alter rimg_{tag} = $&r_{tag}"]
    ctl += ["setplot const"]
    plot = 0
    for m, (hv, wv) in enumerate(zip(holds, weights)):
        if m:
            ctl += [f"alter vh{j} dc = {v:.6f}" for j, v in enumerate(hv)]
            ctl += [f"alter vw{j} dc = {v:.6e}" for j, v in enumerate(wv)]
        plot += 1
        ctl += ["noise v(y) vin dec 3 1k 1g 1", f"setplot noise{2 * plot - 1}", f"write noise_{m}.raw",
                "ac lin 1 1k 1k", f"let chk_{m} = real(v(y))", f"print chk_{m}", "setplot const"]
    plot += 1
    ctl += ["noise v(ycp) vin dec 3 1k 1g 1", f"setplot noise{2 * plot - 1}", "write noise_cp.raw"]
    ctl += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(ctl) + "\n"


def read_raw(path):
    """An ngspice ascii raw file: the variables' names and an array (points x variables)."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    txt = open(path).read().splitlines()
    i = next(k for k, l in enumerate(txt) if l.startswith("Variables:"))
    nv = int(next(l for l in txt if l.startswith("No. Variables:")).split()[-1])
    names = [txt[i + 1 + k].split()[1] for k in range(nv)]
    j = next(k for k, l in enumerate(txt) if l.startswith("Values:"))
    vals = []
    for l in txt[j + 1:]:
        vals += [float(x) for x in l.split()[-1:]] if l.strip() else []
    a = np.array(vals)
    if len(a) % nv:
        raise BenchError(f"{os.path.basename(path)}: {len(a)} values for {nv} variables")
    return names, a.reshape(-1, nv)


def device_spectra(names, a):
    """{device path: PSD array} from the per-device totals of a .noise summary (sqrt units in)."""
    if not np.all(np.isfinite(a)):
        raise BenchError("noise: .noise gave values that are not finite")
    on = [n for n in names if n.startswith("onoise") and n != "onoise_spectrum"]
    # a device's total, not one of its parts: no other name is the start of it before a "." or "_"
    known = set(on)
    total = [n for n in on if not any(n[:i] in known for i, ch in enumerate(n) if ch in "._")]
    out = {}
    for n in total:
        rest = n[len("onoise") + 1:]
        if rest.startswith("m."):
            path = rest[2:].rsplit(".", 1)[0]
        elif re.match(r"^[a-z]\.", rest):
            path = rest[2:]
        else:
            path = rest
        path = path.lower()
        out[path] = out.get(path, 0) + a[:, names.index(n)] ** 2
    return out


SOURCES = [("vco filter resistor (R15)", lambda p: p.startswith(("xvco.xri", "rimg_xvco_xri"))),
           ("vco devices", lambda p: p.startswith(("xvco.", "rimg_xvco_"))),
           ("bias references", lambda p: p.startswith(("xbias.", "rimg_xbias_"))),
           ("loop filter R", lambda p: p.startswith("xlpf.")),
           ("v2i", lambda p: p.startswith(("xv2i.", "rimg_xv2i_"))),
           ("dac devices", lambda p: p.startswith(("xdac.", "rimg_xdac_")))]


def source_of(path):
    for name, ok in SOURCES:
        if ok(path):
            return name
    return None


def loglog(f_from, y_from, f_to):
    y = np.maximum(np.asarray(y_from, float), 1e-300)
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(y)))


# G(s) = [K_p I_cp Z(s) / s + K_dac k_i K_bb / s^2] / N,  Z = R / (1 + s R C2),  K_bb = sqrt(2/pi) / sigma_theta
def loop_gains(loop, f):
    """G(s), its integral part and the bang-bang gain, from the measured loop numbers."""
    s = 2j * math.pi * f
    z = loop["r_ohm"] / (1 + s * loop["r_ohm"] * loop["c2_f"])
    kbb = math.sqrt(2 / math.pi) / loop["sigma_theta_s"]
    gp = loop["kvco_hz_per_v"] * loop["icp_a"] * z / (loop["n"] * s)
    gi = loop["kdac_hz_per_lsb"] * loop["ki_lsb"] * kbb / (loop["n"] * s * s)
    return gp + gi, gi, kbb


def gate_jitter(corner, n_gates=24, c_node=10e-15, t_edge=50e-12):
    """Divider, PFD and BBPD: a white edge jitter of n_gates CMOS gates, each sqrt(2 kT/C) over its
    slew (an estimate from the gates' node charge, not a simulation)."""
    slew = corner.vdd / t_edge
    return math.sqrt(n_gates * 2 * K_T * (corner.temp + 273.15) / c_node) / slew


def simulate(corner, band, code, f_out):
    """The budget's two decks at a lock point: the impulse sensitivity and .noise at the cycle's bias
    points. They need no loop numbers, so the model bench runs them beside its loop decks."""
    if not (0 <= band <= 15 and 0 <= code <= 1023):
        raise BenchError(f"noise: band {band}, code {code} out of range")
    # 1. impulse sensitivity
    deck, times, t_stop = isf_deck(corner, band, code, f_out)
    run_ngspice(corner, "noise_isf", deck)
    t, w = read_waves(os.path.join(corner.dir, "noise_isf_waves.txt"), RING)
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"impulse sensitivity: the transient stopped at {t[-1] * 1e9:.1f} ns")
    isf = Isf(t, w, times, corner.vdd)
    f_vco = 1 / isf.per
    # 2. the cycle's bias points: M_PHASES points of the last cycle, read after the last kick
    c0 = isf.cross["a3p"]
    t_a = c0[c0 < t[-1] - 1.05 * isf.per][-1]
    tm = t_a + isf.per * np.arange(M_PHASES) / M_PHASES
    holds = [[float(np.interp(x, t, w[n])) for n in RING] for x in tm]
    weights = [[isf.at(n, x) for n in RING] for x in tm]
    ib_cp = 20e-6
    out = run_ngspice(corner, "noise_src", noise_deck(corner, band, code, holds, weights, ib_cp))
    chk = figures(out)
    r_xri = need(chk, "r_xvco_xri")
    dfdi = -f_vco * float(np.mean([need(chk, f"chk_{m}") for m in range(M_PHASES)]))
    spectra = []
    for m in range(M_PHASES):
        names, a = read_raw(os.path.join(corner.dir, f"noise_{m}.raw"))
        fz = a[:, names.index("frequency")]
        spectra.append(device_spectra(names, a))
    cp = read_raw(os.path.join(corner.dir, "noise_cp.raw"))
    return {"band": band, "code": code, "isf": isf, "f_vco": f_vco, "r_xri": r_xri, "dfdi": dfdi,
            "spectra": spectra, "fz": fz, "cp": cp}


# S_x,vco = S_dx/dt / (2 pi f)^2
# S_x,out = |1/(1+G)|^2 (S_x,vco + S_x,fm) + |G/(1+G)|^2 S_x,in + |G_I/(1+G)|^2 S_bb / K_bb^2
# L(f) = 10 log10((2 pi f_out)^2 S_x,out / 2),  sigma_x^2 = int S_x,out df over 10 kHz .. 25 MHz
# The sigma-delta, the bang-bang dither, the divider, PFD, BBPD and reference are lines from their models;
# K_bb = sqrt(2/pi) / sigma_theta with sigma_theta the rms of this budget's own phase error at the BBPD.
def budget(corner, workdir, loop, sim=None):
    """The jitter estimate and L(f) by source (architecture section 7); writes workdir/phase_noise.csv.
    sim: simulate()'s decks at the loop's band and code, when already run."""
    keys = ("f_ref", "n", "f_out", "kvco_hz_per_v", "icp_a", "r_ohm", "c2_f", "kdac_hz_per_lsb", "ki_lsb",
            "sigma_theta_s", "band", "code")
    bad = [k for k in keys if k not in loop or not math.isfinite(float(loop[k]))
           or (k not in ("band", "code") and float(loop[k]) <= 0)]
    if bad:
        raise BenchError("noise: the loop's numbers lack or hold no positive value for " + ", ".join(bad))
    band, code = int(loop["band"]), int(round(float(loop["code"])))
    f_out, f_ref = float(loop["f_out"]), float(loop["f_ref"])
    if sim is None:
        sim = simulate(corner, band, code, f_out)
    elif (sim["band"], sim["code"]) != (band, code):
        raise BenchError(f"noise: decks run at band {sim['band']} code {sim['code']}, the loop's lock is "
                         f"band {band} code {code}")
    isf, f_vco, r_xri, dfdi = sim["isf"], sim["f_vco"], sim["r_xri"], sim["dfdi"]
    spectra, fz = sim["spectra"], sim["fz"]
    # 3. the VCO's own devices, its references and the control path, as excess-delay noise
    f = np.logspace(3, 8, 101)
    sxy = {}
    dev1m = []
    for path in spectra[0]:
        src = source_of(path)
        if src is None:
            continue
        p = np.array([sp[path] for sp in spectra])             # phases x frequencies
        coh = np.mean(np.sqrt(p), axis=0) ** 2
        # the white part folds down from the harmonics: read at the VCO's frequency
        pw = np.array([loglog(fz, p[m], [f_vco])[0] for m in range(M_PHASES)])
        fold = max(0.0, float(np.mean(pw) - np.mean(np.sqrt(pw)) ** 2))
        sdx = loglog(fz, coh, f) + fold
        dev1m.append((path, float(loglog(f, sdx, [1e6])[0])))
        sxy[src] = sxy.get(src, 0) + sdx / (2 * math.pi * f) ** 2
    # the charge pump: white part gated by its on time, slow part by its square
    names, a = sim["cp"]
    fc = a[:, names.index("frequency")]
    s_cp = a[:, names.index("onoise_spectrum")] ** 2
    d = float(loop.get("cp_on_s", CP_ON.get(corner.process, CP_ON["tt"]))) * f_ref
    white = float(loglog(fc, s_cp, [f_vco])[0])
    s_cp_eq = d * white + d * d * np.maximum(loglog(fc, s_cp, f) - white, 0)
    zz = loop["r_ohm"] / abs(1 + 2j * math.pi * f * loop["r_ohm"] * loop["c2_f"])
    sxy["charge pump"] = (loop["kvco_hz_per_v"] * zz) ** 2 * s_cp_eq / (f_out * 2 * math.pi * f) ** 2
    # the sigma-delta's quantisation: MASH 1-1 (hk_integ), 1/12 LSB^2 shaped by (1 - z^-1)^2, held for a
    # reference cycle
    sf_q = (loop["kdac_hz_per_lsb"] ** 2 / 12 * 2 / f_ref * (2 * np.sin(math.pi * f / f_ref)) ** 4
            * np.sinc(f / f_ref) ** 2)
    sxy["sigma-delta quantisation"] = sf_q / (f_out * 2 * math.pi * f) ** 2
    # 4. the loop's input side: reference floor, divider/PFD/BBPD; the bang-bang dither
    s_ref = 2 * 10 ** (-150 / 10) / (2 * math.pi * f_ref) ** 2
    sig_g = gate_jitter(corner)
    s_in = s_ref + 2 * sig_g ** 2 / f_ref
    # K_bb from sigma_theta of the budget's own phase error at the BBPD, e = (x_in - x_vco) / (1 + G) less
    # the dither's share: sigma^2 = int S_vco / |1 + G|^2 (every f: the samples' variance is the
    # process's) + int over f_ref / 2 of S_in / |1 + G|^2 + |G_I / (1 + G)|^2 (pi - 2) sigma^2 / f_ref
    s_vco = sum(sxy.values())
    lo = f <= f_ref / 2
    sig, seeded = float(loop["sigma_theta_s"]), float(loop["sigma_theta_s"])
    for it in range(BB_ITER):
        g, gi, kbb = loop_gains(dict(loop, sigma_theta_s=sig), f)
        e2 = (np.trapezoid(s_vco / abs(1 + g) ** 2, f)
              + np.trapezoid((s_in / abs(1 + g) ** 2 + abs(gi / (1 + g)) ** 2 * (math.pi - 2) * sig ** 2 / f_ref)[lo],
                             f[lo]))
        new = math.sqrt(e2)
        if abs(new - sig) <= BB_TOL * sig:
            sig = new
            break
        sig = 0.5 * (sig + new)
    else:
        raise BenchError(f"noise: sigma_theta did not settle in {BB_ITER} steps ({sig * 1e12:.3f} ps, last "
                         f"{new * 1e12:.3f} ps)")
    g, gi, kbb = loop_gains(dict(loop, sigma_theta_s=sig), f)
    vco_side = 1 / abs(1 + g) ** 2
    s_out = {k: v * vco_side for k, v in sxy.items()}
    h2 = abs(g / (1 + g)) ** 2
    s_out["reference (-150 dBc/Hz floor)"] = h2 * s_ref
    s_out["divider/pfd/bbpd"] = h2 * 2 * sig_g ** 2 / f_ref
    s_out["bang-bang dither"] = abs(gi / (1 + g)) ** 2 * (math.pi - 2) * sig ** 2 / f_ref
    # 5. L(f) and the integral
    order = [n for n, _ in SOURCES if n in s_out] + ["charge pump", "sigma-delta quantisation",
             "bang-bang dither", "divider/pfd/bbpd", "reference (-150 dBc/Hz floor)"]
    total = sum(s_out[k] for k in order)
    fi = np.logspace(math.log10(F_MIN), math.log10(F_MAX), 400)
    rows = []
    for k in order:
        var = np.trapezoid(loglog(f, s_out[k], fi), fi)
        rows.append((k, math.sqrt(var) * 1e12))
    jit = math.sqrt(sum(r[1] ** 2 for r in rows))
    lz = lambda sx: 10 * np.log10((2 * math.pi * f_out) ** 2 * np.maximum(sx, 1e-300) / 2)
    path = os.path.join(workdir, "phase_noise.csv")
    with open(path, "w") as fh:
        fh.write("f_hz," + ",".join(k for k in order) + ",total\n")
        for i, fr in enumerate(f):
            fh.write(f"{fr:.5g}," + ",".join(f"{lz(s_out[k][i]):.2f}" for k in order) + f",{lz(total[i]):.2f}\n")
    free = sum(sxy[k] for k in sxy if k in dict(SOURCES))
    l1m = float(lz(np.interp(1e6, f, free)))
    l_of = lambda sdx: float(10 * np.log10(f_out ** 2 * sdx / 1e12 / 2))   # free-running, at 1 MHz
    top = [(pth, l_of(v)) for pth, v in sorted(dev1m, key=lambda x: -x[1])[:8]]
    return {"jitter_ps": jit, "top_devices_l1mhz": top, "rows": rows, "f_vco_mhz": f_vco / 1e6, "l_vco_1mhz_dbc": l1m,
            "isf_steps_ps": [x * 1e12 for x in isf.steps],
            "df_di_hz_per_a": dfdi, "r_filter_ohm": r_xri, "csv": path, "estimate": True,
            "sigma_theta_ps": sig * 1e12, "sigma_theta_seeded_ps": seeded * 1e12, "bb_steps": it + 1}


def read_waves(path, names):
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * len(names) or d.shape[0] < 10:
        raise BenchError(f"{os.path.basename(path)} holds no waveform")
    return d[:, 0], {n: d[:, 2 * i + 1] for i, n in enumerate(names)}


# the self-test's loop: the first loop's numbers at tt, N = 16 (architecture section 3) at every corner,
# and the lock points of the loop bench's fit (README's results, commit d9b9114)
TEST_LOOP = {"f_ref": 50e6, "n": 16, "f_out": 800e6, "kvco_hz_per_v": 145e6, "icp_a": 80e-6, "r_ohm": 5e3,
             "c2_f": 1e-12, "kdac_hz_per_lsb": 0.28e6, "ki_lsb": 2 / 1024, "sigma_theta_s": 5e-12}
TEST_LOCK = {"tt": (10, 559), "ss": (13, 473), "ff": (8, 647)}


def main(argv):
    if "--self-test" not in argv:
        print("usage: python3 model/noise.py --self-test   (under signoff's SIGNOFF_* environment)", file=sys.stderr)
        return 2
    from common import Corner
    import time
    t0 = time.time()
    try:
        corner = Corner()
        loop = dict(TEST_LOOP)
        loop["band"], loop["code"] = TEST_LOCK.get(corner.process, TEST_LOCK["tt"])
        if os.environ.get("NOISE_LOCK"):    # "band,code": a lock point of a changed core
            loop["band"], loop["code"] = (int(x) for x in os.environ["NOISE_LOCK"].split(","))
        r = budget(corner, corner.dir, loop)
    except BenchError as e:
        print(f"noise.py: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"# noise budget, an estimate, {corner.name} {corner.temp:g} C, N = {TEST_LOOP['n']}, band "
          f"{loop['band']} code {loop['code']}: VCO at {r['f_vco_mhz']:.1f} MHz, free-running "
          f"L(1 MHz) {r['l_vco_1mhz_dbc']:.1f} dBc/Hz; df/dI(ca - cb) from the ISF "
          f"{r['df_di_hz_per_a'] / 1e12:.2f} MHz/uA (the DAC's 0.28 MHz / 58.65 nA: 4.77 MHz/uA)")
    for k, v in r["rows"]:
        print(f"#   {k:34s} {v:8.3f} ps")
    print("# largest device lines, free-running L(1 MHz): "
          + ", ".join(f"{p} {v:.1f}" for p, v in r["top_devices_l1mhz"]))
    for k, s in enumerate(STAGES):
        print(f"# kick steps, stage {s} (ps): " + " ".join(f"{x:.2f}" for x in r["isf_steps_ps"][k::3]))
    print(f"# jitter estimate, 10 kHz to 25 MHz: {r['jitter_ps']:.3f} ps rms ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
