#!/usr/bin/env python3
"""usage: python3 rtl/tests/run.py (signoff's bench logic). A bench's header may name more files:
'// run.py: sources PATH...' and '// run.py: include DIR...'."""
import glob, os, re, shutil, subprocess, sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
DIRECTIVE_RE = re.compile(r"^// run\.py: (sources|include) (.+)$", re.M)
RESULT_RE = re.compile(r"^(\w+): checks = (\d+) failures = (\d+)\s*$", re.M)


def out_dir():
    base = os.environ.get("SIGNOFF_DIR")
    d = os.path.join(base, "rtl-tests") if base else os.path.join(ROOT, "build", "rtl-tests")
    os.makedirs(d, exist_ok=True)
    return d


def run_bench(tb, sources, work):
    """Compile and run one bench; return (failures, note). failures is None when it gave no result."""
    name = os.path.splitext(os.path.basename(tb))[0]
    vvp_file = os.path.join(work, name + ".vvp")
    log = os.path.join(work, name + ".log")
    extra, incs = [], []
    for m in DIRECTIVE_RE.finditer(open(tb).read()):
        paths = [os.path.join(ROOT, p) for p in m.group(2).split()]
        (extra if m.group(1) == "sources" else incs).extend(paths)
    cmd = (["iverilog", "-g2012", "-s", name, "-o", vvp_file, '-DHK_ROOT="%s"' % ROOT] + ["-I" + d for d in incs]
           + [tb] + extra + sources)
    c = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write("$ " + " ".join(cmd) + "\n" + c.stdout + c.stderr)
    if c.returncode != 0:
        return None, "compile failed (exit %d): %s" % (c.returncode, (c.stderr.strip().splitlines() or ["?"])[-1])
    r = subprocess.run(["vvp", "-n", vvp_file], cwd=work, capture_output=True, text=True)
    with open(log, "a") as f:
        f.write("$ vvp -n %s\n%s%s" % (vvp_file, r.stdout, r.stderr))
    sys.stdout.write("".join("    " + l + "\n" for l in r.stdout.splitlines()
                             if not RESULT_RE.match(l + "\n")))
    if r.returncode != 0:
        return None, "simulation exited with %d" % r.returncode
    found = [m for m in RESULT_RE.finditer(r.stdout) if m.group(1) == name]
    if len(found) != 1:
        return None, "no result line (expected one '%s: checks = C failures = F')" % name
    checks, fails = int(found[0].group(2)), int(found[0].group(3))
    if checks == 0:
        return None, "ran no checks"
    return fails, "%d checks, %d failed" % (checks, fails)


def main():
    missing = [t for t in ("iverilog", "vvp") if shutil.which(t) is None]
    if missing:
        print("run.py: tool missing: %s" % ", ".join(missing), file=sys.stderr)
        print("failures = 1")
        return 1
    benches = sorted(glob.glob(os.path.join(HERE, "tb_*.sv")))
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not benches or not sources:
        print("run.py: no benches or no sources found", file=sys.stderr)
        print("failures = 1")
        return 1
    work = out_dir()
    total, broken = 0, 0
    for tb in benches:
        name = os.path.splitext(os.path.basename(tb))[0]
        print("%s:" % name, flush=True)
        fails, note = run_bench(tb, sources, work)
        if fails is None:
            broken += 1
            total += 1
            print("%s: NO RESULT, %s (log %s)" % (name, note, os.path.join(work, name + ".log")), flush=True)
        else:
            total += fails
            print("%s: %s" % (name, "pass" if fails == 0 else "FAIL") + ", " + note, flush=True)
    print("failures = %d" % total, flush=True)
    if broken:
        print("run.py: %d bench(es) gave no result" % broken, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
