"""The loop bench's decks: the fit, the open-loop check, the whole transistor deck with hk_ctrl in d_cosim."""
import concurrent.futures, copy, math, os, re, sys, threading, time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "cosim"))
import cosim  # noqa: E402
import common  # noqa: E402
from common import ROOT, BenchError, emit, figures, need, run_ngspice  # noqa: E402
import measure  # noqa: E402
import vco_bench  # noqa: E402  (the ring's start state)

F_REF = 50e6
T_BYP = 100e-9           # the VCO's bias filter bypassed until then (R13)
T_HAND = 2e-9           # the logic's outputs take over from the preset codes (its writes end by 1 ns)
T_REF0 = 2.5e-9          # earliest first rising ref edge (the wrapper's boot ends before it)
T_CLOSE = 150e-9         # the loop closes (hk_ctrl's CTRL written out of open loop) after the VCO has
                         # settled from its start state, open loop at the warm-start code: closing at
                         # about 2 ns left a 2.5 to 3.4 ns phase excursion that the proportional path
                         # was still pulling in through the locked window (doc/notes/loop-warm-start.md)
T_FIRST = T_CLOSE + 25e-9  # the start run: one fb period after prop_en rises
T_OL_WIN = (105e-9, T_CLOSE)  # the open-loop check's window (its fb edges), after the bypass has opened
T_DRIFT = 1.0e-6         # the drift run (R13): length, window, and the start of the windows that
DRIFT_WIN = 0.1e-6       # the drift is read over
DRIFT_FROM = 0.4e-6
DRIFT_CORNERS = ("ss",)  # R13's corner
FIT_STEPS = 3            # secant steps of the fit in its band
BAND_FIRST = (7, 10, 13)  # the band search's first three: N f_ref lies in bands 7 to 13 at every corner
SLOPE_SPAN = 48          # codes around the prediction that the fit's slope is read over
OL_STEPS = 2             # open-loop runs of the whole deck at most; the second when the first's
OL_AGAIN = 1.5           # correction exceeds OL_AGAIN codes
GEAR_START, GEAR_K = 1, 2  # the ladder from its tracking bottom (P = 0, s = 2/1024 LSB, the reset k)
T_SAMPLE = 9e-9          # what the logic reads, just before ref's falling edge (R14)
RAIL_LSB = 32            # the lock detector's distance of the code from either rail
N_WIN = 3                # the locked window before the step: 3 windows of 10 reference cycles
T_WIN = N_WIN * 0.2e-6
T_STEP = 1.6e-6          # reference phase step (after the locked window)
STEP_PS = 100.0
STEP_CYCLES = 15         # reference cycles after the step: step_match's span
T_STOP = T_STEP + (STEP_CYCLES + 1.75) / F_REF
# each leaf of hk_afe on vdd takes its supply through a 0 V source of its own: power by block
PWR = ["bias", "rbuf", "fbuf", "pfd", "cp", "v2i", "bbpd", "dac", "vco", "presc", "scount", "pcount", "dca", "buf",
       "dcd"]
SAVES = ["v(ref)", "v(fb)", "v(ckv)", "v(early)", "v(vp)", "i(vdd)", "v(code)", "v(prop_en)", "v(lvl)",
         "v(lock)", "v(lol)", "v(vco_byp_q)", "v(vcm)"] + [f"i(v.xafe.vs_{b})" for b in PWR]
WAVES = ["ref", "fb", "ckv", "early", "vp", "ivdd", "code", "prop_en", "lvl", "lock", "lol", "byp_q",
         "vcm"] + [f"i_{b}" for b in PWR]
