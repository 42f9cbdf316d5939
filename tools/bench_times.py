#!/usr/bin/env python3
"""A run's time spans its first file (a command bench's header, a deck bench's deck) to its newest, the log."""
import os, sys


def main(report):
    spec = os.path.join(os.path.dirname(report), "spec")
    if not os.path.isdir(spec):
        print(f"bench_times: no run folder {spec}", file=sys.stderr)
        return 1
    total, rows = 0.0, []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            heads = [os.path.join(rdir, f) for f in ("header.spice", "run.sp")]
            heads = [h for h in heads if os.path.isfile(h)]
            if not heads:
                continue
            files = [os.path.join(dp, f) for dp, _, fs in os.walk(rdir) for f in fs]
            span = max(os.path.getmtime(f) for f in files) - min(os.path.getmtime(h) for h in heads)
            rows.append((bench, run, span))
            total += span
    if not rows:
        print("bench_times: no bench runs found", file=sys.stderr)
        return 1
    for bench, run, span in rows:
        print(f"{bench:8s} {run:28s} {span / 60:6.2f} min")
    print(f"{'all':8s} {'(one thread each, summed)':28s} {total / 60:6.2f} core-min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/haakclk/report.json"))
