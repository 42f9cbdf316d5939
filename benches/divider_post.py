#!/usr/bin/env python3
import os
import sys

import numpy as np

# a period that holds a capture (the q rising edge inside ld) must be 2 (5 + p) + s of the bits at that
# capture; a bit that changes within WINDOW of it may be taken either way, never a mix of two settings
WINDOW = 0.15e-9   # s
SETTLE = 20e-9     # s: periods that start before this are the counter's start-up, not checked


def fail(msg):
    print(f"divider_post: {msg}", file=sys.stderr)
    sys.exit(1)


def edges(t, v, thr, rising):
    """Times where v crosses thr (linear interpolation), rising or falling."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < thr) & (b >= thr))[0] if rising else np.nonzero((a >= thr) & (b < thr))[0]
    return t[idx] + (thr - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def read(run, name, tstop):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), checked to reach tstop."""
    path = os.path.join(run, name)
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 1000 or data.shape[1] != len(names):
        fail(f"{path} has no usable waveform ({data.shape})")
    if abs(data[-1, 0] - tstop) > 1e-9:
        fail(f"{path}: the transient stopped at {data[-1, 0]:.3e} s, not at {tstop:.3e} s")
    return {n: data[:, i] for i, n in enumerate(names)}


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        par = open(os.path.join(run, "div_param.txt")).read().split()
        par = {k: float(v) for k, v in zip(par[0::2], par[1::2])}
        tck, tck2, vdd, t0 = par["tck"], par["tck2"], par["vdd"], par["t0"]
        col = read(run, "div_edges.txt", par["tstop"])
        col2 = read(run, "presc_edges.txt", par["tstop2"])
    except (OSError, KeyError, ValueError, IndexError) as err:
        fail(f"cannot read the deck's output in {run}: {err}")
    t = col["time"]
    thr = vdd / 2
    v = lambda n: col[f"v({n})"]

    # the divider at 800 MHz
    fb_r = edges(t, v("fb"), thr, True)
    fb_f = edges(t, v("fb"), thr, False)
    q_f = edges(t, v("q"), thr, False)
    q_r = edges(t, v("q"), thr, True)
    caps = q_r[np.interp(q_r, t, v("ld")) > thr]   # q rising edges inside an ld cycle
    bit_edges = [np.concatenate([edges(t, v(n), thr, True), edges(t, v(n), thr, False)])
                 for n in ("p0", "p1", "s")]
    near_change = lambda tc: any(np.any(np.abs(e - tc) < WINDOW) for e in bit_edges)

    def n_at(tc):
        p0, p1, s = (int(np.interp(tc, t, v(n)) > thr) for n in ("p0", "p1", "s"))
        return 2 * (5 + 2 * p1 + p0) + s

    errors, checked, near, highs, delays, seen = 0, 0, 0, [], [], []
    for a, b in zip(fb_r[:-1], fb_r[1:]):
        if a < SETTLE:
            continue
        checked += 1
        length = (b - a) / tck
        n_meas = int(round(length))
        c = caps[(caps > a) & (caps < b)]
        if len(c) != 1 or abs(length - n_meas) > 0.05:
            errors += 1
            print(f"# period at {a * 1e9:.2f} ns: {length:.3f} VCO cycles, {len(c)} captures")
            continue
        tc = c[0]
        if near_change(tc):
            near += 1
            ok = n_meas in (n_at(tc - WINDOW), n_at(tc + WINDOW))
            n_exp = n_meas if ok else n_at(tc + WINDOW)
        else:
            n_exp = n_at(tc)
        if n_meas != n_exp:
            errors += 1
            print(f"# period at {a * 1e9:.2f} ns: {n_meas} VCO cycles, expected {n_exp}")
        seen.append(n_exp)
        fall = fb_f[(fb_f > a) & (fb_f < b)]
        if len(fall) == 1:
            highs.append((n_exp, (fall[0] - a) / tck))
        # the ck rising edge that caused this fb edge: the one before the q falling edge before it
        qf = q_f[q_f < a][-1]
        k = np.floor((qf - t0) / tck)
        delays.append(a - (t0 + k * tck))

    if checked == 0 or not delays:
        fail("no fb period after the start-up")
    trans = {(x, y) for x, y in zip(seen, seen[1:]) if x != y}
    allbits = np.concatenate(bit_edges)
    gap = min(np.min(np.abs(allbits - tc)) for tc in caps[caps > SETTLE])
    cap_ofs = [(tc - t0) % tck for tc in caps[caps > SETTLE]]
    print(f"div_count_errors = {errors}")
    print(f"div_periods = {checked}")
    d = np.array(delays) * 1e12
    print(f"div_fb_delay_ps = {d.mean():.1f}")
    print(f"div_fb_delay_spread_ps = {d.max() - d.min():.1f}")
    print(f"# N seen {sorted(set(seen))}; {len(trans)} of the 42 transitions between N = 10..16;"
          f" {near} captures within {WINDOW * 1e9:.2f} ns of a setting change")
    print(f"# captures {min(cap_ofs) * 1e9:.3f} to {max(cap_ofs) * 1e9:.3f} ns after a ck rising edge;"
          f" the nearest setting change to a capture is {gap * 1e9:.3f} ns away")
    for n in sorted(set(n for n, _ in highs)):
        h = [x for m, x in highs if m == n]
        print(f"# fb high, N = {n}: {min(h):.2f} to {max(h):.2f} VCO cycles (floor(N/2) = {n // 2})")
    dev = max(abs(x - n // 2) for n, x in highs)
    print(f"# fb high time differs from floor(N/2) by at most {dev:.2f} VCO cycles")

    # the prescaler at 1.2 GHz: by exactly 2 with mc low and 3 with mc high in every q period
    t2, q2, mc2 = col2["time"], col2["v(q2)"], col2["v(mc2)"]
    q2_r = edges(t2, q2, thr, True)
    q2_f = edges(t2, q2, thr, False)
    mc2_e = np.concatenate([edges(t2, mc2, thr, True), edges(t2, mc2, thr, False)])
    good, n2, n3 = True, 0, 0
    for a, b in zip(q2_r[:-1], q2_r[1:]):
        if a < 5e-9:
            continue
        length = (b - a) / tck2
        f = q2_f[(q2_f > a) & (q2_f < b)]
        if len(f) != 1 or abs(length - round(length)) > 0.05:
            good = False
            continue
        # mc is used at the ck edge that makes q fall; skip periods with an mc edge near it
        if np.any(np.abs(mc2_e - f[0]) < 2 * tck2):
            continue
        want = 3 if np.interp(f[0], t2, mc2) > thr else 2
        if int(round(length)) != want:
            good = False
        n2, n3 = n2 + (want == 2), n3 + (want == 3)
    print(f"presc_fmax_ok = {int(good and n2 >= 10 and n3 >= 10)}")
    print(f"# 1.2 GHz prescaler: {n2} periods at /2, {n3} at /3 checked")


if __name__ == "__main__":
    main()
