import os
import sys

import numpy as np

# Each strobe's Q is read at SAE's fall and again just before the next rise, so a decision that the
# output latch does not hold counts as undecided. A sample whose decision never changes, changes at
# the first strobe or changes twice prints nothing and fails.
COLUMNS = ("time", "v(dl)", "v(dlb)", "v(sae)", "v(q)", "v(vdd)")
DATA_FILE = "sa_offset.dat"
Q_HIGH = 0.8           # fraction of VDD above which Q reads 1
Q_LOW = 0.2            # fraction of VDD below which Q reads 0
Q_AT = 0.9             # second reading of Q, as a fraction of the time from SAE's fall to the next rise
MIN_STROBES = 3        # per ramp: a change needs a strobe on each side and a start


class OffsetError(Exception):
    """The ramp can't give an offset: no figure may be printed."""


def read_waveforms(path):
    """Return a dict of column name -> numpy array from a wrdata file with a header of names."""
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as err:
        raise OffsetError(f"{path}: can't read ({err.strerror})") from err
    if not lines:
        raise OffsetError(f"{path}: empty")
    names = [n.lower() for n in lines[0].split()]
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        raise OffsetError(f"{path}: header lacks {', '.join(missing)} (has {' '.join(names)})")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(names):
            raise OffsetError(f"{path}:{n}: {len(parts)} fields, the header names {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise OffsetError(f"{path}:{n}: not numbers: {line[:60]!r}") from None
    if len(rows) < 4:
        raise OffsetError(f"{path}: {len(rows)} data rows")
    arr = np.array(rows)
    if not np.all(np.isfinite(arr)):
        raise OffsetError(f"{path}: non-finite values")
    cols = {name: arr[:, i] for i, name in enumerate(names)}
    if np.any(np.diff(cols["time"]) < 0):
        raise OffsetError(f"{path}: time runs backwards")
    return cols


def crossings(t, v, level, rising):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level(cols, vdd, ts, k, tr, when):
    """Logic level of Q at time ts (0 or 1); a voltage between the levels is an undecided strobe."""
    vq = float(np.interp(ts, cols["time"], cols["v(q)"]))
    if vq > Q_HIGH * vdd:
        return 1
    if vq < Q_LOW * vdd:
        return 0
    raise OffsetError(f"strobe {k + 1} at {tr * 1e9:.3f} ns: Q = {vq:.3f} V {when} is no logic "
                      "level (undecided)")


def strobes(cols):
    """Return (d, q) per strobe: input difference at SAE's rise (V) and the decision (0 or 1)."""
    t = cols["time"]
    vdd = float(np.median(cols["v(vdd)"]))
    if not vdd > 0.3:
        raise OffsetError(f"supply reads {vdd:.3g} V")
    sae = cols["v(sae)"]
    rises = crossings(t, sae, 0.5 * vdd, rising=True)
    falls = crossings(t, sae, 0.5 * vdd, rising=False)
    if len(rises) < 2 * MIN_STROBES:
        raise OffsetError(f"{len(rises)} SAE strobes, two ramps need {2 * MIN_STROBES}")
    diff = cols["v(dl)"] - cols["v(dlb)"]
    d = np.interp(rises, t, diff)
    q = []
    for k, tr in enumerate(rises):
        nxt = rises[k + 1] if k + 1 < len(rises) else t[-1]
        after = falls[(falls > tr) & (falls < nxt)]
        if len(after) != 1:
            raise OffsetError(f"strobe {k + 1} at {tr * 1e9:.3f} ns: SAE does not fall once before "
                              "the next strobe (or the end of the data)")
        readings = [level(cols, vdd, after[0], k, tr, "at the end of the slot")]
        ts = after[0] + Q_AT * (nxt - after[0])
        readings.append(level(cols, vdd, ts, k, tr, "before the next strobe"))
        if readings[0] != readings[1]:
            raise OffsetError(f"strobe {k + 1} at {tr * 1e9:.3f} ns: Q reads {readings[0]} at the end "
                              f"of the slot and {readings[1]} before the next strobe (undecided)")
        q.append(readings[0])
    return d, np.array(q)


def threshold(d, q, rising):
    """Input difference at which one ramp's decision changes: mean of d either side of the change."""
    name = "up" if rising else "down"
    if len(d) < MIN_STROBES:
        raise OffsetError(f"{name} ramp has {len(d)} strobes")
    step = np.diff(d)
    if np.any(step <= 0 if rising else step >= 0):
        raise OffsetError(f"{name} ramp: the input difference does not move one way only")
    start, end = (0, 1) if rising else (1, 0)
    if q[0] != start:
        raise OffsetError(f"{name} ramp: decision {q[0]} at its first strobe "
                          f"(d = {d[0] * 1e3:.2f} mV): the offset lies outside the ramp")
    changes = np.nonzero(np.diff(q) != 0)[0]
    if len(changes) == 0:
        raise OffsetError(f"{name} ramp: the decision never changes (stays {q[0]} up to "
                          f"d = {d[-1] * 1e3:.2f} mV)")
    if len(changes) > 1:
        raise OffsetError(f"{name} ramp: the decision changes {len(changes)} times")
    if q[-1] != end:
        raise OffsetError(f"{name} ramp: ends on decision {q[-1]}")
    i = changes[0]
    return 0.5 * (d[i] + d[i + 1])


def offset(cols):
    """Return a dict of figures (mV) from the waveforms of one sample."""
    d, q = strobes(cols)
    top = int(np.argmax(d))
    up = threshold(d[:top + 1], q[:top + 1], rising=True)
    down = threshold(d[top:], q[top:], rising=False)
    return {
        "offset_mv": 0.5 * (up + down) * 1e3,
        "offset_up_mv": up * 1e3,
        "offset_down_mv": down * 1e3,
        "hyst_mv": (up - down) * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("offset: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 1
        path = os.path.join(folder, DATA_FILE)
    try:
        figures = offset(read_waveforms(path))
    except OffsetError as err:
        print(f"offset: invalid sample: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
