import csv, math, os, re

import numpy as np

from common import ROOT, BenchError, emit, figures, need, run_ngspice

END_CODES = (0, 1023)
MID_CODE = 512
MID_BANDS = (0, 8, 15)     # code 512: the C = 0.5 targets of architecture section 2
LAW_BAND = 8
LAW_C = [k / 8 for k in range(9)]
MODE_BANDS = (0, 8, 15)
MODE_CODES = (0, 512, 1023)
SETTLE = 1             # periods after the kick before the measured ones
MEASURE = 2            # periods measured at most, on rising and on falling crossings (>= 1.5 periods)
MODE_SETTLE = 3        # periods a start in the unwanted order gets to return (it took 2 to 3)
MODE_TOL = 0.05        # a returned start is within 5 % of the wanted run: the bypassed bias lines settle
                       # over tens of ns after a start, so two starts in the same order read up to 4 %
                       # apart within these few periods (band 0, ff); every wrong state seen was >= 6 %
                       # off in frequency or >= 11 degrees off in lag (doc/notes/vco-second-mode.md)
RING = ["a1p", "a1n", "a2p", "a2n", "a3p", "a3n", "b1p", "b1n", "b2p", "b2n", "b3p", "b3n"]
# the kick: every ring node at the rail it holds just after a3p rises in the wanted order (B lagging
# A by 90 degrees), so the ring starts next to its cycle and settles within a period
KICK = (".ic " + " ".join(f"v(xvco.{n})={{vdd*{v}}}" for n, v in
        (("a1p", 1), ("a1n", 0), ("a2p", 0), ("a2n", 1), ("a3p", 1), ("a3n", 0),
         ("b1p", 0), ("b1n", 1), ("b2p", 1), ("b2n", 0), ("b3p", 0), ("b3n", 1))) + "\n")
STAGE_CELLS = ("hk_vco_half", "hk_vco_keep", "hk_vco_inv", "hk_vco_tap")
PER_GUESS = {0: 7.5e-9, 15: 1.5e-9} # first guesses of the end bands' periods (133, 670 MHz)
TRIES = 3                           # a run that shows too few periods is run again, 2.5x longer


def g(c):
    """The mixing law's phase factor: (pi/2 + atan(C/(1-C)))/(2 pi), 0.25 at C = 0, 0.5 at C = 1."""
    if c >= 1.0:
        return 0.5
    return (math.pi / 2 + math.atan(c / (1 - c))) / (2 * math.pi)


def units(band):
    """Every stage current of the core in band units: 5 + band[2:0], x3.2 with band3 (hk_vco_core)."""
    return (5 + (band & 7)) * (3.2 if band & 8 else 1.0)


def dac_bits(code):
    """Thermometer t0..t14 and binary b0..b5 of a 10-bit code (doc/interfaces.md)."""
    t = [1 if (code >> 6) > i else 0 for i in range(15)]
    b = [(code >> k) & 1 for k in range(6)]
    return t, b


def band_bits(band):
    return [(band >> k) & 1 for k in range(4)]


def loads():
    """NMOS diodes on the bias outputs that no block of this bench takes, and the taps' loads."""
    return ("xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1\n"
            "xldc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1\n"
            "cckp ckp 0 10f\ncckn ckn 0 10f\ncck ck 0 10f\n")


def drawn(corner):
    """True when the netlist's hk_vco_core is the drawn core's extraction, which is flat."""
    return re.search(r"^\.subckt\s+hk_vco_inv\b", open(corner.netlist).read(), re.M | re.I) is None


def schematic_text(core_name=None):
    """spice/hk_vco_core.spice: its stage cells, and with core_name its hk_vco_core renamed."""
    src = open(os.path.join(ROOT, "spice", "hk_vco_core.spice")).read()
    out = []
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", src, re.M | re.S | re.I):
        if m.group(1) in STAGE_CELLS:
            out.append(m.group(0))
        elif m.group(1) == "hk_vco_core" and core_name:
            out.append(re.sub(r"^\.subckt\s+hk_vco_core\b", f".subckt {core_name}", m.group(0), flags=re.M))
    if len(out) != len(STAGE_CELLS) + (1 if core_name else 0):
        raise BenchError("spice/hk_vco_core.spice: the stage cells or the core were not found")
    return "".join(out)


