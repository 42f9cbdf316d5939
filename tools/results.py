#!/usr/bin/env python3
"""Rows with no value say so, a known miss in its pending row's words; nothing is filled in."""
import csv, datetime, fnmatch, os, subprocess, sys, tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
SHEET_BEGIN, SHEET_END = "<!-- figures: begin -->", "<!-- figures: end -->"
# what each bench simulates
SOURCE = {"vco": "extracted core", "loop": "extracted core, schematics, RTL", "model": "model (extracted core's measurements)",
          "core": "extracted core", "logic": "RTL", "flow": "routed logic", "dcc": "schematics, RTL",
          "bias_loop": "schematic"}


def rows_of(config):
    with open(os.path.join(ROOT, config), "rb") as fh:
        cfg = tomllib.load(fh)
    rows = []
    inc = cfg.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        rows += rows_of(path)
    return rows + cfg.get("spec", [])


def pending_status(config, row):
    """A row with no value and a known miss: its pending row's first sentence, where that says 'not met'."""
    name = os.path.basename(config)[:-len(".toml")]
    with open(os.path.join(ROOT, "signoff", "pending")) as fh:
        for line in fh:
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            if fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
                first = reason.strip().split(". ")[0].rstrip(".")
                return first if first.startswith("not met") else None
    return None


def limit(r):
    if "min" in r and "max" in r:
        return f"{r['min']:g} to {r['max']:g}"
    if "min" in r:
        return f"≥ {r['min']:g}"
    if "max" in r:
        return f"≤ {r['max']:g}"
    return "reported"


def met(r, v):
    return ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])


def worst(r, vals):
    """The value nearest its limit (the lowest against a min, the highest against a max)."""
    if "max" in r and "min" not in r:
        return max(vals, key=lambda x: x[1])
    if "min" in r and "max" not in r:
        return min(vals, key=lambda x: x[1])
    if "min" in r:
        mid = (r["min"] + r["max"]) / 2
        return max(vals, key=lambda x: abs(x[1] - mid))
    return vals[0]


def values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"results: {path} not found (run `make test` first)")
    vals = {}
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            try:
                vals.setdefault(rec["row"], []).append((rec["where"], float(rec["value"]), rec["unit"]))
            except ValueError:
                raise SystemExit(f"results: unreadable value in {path}: {rec}")
    return path, vals


def table(config, vals):
    lines = ["| row | bench.figure | limit | worst | where | status |", "|---|---|---|---|---|---|"]
    for r in rows_of(config):
        v = vals.get(r["name"])
        kind = "stretch, " if r.get("stretch") else ""
        if not v:
            why = "its bench's log says why" if r.get("stretch") else "see signoff/pending"
            status = pending_status(config, r["name"]) or f"not measured: {why}"
            lines.append(f"| {r['name']} | {r['figure']} | {limit(r)} | — | — | {kind}{status} |")
            continue
        where, x, unit = worst(r, v)
        status = ("met" if met(r, x) else "not met") if ("min" in r or "max" in r) else "reported"
        if r.get("stretch") and status != "reported":
            status = "stretch, " + status
        lines.append(f"| {r['name']} | {r['figure']} | {limit(r)} {unit} | {x:.4g} | {where} | {status} |")
    return lines


def by_corner(config, vals):
    """The datasheet's table: each row's worst value at each corner, and what the bench simulates."""
    lines = ["| row | limit | tt | ss | ff | source |", "|---|---|---|---|---|---|"]
    for r in rows_of(config):
        v = vals.get(r["name"])
        bench = r["figure"].split(".")[0]
        src = SOURCE.get(bench, "schematic")
        if not v:
            why = "its bench's log" if r.get("stretch") else "signoff/pending"
            status = pending_status(config, r["name"]) or f"not measured ({why})"
            lines.append(f"| {r['name']} | {limit(r)} | — | — | — | {status} |")
            continue
        unit = v[0][2]
        cells = []
        for c in ("tt", "ss", "ff"):
            at = [x for x in v if x[0].split()[0] == c]
            if not at:
                cells.append("—")
                continue
            where, x, _ = worst(r, at)
            mark = "" if ("min" not in r and "max" not in r) or met(r, x) else " (not met)"
            cells.append(f"{x:.4g}{mark}")
        lines.append(f"| {r['name']} | {limit(r)} {unit} | " + " | ".join(cells) + f" | {src} |")
    return lines


def main(folder=os.path.join(ROOT, "build/signoff/haakclk"),
         core_folder=os.path.join(ROOT, "build/signoff/hk_vco_core"), run=None):
    path, vals = values(folder)
    _, core_vals = values(core_folder)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")
    run = run or (f"`signoff run signoff/haakclk.toml` and `signoff run signoff/hk_vco_core.toml` on commit {head}"
                  f"{' with local changes' if dirty else ''}, {when}")
    lines = [BEGIN, "",
             f"Generated by tools/results.py from {run}. Worst value over the corners and conditions"
             " that each row names. Every transistor figure simulates the drawn VCO core's C-only"
             " extraction (layout/hk_vco_core.py) with the other blocks' schematics.", ""]
    lines += table("signoff/haakclk.toml", vals)
    lines += ["", "The drawn core alone (signoff/hk_vco_core.toml: Magic DRC, netgen LVS, the bench core on its"
              " extraction):", ""]
    lines += table("signoff/hk_vco_core.toml", core_vals)
    lines += ["", END]
    readme = os.path.join(ROOT, "README.md")
    text = open(readme).read()
    if BEGIN not in text or END not in text:
        print("results: README.md has no results markers", file=sys.stderr)
        return 1
    a, b = text.index(BEGIN), text.index(END) + len(END)
    open(readme, "w").write(text[:a] + "\n".join(lines) + text[b:])
    print(f"results: README.md's table from {path} and {core_folder}")
    sheet = os.path.join(ROOT, "doc", "datasheet.md")
    text = open(sheet).read()
    if SHEET_BEGIN not in text or SHEET_END not in text:
        print("results: doc/datasheet.md has no figures markers", file=sys.stderr)
        return 1
    lines = [SHEET_BEGIN, "", f"Generated by tools/results.py from {run}. The worst value at each corner over"
             " the conditions that each row names (temperature, N, input); '(not met)' marks a value"
             " outside the limit.", ""]
    lines += by_corner("signoff/haakclk.toml", vals)
    lines += ["", "The drawn VCO core alone:", ""]
    lines += by_corner("signoff/hk_vco_core.toml", core_vals)
    lines += ["", SHEET_END]
    a, b = text.index(SHEET_BEGIN), text.index(SHEET_END) + len(SHEET_END)
    open(sheet, "w").write(text[:a] + "\n".join(lines) + text[b:])
    print(f"results: doc/datasheet.md's figures from {path} and {core_folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
