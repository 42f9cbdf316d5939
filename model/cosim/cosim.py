#!/usr/bin/env python3
"""hk_ctrl in ngspice's d_cosim (Icarus Verilog through ivlng): set-up for the loop, model and dcc benches.

    write_init(folder, regs)   writes folder/hk_ctrl_init.vh, the APB writes the wrapper makes at boot
    compile(folder, regs)      writes it and compiles folder/hk_ctrl_cosim.vvp; raises CosimError
    netlist(...)               the deck's lines: input bridges, the d_cosim instance, output bridges
    smoke(folder)              compiles and runs smoke.sp there, checks the DAC code against early

The same logic under Verilator (hk_ctrl_vl.sv), called only at the deck's input events:
    build_vl(folder)           builds folder/hk_ctrl_vl.so with ngspice's vlnggen, once a run
    write_mem(folder, regs)    writes folder/hk_ctrl_init.mem, which that build reads at each deck's start
    netlist(..., so=path)      the deck's lines for it

    python3 model/cosim/cosim.py smoke [--vl] [FOLDER]   (default $SIGNOFF_DIR/cosim-smoke, else build/cosim-smoke)

regs is a dict of register values by name: NDIV (10..16), BAND (0..15), FRAC (0..255, the accumulator's
fraction in 1/256 LSB, taken with the next DAC write), DAC (0..1023; written as DACH then DACL, which
presets the accumulator), DCC (0..255), GEAR (gear(start, k)), CTRL (ctrl(...)). The writes go in that
order whatever the dict's order, CTRL last, so that enable follows the presets.
ngspice must run with the folder as its working directory (the model line names the vvp by its
file name): see hk_ctrl_cosim.sv for the boot and the port order.
"""
import glob, os, re, shutil, subprocess, sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
WRAPPER = os.path.join(HERE, "hk_ctrl_cosim.sv")
VVP = "hk_ctrl_cosim.vvp"
INIT = "hk_ctrl_init.vh"
VL_WRAPPER = os.path.join(HERE, "hk_ctrl_vl.sv")
APB_TASKS = "hk_apb_tasks.svh"   # the APB tasks both wrappers include
VL_SO = "hk_ctrl_vl.so"
MEM = "hk_ctrl_init.mem"

ADDR = {"CTRL": 0x0, "NDIV": 0x1, "BAND": 0x2, "DACH": 0x3, "DACL": 0x4, "DCC": 0x5, "GEAR": 0x6,
        "FRAC": 0xC}
ORDER = ("NDIV", "BAND", "FRAC", "DAC", "DCC", "GEAR", "CTRL")
START_ACQ, START_TRACK, START_HOLD, START_FLAT = 0, 1, 2, 3

IN_PORTS = ["clk_ref", "rst_n", "fb", "early", "cmp"]
OUT_PORTS = (["bias_en", "prop_en"] + ["band%d" % i for i in (3, 2, 1, 0)]
             + ["t%d" % i for i in range(14, -1, -1)] + ["b%d" % i for i in range(5, -1, -1)]
             + ["p1", "p0", "s"] + ["d%d" % i for i in range(7, -1, -1)] + ["dcd_clk", "lock", "lol", "vco_byp"]
             + ["lvl2", "lvl1", "lvl0"])
# hk_ctrl_vl's output vectors, most significant bit first
VL_OUTS = {"dctl": ["bias_en", "prop_en", "band3", "band2", "band1", "band0", "lock", "lol", "vco_byp",
                    "lvl2", "lvl1", "lvl0", "p1", "p0", "s", "dcd_clk"],
           "ddac": ["t%d" % i for i in range(14, -1, -1)] + ["b%d" % i for i in range(5, -1, -1)]
                   + ["d%d" % i for i in range(7, -1, -1)],
           "dcode": ["c%d" % i for i in range(9, -1, -1)]}


class CosimError(RuntimeError):
    pass


def gear(start=START_ACQ, k=2):
    """GEAR register value: start = START_ACQ (the acquisition ladder from its top), START_TRACK (the
    tracking ladder from its bottom: the warm start), START_HOLD (no step) or START_FLAT (tracking at
    k/1024 LSB, no ladder rise: tests only); k the tracking numerator (0..15)."""
    if start not in (0, 1, 2, 3) or not 0 <= k <= 15:
        raise ValueError("start %r, k %r out of range" % (start, k))
    return (start << 4) | k


