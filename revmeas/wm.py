import os
import sys

import numpy as np

from .wrdata import read_rows

# A flip with WL still at ground is a half-select failure (CSL and the assist alone), not a margin.
WL_GROUND_V = 0.010
MIN_POINTS = 20


class WmError(Exception):
    """The sample is invalid: no figure may be printed."""


def read_sweep(path):
    rows = read_rows(path, WmError, 7, MIN_POINTS, "time, V(WL), V(L), V(H), V(VDD), V(BL), V(BLB)")
    arr = np.array(rows)
    if not np.all(np.isfinite(arr)) or np.any(np.diff(arr[:, 0]) < 0):
        raise WmError(f"{path}: non-finite values or time not increasing")
    return arr


def margin(arr, data):
    """(wm, low bitline) in volts at the flip of one write of `data` (1: L rises and BL is driven low;
    0: L falls and BLB is driven low)."""
    _, wl, l, h, vdd, bl, blb = arr.T
    sgn = 1.0 if data == 1 else -1.0
    d = sgn * (l - h)                        # negative before the flip, positive after
    if not d[0] < -vdd[0] / 2:
        raise WmError(f"write {data}: the cell does not start in the opposite state "
                      f"(V(L) - V(H) = {l[0] - h[0]:+.3f} V)")
    after = np.flatnonzero(d >= 0)
    if after.size == 0:
        raise WmError(f"write {data}: no flip, WL reached {wl.max():.3f} V")
    i = after[0]
    frac = -d[i - 1] / (d[i] - d[i - 1])     # d[i-1] < 0 <= d[i]
    wl_flip = wl[i - 1] + frac * (wl[i] - wl[i - 1])
    vdd_flip = vdd[i - 1] + frac * (vdd[i] - vdd[i - 1])
    low = bl if data == 1 else blb
    low_flip = low[i - 1] + frac * (low[i] - low[i - 1])
    if not low_flip < vdd_flip / 2:
        raise WmError(f"write {data}: the bitline to be driven low is at {low_flip:.3f} V at the flip")
    if wl_flip < WL_GROUND_V:
        raise WmError(f"write {data}: flipped with WL at ground ({1e3 * wl_flip:.1f} mV): "
                      f"a column half-select upset, not a write margin")
    return vdd_flip - wl_flip, low_flip


def wm_mv(file_d1, file_d0):
    """(wm, wm for 1, wm for 0, worst low bitline) in mV."""
    m1, low1 = margin(read_sweep(file_d1), 1)
    m0, low0 = margin(read_sweep(file_d0), 0)
    return 1e3 * min(m1, m0), 1e3 * m1, 1e3 * m0, 1e3 * max(low1, low0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) not in (0, 2):
        print("usage: python3 -m revmeas.wm [FILE_D1 FILE_D0]", file=sys.stderr)
        return 2
    files = argv or [os.path.join(run_dir, "wm_d1.dat"), os.path.join(run_dir, "wm_d0.dat")]
    try:
        total, m1, m0, low = wm_mv(*files)
    except WmError as err:
        print(f"wm: invalid sample: {err}; no figure", file=sys.stderr)
        return 1
    print(f"wm_d1_mv = {m1:.2f}")
    print(f"wm_d0_mv = {m0:.2f}")
    print(f"wm_mv = {total:.2f}")
    print(f"bl_low_mv = {low:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