TMAX = 25e-12            # maximum time step: 50 points a cycle at 800 MHz (toolnotes)
LEAVES = ["hk_bias", "hk_inbuf", "hk_pfd", "hk_cp", "hk_lpf", "hk_v2i", "hk_bbpd", "hk_dac", "hk_vco_core",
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
    for b in PWR:
        src, n = re.subn(rf"^x{b} vdd ", f"vs_{b} vdd vdd_{b} 0\nx{b} vdd_{b} ", src, flags=re.M)
        if n != 1:
            raise BenchError(f"hk_afe.spice: x{b} is not one instance on vdd")
    return src


def dac_code_nodes(code):
    """Voltages for hk_dac's t0..t14, b0..b5 at code D (as hk_integ decodes it)."""
    msb, lsb = code >> 6, code & 63
    return [1 if msb > i else 0 for i in range(15)] + [(lsb >> k) & 1 for k in range(6)]


# fit

def vco_deck(corner, band, code, behav, f_guess=400e6, byp=True, t_stop=None, waves=None):
    """A deck of the VCO with its control at rest: f of the prescaler tap at band and code. With
    t_stop and waves, a long run that writes the tap's waveform instead (the drift run)."""
    bits = dac_code_nodes(code)
    tv = " ".join("vdd" if b else "0" for b in bits)
    bb = " ".join("vdd" if (band >> k) & 1 else "0" for k in range(4))
    sub = lambda leaf: ("hkb_" + leaf[3:]) if leaf in behav else leaf
    beh = ""
    if behav:
        beh = f".include {os.path.join(ROOT, 'model', 'behav.spice')}\n" + \
              f".param vco_td8={BEHAV_VCO['vco_td8']} vco_step={BEHAV_VCO['vco_step']} ndiv={corner.ndiv}\n"
    vbyp = f"pwl(0 {{vdd}} {T_BYP} {{vdd}} {T_BYP + 1e-9} 0)" if byp else "0"
    if t_stop is None:
        run = f"""tran 5p {5e-9 + 27 / f_guess:.4g} 0 {TMAX}
meas tran ta when v(ck)={corner.vdd / 2} rise=6
meas tran tb when v(ck)={corner.vdd / 2} rise=26
let fmhz = 20/(tb-ta)/1e6
print fmhz"""
    else:
        run = f"""save v(ck) v(xvco.nif) v(ca) v(cb)
tran 5p {t_stop} 0 {TMAX}
wrdata {waves} v(ck) v(xvco.nif) v(ca) v(cb)"""
    return corner.preamble(f"loop fit: band {band} code {code}") + beh + f"""
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm {sub('hk_bias')}
xv2i vdd 0 ib_v2i vcm vcm ca cb byp {sub('hk_v2i')}
xdac vdd 0 ib_dac {tv} ca cb byp {sub('hk_dac')}
xvco vdd 0 ib_vco ca cb {bb} ckp ckn ck byp {sub('hk_vco_core')}
* the bias filter's bypass, closed for the first {T_BYP * 1e9:g} ns as in the loop deck
vbyp byp 0 {vbyp}
* the taps' loads in the loop: hk_presc's input (about 9 fF) and hk_dca's inputs
cck ck 0 9f
cckp ckp 0 5f
cckn ckn 0 5f
{'' if 'hk_vco_core' in behav else vco_bench.KICK.strip()}
* the loop deck's solver options and step ceiling: the ring's simulated frequency moves by about 1 %
* with the ceiling (800.1 MHz at 10 ps, 812.4 at 25 ps, 808.2 at 5 ps at tt, band 10, code 589), so
* the fit takes the loop's (doc/notes/loop-fit-numerics.md); rshunt and bypass as in the loop deck
.options rshunt=1e12 method=trap bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 klu
.control
set num_threads=1
{run}
.endc
.end
"""


def vco_freq(corner, band, code, behav, f_guess=400e6):
    """f in MHz at band and code; the run lasts 27 periods of f_guess (a lower bound of f) and more."""
    out = run_ngspice(corner, f"fit_b{band}_d{code}", vco_deck(corner, band, code, behav, f_guess))
    return need(figures(out), "fmhz")


def side_by_side(jobs):
    """Run (function, args) pairs in threads, ngspice at most common.SLOTS at once; results in order."""
    with concurrent.futures.ThreadPoolExecutor(max(1, len(jobs))) as ex:
        futs = [ex.submit(f, *a) for f, a in jobs]
        return [f.result() for f in futs]


def band_guess(b):
    """A lower bound of f at D = 512 in band b: 220 MHz from band 7 up, a band's step of 1.2 or less
    below it. The drawn core runs at 0.60 to 0.70 of its schematic (doc/notes/vco-extracted.md): the
    schematic's bound of 400 MHz (ss, 125 C: 443 MHz at band 7) left band 7's deck short at ss."""
    return 220e6 / 1.2 ** max(0, 7 - b)


def fit(corner, behav, on_band=None):
    """Choose the band whose f at D = 512 is nearest N f_ref, and predict the lock code in it. on_band
    is called with the band as soon as it is chosen (the model's measurements need no more)."""
    target = corner.ndiv * F_REF / 1e6
    lo, hi, tried = 0, 15, {}
    while lo <= hi:                     # search of a monotonic band law, three bands side by side
        n = hi - lo + 1
        picks = (BAND_FIRST if n == 16 else list(range(lo, hi + 1)) if n <= 3
                 else sorted({lo + k * (n + 1) // 4 for k in (1, 2, 3)}))
        tried.update(zip(picks, side_by_side([(vco_freq, (corner, b, 512, behav, band_guess(b))) for b in picks])))
        above = [b for b in picks if tried[b] >= target]
        below = [b for b in picks if tried[b] < target]
        if above:
            hi = min(above) - 1
        if below:
            lo = max(below) + 1
    # as calibration places it (R11): the highest band whose f at D = 512 is below the target, so that
    # the lock code lies above mid-scale, C 0.5 to 0.75, on the steep side of the law
    below = [b for b in tried if tried[b] < target]
    if not below:
        raise BenchError(f"fit: band 0 at D = 512 runs at {tried[0]:.1f} MHz, above {target:.0f} MHz")
    band = max(below)
    if on_band is not None:
        on_band(band)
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
    # the local slope (MHz a code): the least-squares line through the simulated codes within
    # SLOPE_SPAN of the prediction, when they span 8 codes or more. The two nearest codes alone
    # were 2 codes apart at tt and gave 0.256 MHz a code against 0.288 over 16 codes: the ring's
    # frequency scatters by some 0.1 MHz between runs, and the open-loop check's correction of 4
    # codes then left the loop 1 LSB off (doc/notes/loop-warm-start.md)
    local = slope
    near = [p for p in pts if abs(p[0] - code) <= SLOPE_SPAN]
    if len(near) >= 2 and max(p[0] for p in near) - min(p[0] for p in near) >= 8:
        local = float(np.polyfit([p[0] for p in near], [p[1] for p in near], 1)[0])
    return band, code, tried, local


def drift(corner, band, code, behav):
    """R13: the VCO with its control and bias, open loop at the lock code for T_DRIFT, with the bias
    filter's bypass closed for its first T_BYP and with it never closed, side by side."""
    side_by_side([(drift_one, (corner, band, code, behav, byp)) for byp in (True, False)])


def drift_one(corner, band, code, behav, byp):
    """One run of the drift pair. f is read in windows of DRIFT_WIN; the drift is the least-squares
    slope of f over the windows from DRIFT_FROM on, once ca, cb and the bypass have settled; the
    settling is f in the last window minus f in the first."""
    name = "drift_" + ("byp" if byp else "nobyp")
    run_ngspice(corner, name, vco_deck(corner, band, code, behav, byp=byp, t_stop=T_DRIFT,
                                       waves=name + ".txt"))
    t, w = measure.read_wrdata(os.path.join(corner.dir, name + ".txt"), ["ck", "nif", "ca", "cb"])
    ck = measure.rising_edges(t, w["ck"], corner.vdd / 2)
    starts = np.arange(DRIFT_WIN, T_DRIFT - DRIFT_WIN / 2, DRIFT_WIN)
    f = []
    for a in starts:
        e = ck[(ck >= a) & (ck < a + DRIFT_WIN)]
        if len(e) < 20:
            raise BenchError(f"{name}: {len(e)} VCO edges in {a * 1e6:.2f} us + {DRIFT_WIN * 1e9:g} ns")
        f.append((len(e) - 1) / (e[-1] - e[0]) / 1e6)
    f = np.array(f)
    mid = starts + DRIFT_WIN / 2
    late = starts >= DRIFT_FROM - 1e-12
    slope = np.polyfit(mid[late] * 1e6, f[late], 1)[0]
    at = lambda v, x: float(np.interp(x, t, v))
    print(f"# {name}: f (MHz) in windows of {DRIFT_WIN * 1e9:g} ns from {starts[0] * 1e6:g} us: "
          + " ".join(f"{x:.3f}" for x in f), flush=True)
    print(f"# {name}: nif {at(w['nif'], T_BYP / 2) * 1e3:.2f} -> {at(w['nif'], T_DRIFT) * 1e3:.2f} mV, "
          f"ca {at(w['ca'], T_BYP / 2) * 1e3:.2f} -> {at(w['ca'], T_DRIFT) * 1e3:.2f} mV, "
          f"cb {at(w['cb'], T_BYP / 2) * 1e3:.2f} -> {at(w['cb'], T_DRIFT) * 1e3:.2f} mV", flush=True)
    emit(f"{name}_mhz_per_us", slope)
    emit(f"{name}_settle_mhz", f[-1] - f[0])


# the loop deck

def loop_deck(corner, band, code, frac, behav, t_stop, t_ref0, waves="loop_waves.txt", t_close=None, t_byp=None,
              t_step=None, start_code=None, gate_at=None, from_reset=None, so=None):
    """The whole deck: open loop until t_close (T_CLOSE), then closed; ref's first rising edge at
    t_ref0, STEP_PS later from t_step (T_STEP) on; the bias filter bypassed until t_byp (T_BYP).
    start_code: the deck starts at that code (fraction 0) and the logic writes code and frac as the
    loop closes. gate_at: the AFE's prop_en is the logic's from then on (low before it).
    from_reset: (rst_n's rise, control lines) for the start from reset (benches/reset_start.py): no
    override and no preset, the SoC's writes on clk_ref after rst_n, bias_en and vco_byp the logic's,
    band and code the reset's (pass 8 and 512); the control lines replace the run's tran and wrdata.
    so: hk_ctrl's Verilator build (model_bench.logic_build), in place of Icarus, for a deck with no
    start from reset; every output the cells take is bridged, as under Icarus."""
    t_close = T_CLOSE if t_close is None else t_close
    t_byp = T_BYP if t_byp is None else t_byp
    t_step = T_STEP if t_step is None else t_step
    first = (code, frac) if start_code is None else (start_code, 0)
    regs = {"NDIV": corner.ndiv, "BAND": band, "FRAC": first[1], "DAC": first[0], "DCC": 128,
            "GEAR": cosim.gear(GEAR_START, GEAR_K),
            "CTRL": cosim.ctrl(enable=True, open_loop=True)}
    if from_reset is not None and so is not None:
        raise BenchError("the start from reset runs hk_ctrl under Icarus (its writes follow rst_n)")
    then = None if start_code is None else {"FRAC": frac, "DAC": code}
    if from_reset is None and so is not None:
        cosim.write_mem(corner.dir, regs, t_close * 1e12, then=then)
    elif from_reset is None:
        cosim.compile(corner.dir, regs, t_close * 1e12, then=then)
    else:
        # the writes an SoC makes: N, then CTRL at its reset value with enable set (auto band, relock
        # on loss, DCC on); GEAR stays at its reset value, the acquisition ladder from its top
        regs = {"NDIV": corner.ndiv, "CTRL": cosim.ctrl(enable=True, auto_band=True, relock=True, dcc_en=True)}
        cosim.compile(corner.dir, regs, after_reset=True)
    per = 1 / F_REF
    hi = per / 2 - 20e-12
    beh = ""
    if behav:
        beh = f".include {os.path.join(ROOT, 'model', 'behav.spice')}\n" + \
              f".param vco_td8={BEHAV_VCO['vco_td8']} vco_step={BEHAV_VCO['vco_step']} ndiv={corner.ndiv}\n"
    afe = os.path.join(corner.dir, "hk_afe_run.spice")
    with open(afe, "w") as fh:
        fh.write(afe_text(behav))
    ports = ("ref vdd prop_en band0 band1 band2 band3 " + " ".join(f"t{i}" for i in range(15)) + " "
             + " ".join(f"b{i}" for i in range(6)) + " p0 p1 s " + " ".join(f"d{i}" for i in range(8))
             + " dcd_clk fb early cmp clkout vp vcm ckv byp")
    nodes = {"clk_ref": "ref", "rst_n": "rst_n", "fb": "fb", "early": "early", "cmp": "cmp",
             "bias_en": "bias_en_q", "vco_byp": "vco_byp_q"}
    # the codes the registers hold, at the operating point: the bridges give vdd/2 for a logic output
    # that is still unknown at t = 0, and a DAC, band and divider code of vdd/2 on every bit left
    # ca and cb (and the rings) settling for over 100 ns after the boot had set them
    p, sdiv = corner.ndiv // 2 - 5, corner.ndiv % 2
    preset = dict(zip([f"t{i}" for i in range(15)] + [f"b{k}" for k in range(6)], dac_code_nodes(first[0])))
    preset.update({f"band{k}": (band >> k) & 1 for k in range(4)})
    preset.update({"p0": p & 1, "p1": (p >> 1) & 1, "s": sdiv, "prop_en": 0, "dcd_clk": 0})
    preset.update({f"d{k}": (128 >> k) & 1 for k in range(8)})
    if from_reset is not None:
        preset.update({"bias_en": 0, "vco_byp": 0})
        ports = ports.replace("ref vdd ", "ref bias_en ", 1).replace(" byp", " vco_byp")
    nodes.update({n: n + "_q" for n in preset})
    hand = "\n".join(f"bh_{n} {n} 0 v = time < {T_HAND} ? {v * corner.vdd:g} : "
                     + (f"v({n}_q)*v(pen)" if gate_at is not None and n == "prop_en" else f"v({n}_q)")
                     for n, v in preset.items())
    gate = "" if gate_at is None else f"""* the proportional path's enable: the logic's prop_en from {gate_at * 1e9:.3f} ns on
vpen pen 0 pwl(0 0 {gate_at} 0 {gate_at + 20e-12} 1)
"""
    if from_reset is None:
        rst = "vrst rst_n 0 {vdd}"
        supply = """* the bias runs from the operating point on (R1: the warm start begins with the bias settled);
* hk_ctrl's own bias_en (node bias_en_q) is high from its boot at about 2 ns"""
        byp = f"""* the VCO's bias filter bypassed for the first {t_byp * 1e9:g} ns, as calibration leaves it (R13); the
* logic's own vco_byp (node vco_byp_q) opens within its boot, which runs the bias wait on the
* co-simulation's boot clock in about a nanosecond
vbyp byp 0 pwl(0 {{vdd}} {t_byp} {{vdd}} {t_byp + 1e-9} 0)"""
        run = f"""save {' '.join(SAVES)}
tran 5p {t_stop} 0 {TMAX}
wrdata {waves} {' '.join(SAVES)}"""
    else:
        t_rst, run = from_reset
        rst = f"vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst + 100e-12} {{vdd}})"
        supply = "* bias_en and vco_byp are the logic's, low from reset"
        byp = "bband band 0 v = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/{vdd}"
    return f"""* loop: N = {corner.ndiv}, band {band}, code {code} + {frac}/256, behavioural: {','.join(behav) or 'none'}
.include {corner.header}
.include {corner.netlist}
{beh}.include {afe}
.temp {corner.temp:g}
vdd vdd 0 {{vdd}}
* ref: 50 MHz, {STEP_PS:g} ps later from t_step on (switched in its low phase)
vr1 r1 0 pulse(0 {{vdd}} {t_ref0} 20p 20p {hi} {per})
vr2 r2 0 pulse(0 {{vdd}} {t_ref0 + STEP_PS * 1e-12} 20p 20p {hi} {per})
bref ref 0 v = time < {t_step + per * 0.75} ? v(r1) : v(r2)
{gate}{rst}
{supply}
xafe vdd 0 {ports} hk_afe
cload clkout 0 250f
{byp}
* the DAC code as a number (hk_integ's D after the sigma-delta) and the ladder's level
bcode code 0 v = (64*({'+'.join(f'v(t{i})' for i in range(15))}) + {'+'.join(f'{1 << k}*v(b{k})' for k in range(6))})/{{vdd}}
blvl lvl 0 v = (4*v(lvl2) + 2*v(lvl1) + v(lvl0))/{{vdd}}
{cosim.netlist(nodes, vdd=corner.vdd, so=so, bridged=cosim.OUT_PORTS if so else None)}
* the registers' codes from the operating point on, the logic's from T_HAND (its boot has set them by then)
{hand}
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
.options rshunt=1e12 method=trap bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 klu
* the output buffer's last stage held at a rail for the operating point only: at ff, -40 C its 40/16 um
* inverter at mid-rail (0.73 A) kept gmin stepping from converging (doc/notes/loop-operating-point.md)
{'' if 'hk_outbuf' in behav else '.ic v(xafe.xbuf.n3)={vdd} v(clkout)=0'}
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the bridges, d_cosim)
* are present; xtrtol keeps the analog default: 35 % fewer iterations and 1813 -> 124 rejected
* points a 100 ns of this deck (doc/notes/loop-run-time.md)
set xtrtol=7
{run}
.endc
.end
"""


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


def at_edges(t, v, r, delay):
    """v read at delay after each ref edge r."""
    return np.interp(r + delay, t, v)


def read_run(corner, t_stop, folder=None):
    """The loop deck's waves (loop_waves.txt in folder, default the corner's), which must reach t_stop."""
    t, w = measure.read_wrdata(os.path.join(folder or corner.dir, "loop_waves.txt"), WAVES)
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"the transient stopped at {t[-1] * 1e6:.3f} us, before {t_stop * 1e6:.3f} us")
    return t, w


def lock_figures(corner, t, w, window, n_win, t_close, t_end, band, code, frac):
    """locked, phase_error_ps, spur_dbc, power_mw, residual_lsb, vp_rest_mv, f_out_mhz and the fit's
    preset, from window (n_win windows of 10 reference cycles); the ladder and lol_before_step over
    the closed run up to t_end."""
    half = corner.vdd / 2
    ref = measure.rising_edges(t, w["ref"], half)
    fb = measure.rising_edges(t, w["fb"], half)
    ck = measure.rising_edges(t, w["ckv"], half)
    w_start, w_end = window
    wins = np.linspace(w_start, w_end, n_win + 1)
    ok, offs, n_early, n_late = True, [], 0, 0
    for a, b in zip(wins[:-1], wins[1:]):
        ce = measure.count_error(ref, fb, (a, b))
        r, d = measure.pair_edges(ref, fb, (a, b))
        # what the logic reads: early at ref's falling edge (R14), the ladder and the code just before it
        e = at_edges(t, w["early"], r, T_SAMPLE) > half
        lvl = np.rint(at_edges(t, w["lvl"], r, T_SAMPLE))
        codes = at_edges(t, w["code"], r, T_SAMPLE)
        lock = at_edges(t, w["lock"], np.array([b]), -1e-9)[0] > half
        n_e, n_l = int(np.count_nonzero(e)), int(np.count_nonzero(~e))
        offs.append(d)
        print(f"# window {a * 1e6:.3f}-{b * 1e6:.3f} us: count error {ce}, early {n_e}, late {n_l}, "
              f"level {lvl.min():.0f} to {lvl.max():.0f}, mean offset {np.mean(d) * 1e12:.1f} ps, "
              f"code {codes.min():.0f} to {codes.max():.0f}, lock {int(lock)}", flush=True)
        n_early, n_late = n_early + n_e, n_late + n_l
        ok = (ok and ce == 0 and lvl.max() == 0
              and codes.min() >= RAIL_LSB and codes.max() <= 1023 - RAIL_LSB)
    # both signs over the whole window: the tracking limit cycle, about 17 cycles a reversal, shows
    # both only over 40 cycles or more (the design review, R21)
    ok = ok and n_early > 0 and n_late > 0
    d = np.concatenate(offs)
    print(f"# locked window {w_start * 1e6:.3f}-{w_end * 1e6:.3f} us, {len(d)} reference cycles: early {n_early}, "
          f"late {n_late}, mean offset {np.mean(d) * 1e12:.1f} ps", flush=True)
    phase_error = abs(np.mean(d)) * 1e12
    spur, f_out = measure.spur_dbc(ck, F_REF, (w_start, w_end))
    sel = (t >= w_start) & (t <= w_end)
    i_avg = np.trapezoid(w["ivdd"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    power = -i_avg * corner.vdd * 1e3
    blocks = {b: np.trapezoid(w[f"i_{b}"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * corner.vdd * 1e3 for b in PWR}
    print("# power by block over the locked window (mW): " + ", ".join(f"{b} {v:.3f}" for b, v in blocks.items())
          + f"; their sum {sum(blocks.values()):.3f} of {power:.3f}", flush=True)
    # the accumulator's value against the preset: the sigma-delta's mean code over the locked window
    mean_code = np.trapezoid(w["code"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    residual = mean_code - (code + frac / 256)
    # the proportional path's static current in lock, as vp's rest level against vcm (zero when the
    # PFD's balance and the BBPD's zero coincide)
    vp_rest = (np.trapezoid((w["vp"] - w["vcm"])[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    # the ladder over the whole closed run
    r_all = ref[(ref > t_close) & (ref < t_end - T_SAMPLE)]
    lvl_all = np.rint(at_edges(t, w["lvl"], r_all, T_SAMPLE))
    up = r_all[lvl_all > 0]
    settled = r_all[0] if len(up) == 0 else up[-1]
    print(f"# ladder: highest level {lvl_all.max():.0f}, last above the bottom at {settled * 1e6:.3f} us", flush=True)
    lol_before = int(np.max(w["lol"][(t > t_close) & (t < t_end)]) > half)
    emit("locked", 1 if ok else 0, "{:d}")
    emit("early_count", n_early, "{:d}")
    emit("late_count", n_late, "{:d}")
    emit("phase_error_ps", phase_error)
    emit("spur_dbc", spur)
    emit("power_mw", power)
    for b, v in blocks.items():
        emit(f"power_{b}_mw", v)
    emit("lol_before_step", lol_before, "{:d}")
    emit("residual_lsb", residual)
    emit("vp_rest_mv", vp_rest * 1e3)
    emit("f_out_mhz", f_out / 1e6)
    emit("fit_band", band, "{:d}")
    emit("fit_code", code, "{:d}")
    emit("fit_frac", frac, "{:d}")
    return float(np.mean(d))


def judge(corner, t_stop, band, code, frac):
    t, w = read_run(corner, t_stop)
    lock_figures(corner, t, w, (T_STEP - T_WIN, T_STEP), N_WIN, T_CLOSE, T_STEP, band, code, frac)
    half = corner.vdd / 2
    ref = measure.rising_edges(t, w["ref"], half)
    fb = measure.rising_edges(t, w["fb"], half)
    # lol from the step to the end (R3)
    emit("lol_after_step", int(np.max(w["lol"][t >= T_STEP]) > half), "{:d}")
    # the step: the ref-to-fb offset at each reference edge from the first late one (ref switches to
    # its late copy in its low phase, 3/4 of a period after T_STEP), against its mean over the 10 before
    t_sw = T_STEP + 0.75 / F_REF
    r0, d0 = measure.pair_edges(ref, fb, (t_sw - 10.5 / F_REF, t_sw))
    r2, d2 = measure.pair_edges(ref, fb, (t_sw, t_stop))
    resp = (d2 - np.mean(d0[-10:])) * 1e12
    print(f"# step response (ps, fb offset change at each reference cycle after the {STEP_PS:g} ps ref step): "
          + " ".join(f"{x:.1f}" for x in resp[:STEP_CYCLES]), flush=True)
    return resp


def model_step(corner, band, code, frac, m=None):
    """The model's step response (model_bench.step_response at the preset, noise off) over STEP_CYCLES
    reference cycles, in its own folder; None when the model has no such function or its run failed."""
    try:
        import model_bench
    except ImportError:
        return None
    if not hasattr(model_bench, "step_response"):
        return None
    # the model's runs in a folder of their own (it compiles its own hk_ctrl_cosim.vvp)
    mc = copy.copy(corner)
    mc.dir = os.path.join(corner.dir, "model_step")
    os.makedirs(mc.dir, exist_ok=True)
    t0 = time.time()
    try:
        mr = np.asarray(model_bench.step_response(mc, band, code, frac, STEP_CYCLES, m=m), dtype=float)
    except (BenchError, cosim.CosimError) as e:
        # the row then reads "no value", a failure of step_match alone, and the loop's figures stand
        print(f"# step_match: the model's step response failed: {e}", flush=True)
        return None
    print(f"# model's step response: {time.time() - t0:.0f} s", flush=True)
    return mr


def compare_steps(mr, resp):
    """step_match_pct: the largest difference of the model's and the transistors' step responses over
    the first STEP_CYCLES reference cycles, in % of the step; None without the model's."""
    if mr is None:
        return None
    n = min(len(mr), len(resp), STEP_CYCLES)
    if n < STEP_CYCLES:
        raise BenchError(f"step_match: {len(mr)} model and {len(resp)} transistor cycles, {STEP_CYCLES} needed")
    print("# step response of the model (ps): " + " ".join(f"{x:.1f}" for x in mr[:n]), flush=True)
    pct = 100 * np.max(np.abs(mr[:n] - resp[:n])) / STEP_PS
    emit("step_match_pct", pct)
    return pct


def step_match(corner, band, code, frac, resp, m=None):
    """step_match_pct: the model's step response (model_bench, branch model) against the transistors'
    over the first STEP_CYCLES reference cycles, in % of the step. None when the model has no such
    function yet; printed only when it has."""
    return compare_steps(model_step(corner, band, code, frac, m=m), resp)


def start_run(corner, band, code, behav):
    """The whole deck at band and code without ref: open loop until T_CLOSE, then closed with no ref
    edge. Returns (f in MHz, open loop; prop_en's rise; the fb edges). f is N over the mean fb period
    between the first and last fb edges in T_OL_WIN: whole divider cycles, so the prescaler's
    pattern in the ring's period does not alias into it."""
    name = f"start_d{code}"
    run_ngspice(corner, name, loop_deck(corner, band, code, 0, behav, T_FIRST, 1.0, name + ".txt"),
                tolerate=boot_reversal(T_CLOSE + T_REF0))
    t, w = measure.read_wrdata(os.path.join(corner.dir, name + ".txt"), WAVES)
    half = corner.vdd / 2
    fb = measure.rising_edges(t, w["fb"], half)
    win = fb[(fb >= T_OL_WIN[0]) & (fb <= T_OL_WIN[1])]
    if len(win) < 2:
        raise BenchError(f"open-loop check: {len(win)} fb edges in {T_OL_WIN[0] * 1e9:g} to {T_OL_WIN[1] * 1e9:g} ns")
    f = corner.ndiv * (len(win) - 1) / (win[-1] - win[0]) / 1e6
    pe = measure.rising_edges(t, w["prop_en"], half)
    pe = pe[pe > T_CLOSE - 1e-9]
    if len(pe) == 0:
        raise BenchError(f"prop_en did not rise after the loop closed, by {T_FIRST * 1e9:g} ns")
    return f, float(pe[0]), fb


def lock_code(corner, band, code, slope, behav):
    """The fit's code checked on the whole deck open loop (its VCO runs with the real loads and the
    real step pattern of the deck, which the fit's VCO-only deck lacks, doc/notes/loop-fit-numerics.md)
    and corrected to a code and a fraction (FRAC, 1/256 LSB): along the fit's slope from one run, or
    along the secant of two when the first correction exceeds OL_AGAIN codes; then the fraction
    between runs at the two codes that bracket the result (the DAC's own step). The run nearest the
    result gives the start: ref's first edge goes on the first fb edge after prop_en rises, that
    edge's time scaled by the frequency's change from the run's code to the corrected one."""
    target = corner.ndiv * F_REF / 1e6
    runs = {}
    x = float(code)
    for _ in range(OL_STEPS):
        c = int(round(x))
        if c in runs:
            break
        runs[c] = start_run(corner, band, c, behav)
        pts = sorted((k, v[0]) for k, v in runs.items())
        s_ = slope
        if len(pts) >= 2:
            (d0, f0), (d1, f1) = pts[0], pts[-1]
            sec = (f1 - f0) / (d1 - d0)
            if 0.5 * slope <= sec <= 2 * slope:
                s_ = sec
        near = min(pts, key=lambda p: abs(p[1] - target))
        x = min(1023.0, max(0.0, near[0] + (target - near[1]) / s_))
        print(f"# open-loop check on the whole deck: code {c}: {runs[c][0]:.3f} MHz; "
              f"{s_:.4f} MHz a code; lock code {x:.2f}", flush=True)
        if abs(x - c) <= OL_AGAIN:
            break
    # the fraction between the two codes that bracket the lock code, each run on the whole deck: the
    # DAC's own step there, not the secant of codes further apart (its DNL moved the preset by up to
    # a fraction of an LSB)
    d = min(1022, max(0, int(math.floor(x))))
    for c in (d, d + 1):
        if c not in runs:
            runs[c] = start_run(corner, band, c, behav)
            print(f"# open-loop check on the whole deck: code {c}: {runs[c][0]:.3f} MHz", flush=True)
    f0, f1 = runs[d][0], runs[d + 1][0]
    if f1 > f0 and f0 - 0.5 * (f1 - f0) <= target <= f1 + 0.5 * (f1 - f0):
        s_ = f1 - f0
        x = d + (target - f0) / s_
        print(f"# lock code between {d} and {d + 1}: {s_:.4f} MHz a code there; lock code {x:.2f}", flush=True)
    d = int(math.floor(x))
    frac = int(round((x - d) * 256))
    if frac == 256:
        d, frac = d + 1, 0
    c = min(runs, key=lambda k: abs(k - x))
    f, pe, fb = runs[c]
    # until the loop closes the DAC holds the integer code (hk_integ loads it in open loop)
    f_new = f + (d - c) * s_
    fb = fb[fb > pe]
    if len(fb) == 0:
        raise BenchError(f"no fb edge after prop_en in the first {T_FIRST * 1e9:g} ns")
    t_ref0 = float(fb[0]) * f / f_new
    if t_ref0 <= pe + 0.2e-9:
        t_ref0 = float(fb[0])
    print(f"# lock code {d} + {frac}/256; prop_en at {pe * 1e9:.3f} ns, ref's first edge at "
          f"{t_ref0 * 1e9:.3f} ns", flush=True)
    return d, frac, pe, t_ref0, x


def timed(f, *a):
    t0 = time.time()
    f(*a)
    return time.time() - t0


def single_run(corner, argv, sims):
    """The single run of the development options (benches/loop_bench.py makes the two runs)."""
    common.SLOTS = threading.BoundedSemaphore(sims)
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
    print(f"# fit: band {band}, predicted lock code {code}, {slope:.4f} MHz a code ({time.time() - t0:.0f} s)", flush=True)
    # the drift pair (R13) is a VCO-only deck of its own files: it runs beside the open-loop check
    drift_run = None
    if corner.name in DRIFT_CORNERS:
        drift_run = concurrent.futures.ThreadPoolExecutor(max_workers=1).submit(
            timed, drift, corner, band, code, behav)
    t1 = time.time()
    try:
        code, frac, pe, t_ref0, x = lock_code(corner, band, code, slope, behav)
        print(f"# open-loop check: {time.time() - t1:.0f} s", flush=True)
        if drift_run is not None:
            print(f"# drift runs: {drift_run.result():.0f} s", flush=True)
        t1 = time.time()
        run_ngspice(corner, "loop", loop_deck(corner, band, code, frac, behav, t_stop, t_ref0),
                    tolerate=boot_reversal(t_ref0))
    except cosim.CosimError as e:
        raise BenchError(str(e))
    print(f"# transistor loop: {time.time() - t1:.0f} s for {t_stop * 1e6:.2f} us", flush=True)
    # an fb edge between prop_en's rise and ref's first edge would hold dn on until ref came
    t, w = measure.read_wrdata(os.path.join(corner.dir, "loop_waves.txt"), WAVES)
    half = corner.vdd / 2
    pe_run = measure.rising_edges(t, w["prop_en"], half)
    pe_run = pe_run[pe_run > T_CLOSE - 1e-9]
    fb = measure.rising_edges(t, w["fb"], half)
    if len(pe_run) == 0 or np.any((fb > pe_run[0]) & (fb < t_ref0 - 0.5e-9)):
        raise BenchError("the phase-aligned start failed: an fb edge came between prop_en and ref's first edge")
    resp = judge(corner, t_stop, band, code, frac)
    step_match(corner, band, code, frac, resp)