def ctrl(enable=True, auto_band=False, relock=False, dcc_en=False, open_loop=False):
    """CTRL register value (bits: enable, auto band, relock on loss, DCC enable, open loop)."""
    return int(enable) | int(auto_band) << 1 | int(relock) << 2 | int(dcc_en) << 3 | int(open_loop) << 4


LIMITS = {"NDIV": (10, 16), "BAND": (0, 15), "FRAC": (0, 255), "DAC": (0, 1023), "DCC": (0, 255), "GEAR": (0, 63),
          "CTRL": (0, 31)}


def writes(regs):
    """The (address, value, comment) list for a dict of register values, in the order of ORDER."""
    unknown = set(regs) - set(ORDER)
    if unknown:
        raise ValueError("unknown register(s) %s; known: %s" % (", ".join(sorted(unknown)), ", ".join(ORDER)))
    out = []
    for name in ORDER:
        if name not in regs:
            continue
        v = regs[name]
        lo, hi = LIMITS[name]
        if not isinstance(v, int) or not lo <= v <= hi:
            raise ValueError("%s = %r outside %d..%d" % (name, v, lo, hi))
        if name == "DAC":
            out.append((ADDR["DACH"], v >> 8, "DAC %d, D[9:8]" % v))
            out.append((ADDR["DACL"], v & 0xFF, "DAC %d, D[7:0]: presets the accumulator" % v))
        else:
            out.append((ADDR[name], v, ("%s 0x%02X" if name in ("GEAR", "CTRL") else "%s %d") % (name, v)))
    if "FRAC" in regs and "DAC" not in regs:
        raise ValueError("FRAC is taken into the accumulator only by a DAC write: give DAC too")
    return out


def write_init(folder, regs, close_after_ps=None, then=None, after_reset=False):
    """Write folder/hk_ctrl_init.vh from a dict of register values; return its path. With
    close_after_ps, CTRL must be in open loop: the boot then pauses that long, writes the registers
    in then (if any), and writes CTRL again with the open-loop bit cleared (the loop closes; the
    acquisition schedule starts from there). With after_reset, the boot makes no write and the
    writes follow the deck's own rst_n rise, on clk_ref, as an SoC makes them."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, INIT)
    if after_reset and close_after_ps is not None:
        raise ValueError("after_reset takes no close_after_ps")
    lines = ["// generated by model/cosim/cosim.py: APB writes that hk_ctrl_cosim makes after reset, in order"]
    body = ["`HK_WRITE(4'h%X, 8'h%02X)   // %s" % (a, v, c) for a, v, c in writes(regs)]
    lines += ["if (!boot) begin"] + body + ["end"] if after_reset else body
    if then and close_after_ps is None:
        raise ValueError("then needs close_after_ps")
    if close_after_ps is not None:
        c = regs.get("CTRL", 0)
        if not c & 0x10:
            raise ValueError("close_after_ps needs CTRL in open loop")
        lines += ["`HK_DELAY(%d)   // the VCO settles open loop" % int(close_after_ps)]
        lines += ["`HK_WRITE(4'h%X, 8'h%02X)   // %s" % (a, v, c) for a, v, c in writes(then or {})]
        lines += ["`HK_WRITE(4'h0, 8'h%02X)   // CTRL 0x%02X: the loop closes" % (c & ~0x10, c & ~0x10)]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def compile(folder, regs=None, close_after_ps=None, then=None, after_reset=False):
    """Compile the wrapper and hk_ctrl into folder/hk_ctrl_cosim.vvp (writing hk_ctrl_init.vh first when
    regs is given, else using the one already there). Return the vvp's path; raise CosimError on failure."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    if regs is not None:
        write_init(folder, regs, close_after_ps, then, after_reset)
    if not os.path.isfile(os.path.join(folder, INIT)):
        raise CosimError("%s missing in %s" % (INIT, folder))
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog not found")
    out = os.path.join(folder, VVP)
    if os.path.exists(out):
        os.remove(out)
    rtl = rtl_files()
    # the wrapper first: its `timescale 1ps/1ps then covers the rtl files, which have none
    cmd = ["iverilog", "-g2012", "-s", "hk_ctrl_cosim", "-I", folder, "-I", HERE, "-o", out, WRAPPER] + rtl
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(out):
        raise CosimError("iverilog failed (exit %d): %s\n%s" % (r.returncode, " ".join(cmd), r.stderr.strip()))
    return out