def read_waves(path, names):
    """ngspice wrdata: time, value pairs for each vector; returns t and a dict of arrays."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[0] < 10:
        raise BenchError(f"{os.path.basename(path)} holds no waveform")
    return d[:, 0], {n: d[:, 2 * i + 1] for i, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    if rising:
        s = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        s = np.where((v[:-1] > level) & (v[1:] <= level))[0]
    return t[s] + (level - v[s]) / (v[s + 1] - v[s]) * (t[s + 1] - t[s])


def measure(t, w, vdd, skip):
    """Period of ring A after `skip` periods, from its last (up to MEASURE) rising-to-rising and
    falling-to-falling intervals of a3p (so 1.5 periods suffice), and ring B's lag behind A in
    degrees (median). None, with the frequency seen if any, when fewer were seen."""
    ra = crossings(t, w["a3p"], vdd / 2)
    fa = crossings(t, w["a3p"], vdd / 2, rising=False)
    seen = 1e-6 / ((ra[-1] - ra[0]) / (len(ra) - 1)) if len(ra) >= 2 else None
    if len(ra) < skip + 2:
        return None, None, seen
    ra, fa = ra[skip:], fa[fa > ra[skip]]
    if len(fa) < 2:
        return None, None, seen
    iv = list(np.diff(ra)[-MEASURE:]) + list(np.diff(fa)[-MEASURE:])
    per = float(np.mean(iv))
    cb = crossings(t, w["b3p"], vdd / 2)
    lags = [((cb[cb > x][0] - x) / per * 360.0) % 360.0 for x in ra[-(MEASURE + 1):] if np.any(cb > x)]
    return per, (float(np.median(lags)) if lags else None), 1e-6 / per


def run_len(per):
    """Length and maximum step of a run for a ring of period per: the first crossing (up to half a
    period after the kick), SETTLE periods, 1.5 measured, and a margin; >= 50 points a period
    (toolnotes: 50 a cycle for frequency)."""
    return 0.3e-9 + 1.15 * (SETTLE + 2) * per, min(per / 50, 200e-12)


def dut_lines(corner, title, params=None, core="hk_vco_core"):
    """The bench's circuit. Without params the band and DAC inputs are plain sources that `alter`
    sets between runs (no `reset`: it re-reads every model, ~1 s a run); with params (the mode deck,
    whose .ic values are parameters and need `reset`) they follow parameters."""
    src = (lambda n, p: f"{n} {{{p}*vdd}}") if params is not None else (lambda n, p: f"{n} dc 0")
    return [corner.preamble(title),
            (".param " + " ".join(f"bb{k}=0" for k in range(4)) + " "
             + " ".join(f"tt{i}=0" for i in range(15)) + " " + " ".join(f"bl{k}=0" for k in range(6))
             + " " + params) if params is not None else "",
            "vsup vdd 0 {vdd}",
            "vsc vddc 0 {vdd}",
            "xbias vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias",
            "* every reference filter in (byp low), as in lock: each run starts from its operating point",
            "xdac vdd 0 ib_dac " + " ".join(f"t{i}" for i in range(15)) + " "
            + " ".join(f"b{k}" for k in range(6)) + " cax cbx 0 hk_dac",
            "xv2i vdd 0 ib_v2i vcm vcm cax cbx 0 hk_v2i",
            "vica ca cax 0", "vicb cb cbx 0",
            f"xvco vddc 0 ib_vco ca cb band0 band1 band2 band3 ckp ckn ck 0 {core}"] \
        + [src(f"vband{k} band{k} 0", f"bb{k}") for k in range(4)] \
        + [src(f"vt{i} t{i} 0", f"tt{i}") for i in range(15)] \
        + [src(f"vb{k} b{k} 0", f"bl{k}") for k in range(6)] + [loads()]


def set_lines(band, code, vdd=None):
    """Band and DAC inputs of a run: `alter` of the sources (vdd given) or `alterparam`."""
    t, b = dac_bits(code)
    ins = ([("vband", "bb", k, v) for k, v in enumerate(band_bits(band))]
           + [("vt", "tt", i, v) for i, v in enumerate(t)] + [("vb", "bl", k, v) for k, v in enumerate(b)])
    if vdd is None:
        return [f"alterparam {p}{k}={v}" for _, p, k, v in ins]
    return [f"alter {n}{k} dc = {v * vdd:g}" for n, _, k, v in ins]


def bands_deck(corner, name, cases, core="hk_vco_core"):
    """cases: (band, code, period guess); every run from the kick, measured over its second half.
    With core hk_vco_sch, the schematic's core beside the drawn one's extraction."""
    lines = dut_lines(corner, f"vco bench: {name}", core=core) + [KICK]
    if core != "hk_vco_core":
        lines.append(schematic_text(core))
    ctl = [".control", "set num_threads=1", "option noopiter", "option klu"]
    for band, code, per in cases:
        tag = f"{band}_{code}"
        ts, tmax = run_len(per)
        m0, m1 = ts / 2 * 1e9, ts * 1e9
        save = RING if band in MODE_BANDS and code in MODE_CODES else ["a3p", "b3p"]
        ctl += set_lines(band, code, corner.vdd) + [
            f"tran 5p {ts * 1e9:.3f}n 0 {tmax * 1e12:.2f}p",
            f"meas tran pc_{tag} avg i(vsc) from={m0:.3f}n to={m1:.3f}n",
            f"meas tran ia_{tag} avg i(vica) from={m0:.3f}n to={m1:.3f}n",
            f"meas tran ib_{tag} avg i(vicb) from={m0:.3f}n to={m1:.3f}n",
            f"echo \"pc_{tag} = $&pc_{tag}\"", f"echo \"ia_{tag} = $&ia_{tag}\"",
            f"echo \"ib_{tag} = $&ib_{tag}\"",
            f"wrdata vco_w_{tag}.dat " + " ".join(f"v(xvco.{n})" for n in save)]
    ctl += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(ctl) + "\n"


def run_bands(corner, name, cases, res, core="hk_vco_core"):
    """Run the cases, rerun the ones with too few periods 2.5x longer; fill res[(band, code)] with
    (f_mhz, lag, C, core power W, t, waves)."""
    vdd = corner.vdd
    todo = list(cases)
    for attempt in range(TRIES):
        out = run_ngspice(corner, name if attempt == 0 else f"{name}_more{attempt}",
                          bands_deck(corner, name, todo, core))
        figs = figures(out)
        again = []
        for band, code, per_guess in todo:
            tag = f"{band}_{code}"
            save = RING if band in MODE_BANDS and code in MODE_CODES else ["a3p", "b3p"]
            t, w = read_waves(os.path.join(corner.dir, f"vco_w_{tag}.dat"), save)
            per, lag, fseen = measure(t, w, vdd, SETTLE)
            if per is None:
                if attempt == TRIES - 1:
                    raise BenchError(f"band {band} code {code}: the ring did not oscillate"
                                     f" ({0 if fseen is None else fseen:.0f} MHz seen in {t[-1] * 1e9:.0f} ns)")
                again.append((band, code, 2.5 * per_guess if fseen is None else max(1e-6 / fseen, per_guess) * 1.5))
                continue
            if lag is None or abs(lag - 90) > 20:
                raise BenchError(f"band {band} code {code}: ring B lags A by {lag} degrees, not 90 (kick start)")
            ia, ib = need(figs, f"ia_{tag}"), need(figs, f"ib_{tag}")
            res[(band, code)] = (1e-6 / per, lag, ia / (ia + ib), -need(figs, f"pc_{tag}") * vdd, ia + ib, t, w)
        if not again:
            return
        todo = again


def law_deck(corner, itot, pers):
    lines = [corner.preamble("vco bench: tuning law, band 8, ideal ca and cb"),
             "vsup vdd 0 {vdd}",
             "xbias vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias",
             "xlv2 ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
             "xlda ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
             "ica ca 0 dc 0", "icb cb 0 dc 0",
             "xvco vdd 0 ib_vco ca cb band0 band1 band2 band3 ckp ckn ck 0 hk_vco_core"]
    lines += [f"vband{k} band{k} 0 {v * corner.vdd:g}" for k, v in enumerate(band_bits(LAW_BAND))]
    lines.append(loads() + KICK)
    ctl = [".control", "set num_threads=1", "option noopiter", "option klu"]
    for i, (c, per) in enumerate(zip(LAW_C, pers)):
        ts, tmax = run_len(per)
        ctl += [f"alter ica dc = {c * itot:g}", f"alter icb dc = {(1 - c) * itot:g}",
                f"tran 5p {ts * 1e9:.3f}n 0 {tmax * 1e12:.2f}p",
                f"wrdata vco_law_{i}.dat v(xvco.a3p) v(xvco.b3p)"]
    ctl += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(ctl) + "\n"


def stage_deck(corner, itot, per):
    """The stage bench: the core's stage cells on the core's own bias nodes (band 8, C = 1)."""
    vdd = corner.vdd
    half = per / 2
    edge = 30e-12
    bias = {"i": "xvco.pgi xvco.ngi", "a": "xvco.pga xvco.nga", "b": "xvco.pgb xvco.ngb"}
    lines = [corner.preamble("vco bench: stage bench for td"),
             "vsup vdd 0 {vdd}",
             "xbias vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias",
             "xlv2 ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
             "xlda ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
             f"ica ca 0 {itot:g}", "icb cb 0 0",
             "xvco vdd 0 ib_vco ca cb band0 band1 band2 band3 ckp ckn ck 0 hk_vco_core"]
    lines += [f"vband{k} band{k} 0 {v * vdd:g}" for k, v in enumerate(band_bits(LAW_BAND))]
    lines.append(loads() + KICK)
    if drawn(corner):
        # the drawn core is flat: the chain takes the schematic's stage cells
        lines.append(schematic_text())
    lines += [f"vinp inp 0 pulse(0 {vdd:g} 1n {edge:g} {edge:g} {half - edge:g} {per:g})",
              f"vinn inn 0 pulse({vdd:g} 0 1n {edge:g} {edge:g} {half - edge:g} {per:g})",
              # a shaping stage, then the mux (both halves on the same input, its keeper),
              # inverter, inverter
              f"xs0 vdd 0 inp inn s0p s0n {bias['i']} hk_vco_inv",
              f"xs1a vdd 0 s0p s0n s1p s1n {bias['a']} hk_vco_half",
              f"xs1b vdd 0 s0p s0n s1p s1n {bias['b']} hk_vco_half",
              f"xk1 vdd 0 s1p s1n {bias['i']} hk_vco_keep",
              "xcs1p s1p 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2",
              "xcs1n s1n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2",
              f"xs2 vdd 0 s1p s1n s2p s2n {bias['i']} hk_vco_inv",
              f"xs3 vdd 0 s2p s2n s3p s3n {bias['i']} hk_vco_inv",
              # the ring's loads: taps on stages 2 and 3 with a dummy tap's load, two mux halves on stage 3
              "xt2p vdd 0 s2p d2p hk_vco_tap", "xt2n vdd 0 s2n d2n hk_vco_tap",
              "xt3p vdd 0 s3p d3p hk_vco_tap", "xt3n vdd 0 s3n d3n hk_vco_tap",
              "cd2p d2p 0 5f", "cd2n d2n 0 5f", "cd3p d3p 0 5f", "cd3n d3n 0 5f",
              f"xl3a vdd 0 s3p s3n l4p l4n {bias['a']} hk_vco_half",
              f"xl3b vdd 0 s3p s3n l4p l4n {bias['b']} hk_vco_half",
              f"xk4 vdd 0 l4p l4n {bias['i']} hk_vco_keep",
              "xcl4p l4p 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2",
              "xcl4n l4n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2"]
    lines += [f"cw{n} {n} 0 5f" for n in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "l4p", "l4n")]
    tstop = 1e-9 + 8 * per
    ctl = [".control", "set num_threads=1", "option klu", f"tran 5p {tstop * 1e9:.3f}n 0 {min(per / 60, 15e-12) * 1e12:.2f}p",
           "wrdata vco_stage.dat v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)",
           ".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(ctl) + "\n", tstop


def stage_td(path, vdd, per, tstop):
    names = ["s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n"]
    t, w = read_waves(path, names)
    t0 = tstop - 5 * per
    dl = []
    for k in range(3):
        dk = []
        for side in "pn":
            x, y = w[f"s{k}{side}"], w[f"s{k + 1}{side}"]
            for rising in (True, False):
                cx = crossings(t, x, vdd / 2, rising)
                cy = crossings(t, y, vdd / 2, not rising)
                for tx in cx[cx > t0]:
                    ny = cy[cy > tx]
                    if len(ny) and ny[0] - tx < per / 2:
                        dk.append(ny[0] - tx)
        if len(dk) < 4:
            raise BenchError(f"stage bench: stage {k + 1} did not switch")
        dl.append(float(np.mean(dk)))
    return dl


def mode_deck(corner, cases):
    """Each case: (band, code, start, period, ic dict), started in the unwanted order."""
    lines = dut_lines(corner, "vco bench: starts from the unwanted order",
                      " ".join(f"ic_{n}=0" for n in RING))
    lines.append(".ic " + " ".join(f"v(xvco.{n})={{ic_{n}}}" for n in RING))
    ctl = [".control", "set num_threads=1", "option noopiter", "option klu"]
    for band, code, start, per, ic in cases:
        ts = 0.3e-9 + 1.15 * (MODE_SETTLE + 2) * per
        ctl += set_lines(band, code) + [f"alterparam ic_{n}={ic[n]:.4f}" for n in RING]
        ctl += ["reset", f"tran 5p {ts * 1e9:.3f}n 0 {min(per / 50, 200e-12) * 1e12:.2f}p",
                f"wrdata vco_mode_{band}_{code}_{start}.dat v(xvco.a3p) v(xvco.b3p)"]
    ctl += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(ctl) + "\n"


def filter_deck(corner):
    lines = [corner.preamble("vco bench: R8 filter of ib_vco"),
             "vsup vdd 0 {vdd}",
             "xbias vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias",
             "xlv2 ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
             "xlda ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
             "ica ca 0 50u", "icb cb 0 50u",
             "iac 0 ib_vco dc 0 ac 1n",
             "xvco vdd 0 ib_vco ca cb band0 band1 band2 band3 ckp ckn ck 0 hk_vco_core",
             "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0", f"vband3 band3 0 {corner.vdd:g}",
             loads(),
             ".control", "set num_threads=1", "ac dec 20 100 100meg",
             "let h = vdb(xvco.nif) - vdb(ib_vco)",
             "meas ac h0 find h at=100",
             "let hn = h - h0",
             "meas ac fc when hn=-3 fall=1",
             "echo \"filter_hz = $&fc\"",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner):
    vdd = corner.vdd
    res = {}
    # the end bands, then every other band with run lengths from them; a run that shows too few
    # periods is run again longer, and fails the bench if it still does
    run_bands(corner, "vco_ends", [(b, c, PER_GUESS[b]) for b in (0, 15) for c in END_CODES], res)

    def est(band, code):
        """Period guess: log f interpolated in log units between the nearest measured bands, +10 %."""
        lo = max(b for b in range(16) if (b, code) in res and b <= band)
        hi = min(b for b in range(16) if (b, code) in res and b >= band)
        if lo == hi:
            return 1.1e-6 / res[(lo, code)][0]
        x = math.log(units(band) / units(lo)) / math.log(units(hi) / units(lo))
        lf = math.log(res[(lo, code)][0]) + x * (math.log(res[(hi, code)][0]) - math.log(res[(lo, code)][0]))
        return 1.1e-6 / math.exp(lf)
    # the drawn core against its schematic at the end bands: the extraction's cost in frequency
    ratio = {}
    if drawn(corner):
        sch = {}
        run_bands(corner, "vco_schematic", [(b, c, PER_GUESS[b] / 1.3) for b in (0, 15) for c in END_CODES],
                  sch, core="hk_vco_sch")
        ratio = {k: res[k][0] / sch[k][0] for k in sch}
    run_bands(corner, "vco_mid", [(b, c, est(b, c)) for b in (7, 8) for c in END_CODES], res)
    cases = [(b, c, est(b, c)) for b in range(16) for c in END_CODES if (b, c) not in res]
    cases += [(b, MID_CODE, 1.1 * max(est(b, 0), est(b, 1023))) for b in MID_BANDS]
    run_bands(corner, "vco_bands", cases, res)
    f = {k: v[0] for k, v in res.items()}
    c_of = {k: v[2] for k, v in res.items()}
    fmin = f[(0, 0)]
    fmax = f[(15, 1023)]
    ovl = []
    for band in range(15):
        lo, hi = f[(band, 0)], f[(band, 1023)]
        if hi <= lo:
            raise BenchError(f"band {band}: code 1023 ({hi:.0f} MHz) not above code 0 ({lo:.0f} MHz)")
        ovl.append((hi - f[(band + 1, 0)]) / (hi - lo) * 100.0)
    # core power at the band and code nearest 800 MHz
    near = min(f, key=lambda k: abs(f[k] - 800.0))
    p800 = res[near][3] * 1e3
    i_tot = float(np.mean([v[4] for v in res.values()]))

    # the tuning law: band 8, C from 0 to 1, ideal ca and cb
    # run lengths from a straight line through codes 0 and 1023 (C near 0.2 and 0.8), +15 %, and
    # above C = 0.8 from the curve's rise there (C = 1 runs 1.3 to 1.5x C = 0.8)
    f0, f1, c0, c1 = f[(LAW_BAND, 0)], f[(LAW_BAND, 1023)], c_of[(LAW_BAND, 0)], c_of[(LAW_BAND, 1023)]
    pers = [1.15e-6 / max(f0 + (f1 - f0) * (c - c0) / (c1 - c0), 0.5 * f0, f1 * (1 + 1.2 * (c - c1)))
            for c in LAW_C]
    run_ngspice(corner, "vco_law", law_deck(corner, i_tot, pers))
    flaw = []
    for i, c in enumerate(LAW_C):
        t, w = read_waves(os.path.join(corner.dir, f"vco_law_{i}.dat"), ["a3p", "b3p"])
        per, lag, _ = measure(t, w, vdd, SETTLE)
        if per is None:
            raise BenchError(f"law: C = {c:g}: the ring did not oscillate")
        flaw.append(1e-6 / per)
    # the stage bench: the core's own stage cells on its bias at band 8 and C = 1, driven at the ring's
    # own frequency there; td is the mean 50 % delay of the three stages
    per1 = 1e-6 / flaw[-1]
    deck, tstop = stage_deck(corner, i_tot, per1)
    run_ngspice(corner, "vco_stage", deck)
    dl = stage_td(os.path.join(corner.dir, "vco_stage.dat"), vdd, per1, tstop)
    td = sum(dl) / 3
    feq = [g(c) / (3 * td) * 1e-6 for c in LAW_C]
    law_err = max(abs(a - b) / b * 100 for a, b in zip(flaw, feq))

    # the second order: start each case in the unwanted order (ring B ahead of A), and at band 0 code
    # 1023 also 20 degrees ahead, the state that the first core held (doc/notes/vco-second-mode.md)
    cases = []
    for band in MODE_BANDS:
        for code in MODE_CODES:
            _, _, _, _, _, t, w = res[(band, code)]
            per = 1e-6 / f[(band, code)]
            ca = crossings(t, w["a3p"], vdd / 2)
            t0 = ca[ca < t[-1] - per][-1]
            for start in ((90, 20) if (band, code) == (0, 1023) else (90,)):
                ic = {}
                for n in RING:
                    src = "a" + n[1:]
                    tt = t0 if n.startswith("a") else t0 + per * start / 360.0   # ring B ahead of A
                    ic[n] = float(np.interp(tt, t, w[src]))
                cases.append((band, code, start, per, ic))
    run_ngspice(corner, "vco_mode", mode_deck(corner, cases))
    errors = 0
    mode_rows = []
    for band, code, start, per, _ in cases:
        t, w = read_waves(os.path.join(corner.dir, f"vco_mode_{band}_{code}_{start}.dat"), ["a3p", "b3p"])
        pm, lag, _ = measure(t, w, vdd, MODE_SETTLE)
        fm = 1e-6 / pm if pm else float("nan")
        ok = pm is not None and lag is not None and abs(lag - 90) <= 10 and abs(fm / f[(band, code)] - 1) <= MODE_TOL
        errors += 0 if ok else 1
        mode_rows.append((band, code, start, fm, lag if lag is not None else float("nan"), ok))

    # the R8 filter
    fo = run_ngspice(corner, "vco_filter", filter_deck(corner))
    fc = need(figures(fo), "filter_hz") / 1e3

    # figures
    emit("fmin_mhz", fmin)
    emit("fmax_mhz", fmax)
    emit("overlap_pct", min(ovl))
    emit("law_error_pct", law_err)
    emit("ref_filter_khz", fc)
    emit("mode_errors", errors, "{:d}")
    emit("td_ps", td * 1e12)
    emit("power_800_mw", p800)
    if ratio:
        emit("ext_ratio_min", min(ratio.values()))
        emit("ext_ratio_max", max(ratio.values()))
        print("# drawn core (extracted) against its schematic: " + ", ".join(
            f"band {b} code {c} {v:.3f}" for (b, c), v in sorted(ratio.items())))
    print(f"# stage delays mux {dl[0] * 1e12:.1f} ps, inverters {dl[1] * 1e12:.1f} {dl[2] * 1e12:.1f} ps"
          f" (C = 1, driven at {flaw[-1]:.0f} MHz); I(ca)+I(cb) {i_tot * 1e6:.1f} uA;"
          f" power_800 at band {near[0]} code {near[1]} ({f[near]:.0f} MHz)")
    print(f"# band span at code 0: band 15 / band 0 = {f[(15, 0)] / f[(0, 0)]:.2f}, at code 1023: "
          f"{f[(15, 1023)] / f[(0, 1023)]:.2f}; least overlap between bands {int(np.argmin(ovl))} and {int(np.argmin(ovl)) + 1}")
    for band in range(16):
        codes = [c for c in (0, MID_CODE, 1023) if (band, c) in f]
        print(f"# band {band}: " + " ".join(f"{f[(band, c)]:.1f}" for c in codes) + " MHz"
              + "  (C " + " ".join(f"{c_of[(band, c)]:.3f}" for c in codes) + ")")
    print("# law, band %d: " % LAW_BAND + " ".join(f"C={c:g}:{a:.0f}/{b:.0f}" for c, a, b in zip(LAW_C, flaw, feq))
          + " MHz (simulated/equation)")
    for band, code, start, fm, lag, ok in mode_rows:
        print(f"# mode start B {start} deg ahead, band {band} code {code}: {fm:.1f} MHz (wanted {f[(band, code)]:.1f}),"
              f" B lags A {lag:.0f} deg{'' if ok else '  MODE ERROR'}")

    with open(os.path.join(corner.dir, "vco_tuning.csv"), "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["kind", "band", "code", "c", "f_mhz", "corner", "temp_c", "td_ps"])
        for (band, code), v in sorted(f.items()):
            wr.writerow(["band", band, code, f"{c_of[(band, code)]:.4f}", f"{v:.2f}", corner.name, corner.temp, f"{td * 1e12:.2f}"])
        for c, a, b in zip(LAW_C, flaw, feq):
            wr.writerow(["law", LAW_BAND, "", f"{c:.4f}", f"{a:.2f}", corner.name, corner.temp, f"{td * 1e12:.2f}"])
            wr.writerow(["equation", LAW_BAND, "", f"{c:.4f}", f"{b:.2f}", corner.name, corner.temp, f"{td * 1e12:.2f}"])
