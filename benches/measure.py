"""No measure returns a default when its input is short: it raises BenchError."""
import math
import numpy as np

from common import BenchError


def read_wrdata(path, names):
    """ngspice wrdata writes (t, v) pairs for each vector: returns t and a dict of arrays."""
    try:
        a = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read {path}: {e}")
    if a.ndim != 2 or a.shape[1] != 2 * len(names) or a.shape[0] < 10:
        raise BenchError(f"{path}: expected {2 * len(names)} columns of data, got shape {a.shape}")
    t = a[:, 0]
    return t, {n: a[:, 2 * i + 1] for i, n in enumerate(names)}


def rising_edges(t, v, level):
    """Times where v crosses level upward, linearly interpolated."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    frac = -s[i] / (s[i + 1] - s[i])
    return t[i] + frac * (t[i + 1] - t[i])


def pair_edges(ref, fb, window):
    """For each ref edge in window, the nearest fb edge: returns (t_ref, t_fb - t_ref)."""
    r = ref[(ref >= window[0]) & (ref <= window[1])]
    if len(r) < 4 or len(fb) < 4:
        raise BenchError(f"too few edges in {window}: {len(r)} ref, {len(fb)} fb")
    j = np.searchsorted(fb, r)
    j = np.clip(j, 1, len(fb) - 1)
    near = np.where(np.abs(fb[j] - r) < np.abs(fb[j - 1] - r), fb[j], fb[j - 1])
    return r, near - r


def count_error(ref, fb, window):
    """Reference edges minus feedback edges in window (0 when frequency-locked)."""
    nr = np.count_nonzero((ref >= window[0]) & (ref < window[1]))
    nf = np.count_nonzero((fb >= window[0]) & (fb < window[1]))
    return nr - nf


def spur_dbc(edges, f_ref, window):
    """Reference spur of the VCO's output, from its rising-edge times in window.

    The edge-time error e_k = t_k - (t_0 + k T) (T fitted by least squares) is the output's phase
    error phi_k = 2 pi e_k / T sampled once a cycle; a sinusoidal phase modulation of peak A (rad) at
    f_ref gives sidebands of A/2 relative to the carrier, so spur = 20 log10(A/2). A is read by
    projecting phi on sin and cos at f_ref over a whole number of reference periods.
    """
    e = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(e) < 64:
        raise BenchError(f"too few VCO edges for the spur: {len(e)}")
    n_ref = math.floor((e[-1] - e[0]) * f_ref)
    if n_ref < 8:
        raise BenchError("the spur window holds fewer than 8 reference periods")
    e = e[e <= e[0] + n_ref / f_ref]
    k = np.arange(len(e))
    T, t0 = np.polyfit(k, e, 1)
    phi = 2 * math.pi * (e - (t0 + k * T)) / T
    w = 2 * math.pi * f_ref
    a = 2 * np.mean(phi * np.cos(w * e))
    b = 2 * np.mean(phi * np.sin(w * e))
    amp = math.hypot(a, b)
    return 20 * math.log10(max(amp / 2, 1e-12)), 1 / T