def rtl_files():
    # hk_ctrl and its blocks; the behavioural front end and the SoC top are not the logic's
    rtl = sorted(f for f in glob.glob(os.path.join(ROOT, "rtl", "*.sv"))
                 if os.path.basename(f) not in ("hk_afe_model.sv", "hk_pll.sv"))
    if not rtl:
        raise CosimError("no rtl/*.sv under %s" % ROOT)
    return rtl


def write_mem(folder, regs, close_after_ps=None):
    """Write folder/hk_ctrl_init.mem, hk_ctrl_vl's boot: one word a step, op in bits 31:28 (1 an APB
    write of address 11:8 and data 7:0, 2 a pause of 27:0 ps), then 0."""
    os.makedirs(folder, exist_ok=True)
    words = ["%08X" % (1 << 28 | a << 8 | v) for a, v, _ in writes(regs)]
    if close_after_ps is not None:
        c = regs.get("CTRL", 0)
        if not c & 0x10:
            raise ValueError("close_after_ps needs CTRL in open loop")
        words += ["%08X" % (2 << 28 | int(close_after_ps)), "%08X" % (1 << 28 | (c & ~0x10))]
    path = os.path.join(folder, MEM)
    with open(path, "w") as f:
        f.write("// generated by model/cosim/cosim.py: hk_ctrl_vl's boot, op 1 write, 2 pause\n")
        f.write("\n".join(words + ["00000000"]) + "\n")
    return path


def build_vl(folder):
    """Build hk_ctrl_vl and hk_ctrl into folder/hk_ctrl_vl.so with ngspice's vlnggen (Verilator, --timing
    for the boot's clock); return the .so's path and its output vectors in the shim's order. The build
    passes no -march: the compiler's defaults serve on every host."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise CosimError("%s not found" % tool)
    # vlnggen names its output after the first .v file and refuses a folder holding an inputs.h
    top = os.path.join(folder, "hk_ctrl_vl.v")
    shutil.copy(VL_WRAPPER, top)
    shutil.copy(os.path.join(HERE, APB_TASKS), folder)
    so = os.path.join(folder, VL_SO)
    if os.path.exists(so):
        os.remove(so)
    cmd = ["ngspice", "--", "vlnggen", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
           "--top-module", "hk_ctrl_vl", "hk_ctrl_vl.v"] + rtl_files()
    r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, "vlnggen.log"), "w") as f:
        f.write(log)
    if "march" in log:
        raise CosimError("the Verilator build names -march (see %s)" % os.path.join(folder, "vlnggen.log"))
    if r.returncode != 0 or not os.path.isfile(so) or re.search(r"%Error", log):
        raise CosimError("vlnggen failed (see %s)" % os.path.join(folder, "vlnggen.log"))
    order = []
    for line in open(os.path.join(folder, "hk_ctrl_vl_obj_dir", "outputs.h")):
        m = re.match(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", line.strip())
        if m:
            name, msb, lsb = m.group(1), int(m.group(2)), int(m.group(3))
            if name not in VL_OUTS or msb - lsb + 1 != len(VL_OUTS[name]):
                raise CosimError("hk_ctrl_vl's outputs.h: unexpected vector %s[%d:%d]" % (name, msb, lsb))
            order.append(name)
    if sorted(order) != sorted(VL_OUTS):
        raise CosimError("hk_ctrl_vl's outputs.h lists %s" % order)
    return so, order


def netlist(nodes=None, vdd=1.8, prefix="hk", vvp=VVP, so=None, bridged=None):
    """SPICE lines that put hk_ctrl into a deck: an adc_bridge on the 5 inputs, the d_cosim instance, a
    dac_bridge on the 45 outputs. nodes maps a port name (IN_PORTS, OUT_PORTS) to the deck's analog node;
    unmapped ports keep their own name. Every bridge and the d_cosim output have picosecond delays.
    so: (path, order) from build_vl, the Verilator build in place of Icarus; it adds the outputs c9..c0,
    the code the DAC's cells spell, and bridges only the outputs in bridged (default all but c9..c0)."""
    nodes = nodes or {}
    vl_ports = [p for v in VL_OUTS.values() for p in v]
    unknown = set(nodes) - set(IN_PORTS) - set(OUT_PORTS if so is None else vl_ports)
    if unknown:
        raise ValueError("unknown port(s): %s" % ", ".join(sorted(unknown)))
    ain = [nodes.get(p, p) for p in IN_PORTS]
    if so is not None:
        ports = [p for v in so[1] for p in VL_OUTS[v]]
        use = [p for p in ports if (p in bridged if bridged is not None else p in OUT_PORTS)]
        aout = [nodes.get(p, p) for p in use]
        din = ["%s_%s" % (prefix, p) for p in IN_PORTS]
        dout = ["%s_%s" % (prefix, p) for p in ports]
        half = vdd / 2
        return "\n".join([
            "* hk_ctrl (rtl/hk_ctrl.sv) in d_cosim under Verilator; inputs: %s" % " ".join(IN_PORTS),
            "a%s_in [%s] [%s] %s_adc" % (prefix, " ".join(ain), " ".join(din), prefix),
            "a%s_logic [%s]" % (prefix, " ".join(din)),
            "+ [%s] %s_logic" % (" ".join(dout), prefix),
            "a%s_out [%s]" % (prefix, " ".join("%s_%s" % (prefix, p) for p in use)),
            "+ [%s] %s_dac" % (" ".join(aout), prefix),
            ".model %s_adc adc_bridge in_low=%g in_high=%g rise_delay=10p fall_delay=10p" % (prefix, half, half),
            ".model %s_logic d_cosim simulation=\"%s\" delay=10p" % (prefix, so[0]),
            ".model %s_dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=20p t_fall=20p" % (prefix, vdd, half),
        ]) + "\n"
    aout = [nodes.get(p, p) for p in OUT_PORTS]
    din = ["%s_%s" % (prefix, p) for p in IN_PORTS]
    dout = ["%s_%s" % (prefix, p) for p in OUT_PORTS]
    half = vdd / 2
    return "\n".join([
        "* hk_ctrl (rtl/hk_ctrl.sv) in d_cosim; inputs: %s" % " ".join(IN_PORTS),
        "a%s_in [%s] [%s] %s_adc" % (prefix, " ".join(ain), " ".join(din), prefix),
        "a%s_logic [%s]" % (prefix, " ".join(din)),
        "+ [%s] %s_logic" % (" ".join(dout), prefix),
        "a%s_out [%s]" % (prefix, " ".join(dout)),
        "+ [%s] %s_dac" % (" ".join(aout), prefix),
        ".model %s_adc adc_bridge in_low=%g in_high=%g rise_delay=10p fall_delay=10p" % (prefix, half, half),
        ".model %s_logic d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=10p" % (prefix, vvp),
        ".model %s_dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=20p t_fall=20p" % (prefix, vdd, half),
    ]) + "\n"


