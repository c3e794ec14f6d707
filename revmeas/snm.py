import math
import os
import sys

import numpy as np

from .wrdata import read_rows

GRID_V = 0.2e-3        # resampling step along c, volts: 0.2 mV, far below the mV the rows resolve
MIN_POINTS = 20        # a VTC with fewer points is not a sweep


class SnmError(Exception):
    """The curves can't give a margin: no figure may be printed."""


def read_vtc(path):
    """Return (forced, response) voltages from a wrdata file: the last two numeric columns."""
    rows = [vals[-2:] for vals in read_rows(path, SnmError, (3, None), MIN_POINTS,
                                            "sweep, forced and response columns")]
    arr = np.array(rows)
    if not np.all(np.isfinite(arr)):
        raise SnmError(f"{path}: non-finite voltages")
    return arr[:, 0], arr[:, 1]


def _as_function_of_c(x, y):
    """Sort a curve given in the (x=L, y=H) plane by c = x - y; return c and w = x + y."""
    c = x - y
    w = x + y
    order = np.argsort(c, kind="stable")
    c, w = c[order], w[order]
    keep = np.concatenate(([True], np.diff(c) > 0))    # drop repeated c (flat ends)
    return c[keep], w[keep]


# The butterfly is turned by 45 degrees (c = L - H, w = L + H). A square in a lobe touches the two
# curves with opposite corners at equal c, and their w differs by twice its side. The lobes meet
# where d = w_A - w_B falls through zero; with several such points (noise near the rails) the one
# that gives the largest margin is the unstable point, and with none a lobe has vanished.
def lobes(l_a, h_a, l_b, h_b, grid=GRID_V):
    """Largest-square sides (volts) of lobe 1 (L=0 state) and lobe 2 (L=1 state).

    Curve A: points (l_a, h_a) from forcing L. Curve B: points (l_b, h_b) from forcing H.
    Returns (0.0, 0.0) for a butterfly that has lost a lobe.
    """
    ca, wa = _as_function_of_c(np.asarray(l_a, float), np.asarray(h_a, float))
    cb, wb = _as_function_of_c(np.asarray(l_b, float), np.asarray(h_b, float))
    lo, hi = max(ca[0], cb[0]), min(ca[-1], cb[-1])
    if not hi - lo > 10 * grid:
        raise SnmError("the two curves share no range along the diagonal: not a butterfly")
    c = np.linspace(lo, hi, int(math.ceil((hi - lo) / grid)) + 1)
    d = np.interp(c, ca, wa) - np.interp(c, cb, wb)

    sign = np.sign(d)
    # runs of one sign (exact zeros join the run before them)
    for i in range(1, len(sign)):
        if sign[i] == 0:
            sign[i] = sign[i - 1]
    edges = np.flatnonzero(sign[1:] != sign[:-1]) + 1      # first index of each new run
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(d)]))
    best = (0.0, 0.0)
    for k in range(len(starts) - 1):
        s0, e0, s1, e1 = starts[k], ends[k], starts[k + 1], ends[k + 1]
        if sign[s0] > 0 and sign[s1] < 0:                   # d falls: the unstable point
            pair = (float(d[s0:e0].max()) / 2, float(-d[s1:e1].min()) / 2)
            if min(pair) > min(best):
                best = pair
    return best


def snm_mv(file_l, file_h):
    """(snm, lobe1, lobe2) in mV from the two wrdata files."""
    l_a, h_a = read_vtc(file_l)          # forced L, response H
    h_b, l_b = read_vtc(file_h)          # forced H, response L
    vmax = max(np.max(np.abs(a)) for a in (l_a, h_a, l_b, h_b))
    if vmax > 5.0:
        raise SnmError(f"node voltages up to {vmax:.3g} V: not a cell's VTC")
    s1, s2 = lobes(l_a, h_a, l_b, h_b)
    return 1e3 * min(s1, s2), 1e3 * s1, 1e3 * s2


def flips(path, data):
    """1 if the cell, holding not `data` at the start, does not hold it at the end, else 0.

    File columns: time, V(CSL), V(L), V(H), V(VDD). The start must be the opposite state with
    |V(L) - V(H)| > VDD/2, and CSL must have risen above 0.9 VDD, or the run is invalid. A cell left
    between the rails (|V(L) - V(H)| < VDD/2 at the end) counts as flipped. Also returns the smallest
    stored differential (V), signed so that a flip is negative.
    """
    try:
        arr = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise SnmError(f"{path}: can't read ({err})") from err
    if arr.shape[0] < MIN_POINTS or arr.shape[1] != 5 or not np.all(np.isfinite(arr)):
        raise SnmError(f"{path}: expected at least {MIN_POINTS} rows of time, CSL, L, H, VDD")
    _, csl, l, h, vdd = arr.T
    held = (h - l) if data == 1 else (l - h)     # the stored differential, positive while holding
    if not held[0] > vdd[0] / 2:
        raise SnmError(f"{path}: the cell does not start holding {1 - data}")
    if not csl.max() > 0.9 * vdd[0]:
        raise SnmError(f"{path}: CSL never rose: the half-select bias was not applied")
    return (0 if held[-1] > vdd[-1] / 2 else 1), float(held.min())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    if argv and argv[0] == "--flips":
        if len(argv) != 4:
            print("usage: python3 -m revmeas.snm --flips NAME FILE_D1 FILE_D0", file=sys.stderr)
            return 2
        name = argv[1]
        try:
            f1, m1 = flips(os.path.join(run_dir, argv[2]), 1)
            f0, m0 = flips(os.path.join(run_dir, argv[3]), 0)
        except SnmError as err:
            print(f"snm: {name}: invalid run: {err}; no figure", file=sys.stderr)
            return 1
        print(f"{name}_min_held_mv = {1e3 * min(m1, m0):.2f}")
        print(f"{name} = {max(f1, f0)}")
        return 0
    if len(argv) < 1 or len(argv) % 2 != 1:
        print("usage: python3 -m revmeas.snm NAME [FILE_L FILE_H]...", file=sys.stderr)
        return 2
    name = argv[0]
    pairs = list(zip(argv[1::2], argv[2::2])) or [("vtc_l.dat", "vtc_h.dat")]
    try:
        results = [snm_mv(os.path.join(run_dir, a), os.path.join(run_dir, b)) for a, b in pairs]
    except SnmError as err:
        print(f"snm: {name}: {err}; no figure", file=sys.stderr)
        return 1
    worst = min(results)
    if len(results) == 1:
        print(f"{name}_l0 = {worst[1]:.2f}")
        print(f"{name}_l1 = {worst[2]:.2f}")
    else:
        for k, r in enumerate(results):
            print(f"{name}_{k} = {r[0]:.2f}")
    print(f"{name} = {worst[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
