"""Writes the model_column_*.dat test cases for tests/test_model.py (synthetic column reads).

Run from the repository root: python3 tests/cases/model_make_cases.py
A read stack of 6 uA discharges 30 fF from 0.9 V, at constant current while the low line is above
a knee of 0.25 V and in proportion to the line below it. WL rises through 50% at 1 ns, and the
current ramps from 0 at 1 ns to its full value at 1.2 ns (half at 1.1 ns). The high line stays
at 0.9 V, so the split is 0.9 V less the low line. The file runs to 12 ns in 20 ps steps,
integrated in 1 ps steps. The lagging case has a charge per volt of split that changes with the
split (lagging()).
"""
import os

import numpy as np

VDD = 0.9
CURRENT = 6e-6
CAPACITANCE = 30e-15
KNEE = 0.25
STEP = 20e-12
NAMES = ("time", "v(wl0)", "v(split)", "v(low)", "i(vread)")
WL_50 = 1e-9
RAMP = 0.2e-9


def lagging(split):
    """Charge per volt of split of a column whose DL lags the line near mid-rail: 30 fF below a 150 mV
    split, 60 fF from 150 to 350 mV, 20 fF above."""
    return 30e-15 if split < 0.15 else 60e-15 if split < 0.35 else 20e-15


def column(current=CURRENT, capacitance=CAPACITANCE, knee=KNEE, sign=1.0):
    fine = 1e-12
    t = np.arange(0, 12e-9 + fine / 2, fine)
    wl = np.clip(VDD * (0.5 + (t - WL_50) / RAMP), 0, VDD)
    low = np.empty_like(t)
    read = np.empty_like(t)
    level = VDD
    for k, time in enumerate(t):
        drive = min(max((time - WL_50) / RAMP, 0.0), 1.0)
        read[k] = current * drive * min(1.0, level / knee)
        low[k] = level
        level -= fine * read[k] / (capacitance(VDD - level) if callable(capacitance) else capacitance)
    keep = slice(0, len(t), round(STEP / fine))
    return t[keep], wl[keep], VDD - low[keep], low[keep], sign * read[keep]


def write(name, columns, names=NAMES, garble=False):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), f"model_column_{name}.dat")
    with open(path, "w") as handle:
        handle.write(" ".join(f"{n:<15}" for n in names) + "\n")
        for k, row in enumerate(zip(*columns)):
            line = " ".join(f"{v: .8e}" for v in row)
            if garble and k == 150:
                line = line[:20] + " nonsense"
            handle.write(line + "\n")


if __name__ == "__main__":
    write("known", column())
    write("double", column(capacitance=2 * CAPACITANCE))
    write("reversed", column(sign=-1.0))
    write("noknee", column(capacitance=5 * CAPACITANCE))
    write("lagging", column(capacitance=lagging))
    write("garbled", column(), garble=True)
    write("unnamed", column(), names=("time", "v(split)", "v(low)", "i(vam)", "v(wl0)"))