# ---- smoke test: smoke.sp with a known early pattern ----

SMOKE_REGS = {"NDIV": 13, "BAND": 5, "DAC": 600, "DCC": 100, "GEAR": gear(START_ACQ, 2),
              "CTRL": ctrl(enable=True)}
VDD = 1.8                                 # smoke.sp: supply, the bridges' high level
T_REF0, T_REF = 10e-9, 20e-9              # smoke.sp: first rising ref edge, period
T_EARLY = (0.505e-6, 1.105e-6)            # smoke.sp: early is high between these times
T_MEAS = [5e-9, 0.1e-6, 0.5e-6, 0.8e-6, 1.1e-6, 1.2e-6, 1.6e-6, 2.0e-6]   # code_0 .. code_7


def ladder_codes(dn_seq, start_code, k=2, frac=0):
    """The (code, ladder level) that hk_integ holds after successive ref edges from the acquisition ladder's top (GEAR start 0:
    32 edges of hold, then the ramp), given the early samples dn_seq (one per edge): its equations, written again here."""
    acc, sd, level, acq, dwell, same, seen, last = (start_code << 12) | (frac << 4), 0, 7, True, 0, 0, False, 0
    settle, sd2, c2 = 32, 0, 0

    def mash(x):
        nonlocal sd, sd2, c2
        sd += x & 4095
        sd2 += sd & 4095
        code = min(1023, max(0, (x >> 12) + (sd >> 12) + (sd2 >> 12) - c2))
        c2 = sd2 >> 12
        sd &= 4095
        sd2 &= 4095
        return code

    out = []
    for dn in dn_seq:
        if settle:
            settle -= 1
            out.append((mash(acc), level))
            continue
        s = 4 * k if level == 0 else 4096 >> (7 - level)
        p = 0 if level == 0 else (2 * s if acq else 8 * s)
        top = (1 << 22) - 1
        acc = min(top, max(0, acc - s if dn else acc + s))
        x = min(top, max(0, acc - p if dn else acc + p))
        code = mash(x)
        rev = seen and dn != last
        raise_ = not rev and same == 31 and level != (7 if acq else 5)
        drop = rev and level != 0 and (not acq or dwell >= 8)
        seen, last = True, dn
        if raise_ or drop:
            if drop and level == 1:
                acq = False
            level += 1 if raise_ else -1
            dwell, same = 0, 0
        else:
            dwell = min(8, dwell + 1)
            same = 1 if rev else min(31, same + 1)
        out.append((code, level))
    return out


