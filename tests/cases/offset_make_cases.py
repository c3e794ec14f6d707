"""Writes the offset_*.dat test cases for tests/test_offset.py (synthetic sa_offset waveforms).

Run from the repository root: python3 tests/cases/offset_make_cases.py
Each case is a wrdata-style file (header of names, then time and the five voltages) of an ideal
ramp strobed as the bench does it (SAE high for one 5 ns slot, low for one): d = V(DL) - V(DLB) is a
staircase that steps between SAE's rise and its fall, and Q takes the strobe's decision between the
rise and the fall and holds it until the next decision. A code that took d at SAE's fall, or Q at
SAE's rise, would read the neighbouring strobe and miss the answer.
The up ramp steps 2 mV and the down ramp 3 mV, so that a shifted reading does not cancel in the mean.
"""
import os

import numpy as np

VDD = 0.9
T = 10e-9            # strobe period: one slot high, one low
HIGH = 0.5           # SAE's high time, a fraction of the period
EDGE = 0.1e-9        # SAE and Q edges


def ramp_values():
    up = [(-40 + 2 * k) * 1e-3 for k in range(41)]          # -40 .. +40 mV, 2 mV steps
    down = [(37 - 3 * k) * 1e-3 for k in range(27)]         # +37 .. -41 mV, 3 mV steps
    return up, down


def waveforms(decisions, qlevels=None, late=(), drift=()):
    """Breakpoints of SAE, d and Q for a list of (d, q) strobes; qlevels overrides Q's level.

    Strobes listed in late take their decision only after SAE's fall; those in drift take it in
    the slot and flip to the other level before the next strobe.
    """
    n = len(decisions)
    sae, dd, qq = [(0.0, 0.0)], [(0.0, decisions[0][0])], [(0.0, VDD)]   # Q starts high
    for k, (d, q) in enumerate(decisions):
        tr = 2e-9 + k * T + 0.25 * T                   # SAE rise (50 % point)
        tf = tr + HIGH * T                             # SAE fall (50 % point)
        sae += [(tr - EDGE / 2, 0.0), (tr + EDGE / 2, VDD), (tf - EDGE / 2, VDD), (tf + EDGE / 2, 0.0)]
        tq = tf + 0.1 * T if k in late else tr + 0.2 * T     # Q settles between rise and fall
        level = VDD * q if qlevels is None or qlevels[k] is None else qlevels[k]
        qq += [(tq - EDGE / 2, qq[-1][1]), (tq + EDGE / 2, level)]
        if k in drift:
            tback = tf + 0.2 * T
            qq += [(tback - EDGE / 2, level), (tback + EDGE / 2, VDD - level)]
        if k + 1 < n:
            td = tr + 0.3 * T                          # d steps between rise and fall
            dd += [(td - 1e-12, d), (td + 1e-12, decisions[k + 1][0])]
    t_end = 2e-9 + n * T + 0.05 * T
    times = sorted({t for t, _ in sae + dd + qq} | {t_end})
    times = np.array(times)

    def sample(points):
        tp, vp = zip(*points)
        return np.interp(times, tp, vp)
    d = sample(dd)
    return times, VDD - np.maximum(0.0, -d), VDD - np.maximum(0.0, d), sample(sae), sample(qq)


def write(name, decisions, qlevels=None, drop=None, late=(), drift=()):
    t, dl, dlb, sae, q = waveforms(decisions, qlevels, late, drift)
    cols = [("time", t), ("v(dl)", dl), ("v(dlb)", dlb), ("v(sae)", sae), ("v(q)", q),
            ("v(vdd)", np.full_like(t, VDD))]
    if drop:
        cols = [c for c in cols if c[0] != drop]
    path = os.path.join(os.path.dirname(__file__), name)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<17s}" for n, _ in cols) + "\n")
        for i in range(len(t)):
            fh.write(" " + " ".join(f"{c[i]: .7e}" for _, c in cols) + "\n")


def main():
    up, down = ramp_values()

    def strobes(th_up, th_down):
        return ([(d, int(d >= th_up)) for d in up] + [(d, int(d >= th_down)) for d in down])

    # +4.75 mV offset, +4.5 mV hysteresis: up changes between 6 and 8 mV (7), down between 4 and 1 (2.5)
    write("offset_pos.dat", strobes(7e-3, 3e-3))
    # -7.75 mV offset, -2.5 mV hysteresis: up between -10 and -8 (-9), down between -5 and -8 (-6.5)
    write("offset_neg.dat", strobes(-9e-3, -5e-3))
    # decision never changes: every strobe 0
    write("offset_never.dat", [(d, 0) for d in up + down])
    # decision already 1 at the first strobe of the up ramp (offset below the ramp)
    write("offset_first.dat", strobes(-50e-3, 3e-3))
    # the up ramp changes three times (0 1 0 1)
    s = strobes(7e-3, 3e-3)
    s[26] = (s[26][0], 0)
    write("offset_dither.dat", s)
    # Q at half VDD after one strobe (undecided)
    levels = [None] * len(s)
    levels[30] = 0.5 * VDD
    write("offset_midlevel.dat", strobes(7e-3, 3e-3), qlevels=levels)
    # the first decision of 1 on the up ramp (d = 8 mV) comes only after SAE has fallen
    write("offset_late.dat", strobes(7e-3, 3e-3), late={24})
    # a decision of 1 in the middle of the up ramp (d = 20 mV) flips to 0 before the next strobe
    write("offset_drift.dat", strobes(7e-3, 3e-3), drift={30})
    # the header lacks v(q)
    write("offset_noq.dat", strobes(7e-3, 3e-3), drop="v(q)")


if __name__ == "__main__":
    main()
