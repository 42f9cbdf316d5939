"""A ring node's wiring capacitance: every extracted capacitor that touches it, to any net, and the part to its complement."""
import sys

RING = [f"{r}{i}{p}" for r in "ab" for i in "123" for p in "pn"]

path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/hk_vco_core.spice"
total, pair, wiring = {n: 0.0 for n in RING}, {n: 0.0 for n in RING}, 0.0
with open(path) as f:
    for line in f:
        if not line.startswith("C"):
            continue
        _, a, b, v = line.split()[:4]
        c = float(v) * 1e15
        wiring += c
        for n, m in ((a, b), (b, a)):
            if n in total:
                total[n] += c
                if m == n[:2] + ("n" if n[2] == "p" else "p"):
                    pair[n] += c
if wiring == 0.0:
    sys.exit(f"{path}: no extracted capacitor")
print(f"wiring {wiring:.1f} fF")
print("node  total_fF  to_complement_fF")
for n in RING:
    print(f"{n:5} {total[n]:8.2f}  {pair[n]:8.2f}")