def expected(t, start=600):
    """(D, ladder level) at time t under SMOKE_REGS: the ladder from its top, early taken on the falling
    ref edge before each rising edge (early as at the boot before the first)."""
    edges = []
    j = 0
    while T_REF0 + j * T_REF < t:
        tf = T_REF0 + j * T_REF - T_REF / 2
        edges.append(1 if T_EARLY[0] < tf < T_EARLY[1] else 0)
        j += 1
    return ladder_codes(edges, start)[-1] if edges else (start, 7)


def run_smoke(folder, vl=False):
    """Compile, run smoke.sp in folder, return (measured dict, list of failure strings). vl: the
    Verilator build, its lines put into a copy of smoke.sp in place of Icarus's."""
    deck = os.path.join(HERE, "smoke.sp")
    text = open(deck).read()
    missing = [l for l in netlist().splitlines()[1:] if l not in text]
    if missing:
        return {}, ["smoke.sp no longer matches netlist(): %s" % missing[0]]
    if shutil.which("ngspice") is None:
        raise CosimError("ngspice not found")
    if vl:
        so = build_vl(folder)
        write_mem(folder, SMOKE_REGS)
        text = text.replace(netlist(), netlist(so=so))
        deck = os.path.join(folder, "smoke_vl.sp")
        with open(deck, "w") as f:
            f.write(text)
    else:
        compile(folder, SMOKE_REGS)
    r = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "smoke.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise CosimError("ngspice exited with %d (log %s)" % (r.returncode, os.path.join(folder, "smoke.log")))
    meas = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    fails = ["ngspice: " + l.strip() for l in (r.stdout + r.stderr).splitlines()
             if re.search(r"\berror\b", l, re.I)]
    boot = re.search(r"hk_ctrl_(?:cosim|vl): boot done at (\d+) ps, (\d+) writes, (\d+) refused", r.stdout)
    if not boot:
        fails.append("no boot line from the wrapper")
    else:
        if int(boot.group(3)) != 0:
            fails.append("%s writes refused" % boot.group(3))
        if int(boot.group(1)) * 1e-12 >= T_REF0:
            fails.append("boot ended at %s ps, after the first ref edge" % boot.group(1))
    for i, t in enumerate(T_MEAS):
        for name, want in zip(("code_%d" % i, "lvl_%d" % i), expected(t)):
            got = meas.get(name)
            if got is None:
                fails.append("%s (t = %g us) not measured" % (name, t * 1e6))
            elif round(got) != want or abs(got - want) > 0.01:
                fails.append("%s at %g us: %g, expected %d" % (name, t * 1e6, got, want))
    static = {"bias_en": VDD, "prop_en": VDD, "band": 5, "div_p": 1, "div_s": VDD, "dcc": 100, "flags": 0,
              "byp": 0}
    for name, want in static.items():
        got = meas.get("m_" + name)
        if got is None or abs(got - want) > 0.01:
            fails.append("%s = %s, expected %g" % (name, got, want))
    return meas, fails


def main(argv):
    if len(argv) < 2 or argv[1] != "smoke":
        print(__doc__, file=sys.stderr)
        return 2
    vl = "--vl" in argv
    argv = [a for a in argv if a != "--vl"]
    if len(argv) > 2:
        folder = argv[2]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.path.join(os.environ["SIGNOFF_DIR"], "cosim-smoke")
    else:
        folder = os.path.join(ROOT, "build", "cosim-smoke")
    try:
        meas, fails = run_smoke(folder, vl)
    except (CosimError, OSError) as e:
        print("cosim smoke: FAILED: %s" % e, file=sys.stderr)
        return 1
    for i, t in enumerate(T_MEAS):
        print("code at %5.3f us = %s, level %s (expected %d, %d)"
              % ((t * 1e6, meas.get("code_%d" % i), meas.get("lvl_%d" % i)) + expected(t)))
    for f in fails:
        print("  FAIL " + f)
    print("cosim smoke: %s" % ("pass" if not fails else "FAIL (%d)" % len(fails)))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
