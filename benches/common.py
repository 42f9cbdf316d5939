"""Every failure of a deck (exit code, error line, a measure a figure needs) raises BenchError."""
import contextlib, math, os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(RuntimeError):
    pass


# a bench that runs decks side by side sets this to a semaphore: ngspice runs at most that many at once
SLOTS = None
# the model bench's runs yield to the loop bench's transistor decks, which have the least room
# under their cap when the two benches share the machine (set by model_bench.run)
NICE = []


class Corner:
    """The run's conditions, as signoff passes them (SIGNOFF_*)."""

    def __init__(self):
        e = os.environ
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not e.get(k)]
        if missing:
            raise BenchError("not run by signoff: %s unset (use `signoff sim signoff/haakclk.toml BENCH --corner tt`)"
                             % ", ".join(missing))
        self.name = e.get("SIGNOFF_CORNER", "tt")
        self.process = e.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(e.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(e.get("SIGNOFF_TEMP", "27"))
        self.dir = e["SIGNOFF_DIR"]
        self.header = e["SIGNOFF_HEADER"]
        self.netlist = parallel_merged(e["SIGNOFF_NETLIST"], self.dir)
        self.ndiv = int(float(e.get("SIGNOFF_NDIV", "16")))
        self.seed = e.get("SIGNOFF_SEED") or "1"

    def preamble(self, title, afe=False):
        """Title, models, cells (and the wiring level hk_afe) for a deck of this corner."""
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        if afe:
            lines.append(f".include {os.path.join(ROOT, 'spice', 'hk_afe.spice')}")
        lines.append(f".temp {self.temp:g}")
        return "\n".join(lines) + "\n"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if m is None:
        raise BenchError(f"not a number: {text}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def parallel_merged(netlist, folder):
    """The netlist with each extracted cell's parallel transistors as one instance with m = n.

    Magic lists every drawn finger and unit; devices on the same four nets with the same model, w and
    l are one device of m = n, their junction areas and perimeters the group's mean (the junction's
    charge is linear in both, so the sum holds). Schematic cells, which carry their own m, are left
    as they are. The drawn core's 437 transistors become 172, and its decks run about twice as fast."""
    text = open(netlist).read()
    if "extracted by" not in text:
        return netlist
    out, extracted, groups, order = [], False, {}, []

    def flush():
        for key in order:
            insts = groups[key]
            name, nets, model, par = insts[0]
            if len(insts) > 1:
                for k, swap in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
                    if k in par:
                        # a device drawn the other way round brings its source's junction to the drain
                        par[k] = f"{sum(spice_number(i[3][k if i[1][0] == nets[0] else swap]) for i in insts) / len(insts):.6g}"
                par["m"] = str(sum(int(float(i[3].get("m", "1"))) for i in insts))
            out.append(" ".join([name, *nets, model] + [f"{k}={v}" for k, v in par.items()]))
        groups.clear()
        order.clear()

    for line in re.sub(r"\n\+", " ", text).splitlines():
        low = line.strip().lower()
        if low.startswith("*") and "extracted by" in low:
            extracted = True
        elif low.startswith(".ends"):
            flush()
            extracted = False
        if extracted and low.startswith("x"):
            t = line.split()
            if len(t) > 5 and re.match(r"sky130_fd_pr__[np]fet", t[5]) and all("=" in x for x in t[6:]):
                par = dict(x.split("=", 1) for x in t[6:])
                d, g, s_, b = t[1:5]
                key = (tuple(sorted((d, s_))), g, b, t[5], par.get("w"), par.get("l"), par.get("nf", "1"))
                if key not in groups:
                    order.append(key)
                    groups[key] = []
                groups[key].append((t[0], t[1:5], t[5], par))
                continue
        out.append(line)
    path = os.path.join(folder, "cells_merged.spice")
    with open(path, "w") as fh:
        fh.write("* the netlist under test with each extracted cell's parallel transistors merged "
                 "(benches/common.py, parallel_merged)\n" + "\n".join(out) + "\n")
    return path


ERROR_RE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|no such vector|"
                      r"could not find|unknown subckt|failed!", re.I)
FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def ngspice(corner, sp, log):
    try:
        with SLOTS if SLOTS is not None else contextlib.nullcontext():
            r = subprocess.run(NICE + ["ngspice", "-b", sp], cwd=corner.dir, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    out = r.stdout + r.stderr
    with open(log, "w") as fh:
        fh.write(out)
    return r, out


def run_ngspice(corner, name, deck, may_fail=(), tolerate=None):
    """Write deck to $SIGNOFF_DIR/name.sp, run it in batch mode, return its output as text.

    Lines naming a measure listed in may_fail are tolerated, and lines for which tolerate(line) is
    true (a caller's own judgement of a known message); any other error fails the bench."""
    sp = os.path.join(corner.dir, name + ".sp")
    log = os.path.join(corner.dir, name + ".log")
    with open(sp, "w") as fh:
        fh.write(deck)
    r, out = ngspice(corner, sp, log)
    # a deck that stops at its initial timepoint under KLU runs once more on Sparse, and says so: the
    # bias bench's start-up (doc/notes/bias-klu.md), and once the open-loop check at ss, code 915,
    # under a load of 25, whose deck then ran through as it was (doc/notes/loop-initial-timepoint.md)
    if (r.returncode != 0 and re.search(r"timestep too small; initial timepoint", out, re.I)
            and re.search(r"^\.options\b.*\bklu\b", deck, re.M | re.I)):
        os.replace(log, os.path.join(corner.dir, name + ".klu.log"))
        deck = re.sub(r"^(\.options\b.*?)\s+klu\b", r"\1", deck, flags=re.M | re.I)
        with open(sp, "w") as fh:
            fh.write(deck)
        print(f"# {name}: stopped at its initial timepoint under KLU ({name}.klu.log); run again on Sparse", flush=True)
        r, out = ngspice(corner, sp, log)
    if r.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {r.returncode}; see {log}")
    # a singular matrix in the first Newton iterations of the operating point, which gmin or
    # source stepping then resolved, is a warning of the solver's path, not a failed simulation
    op_recovered = re.search(r"(gmin|source) stepping completed", out, re.I) is not None
    bad = [l for l in out.splitlines() if ERROR_RE.search(l)
           and not any(m in l for m in may_fail)
           and "no compatibility mode" not in l.lower()
           and not (op_recovered and l.strip().lower().startswith("warning: singular matrix"))
           and not (tolerate is not None and tolerate(l))]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()}  (see {log})")
    return out


def figures(text):
    """Every 'name = number' line of an ngspice output, as floats."""
    d = {}
    for line in text.splitlines():
        m = FIG_RE.match(line)
        if m:
            d[m.group(1).lower()] = float(m.group(2))
    return d


def need(figs, *names):
    """The named figures, each finite, or BenchError."""
    out = []
    for n in names:
        v = figs.get(n.lower())
        if v is None or not math.isfinite(v):
            raise BenchError(f"measure {n} gave no value")
        out.append(v)
    return out if len(out) > 1 else out[0]


def emit(name, value, fmt="{:.4g}"):
    """Print one figure for signoff."""
    print(f"{name} = {fmt.format(value)}", flush=True)
