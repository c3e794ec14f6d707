"""Writes the model_column_*.dat test cases for tests/test_model.py (synthetic column reads).

Run from the repository root: python3 tests/cases/model_make_cases.py
A read stack of 6 uA discharges 30 fF from 0.9 V, at constant current while the low line is above
a knee of 0.25 V and in proportion to the line below it. The high line stays at 0.9 V, so the
split is 0.9 V less the low line. WL rises at 1 ns; the file runs to 12 ns in 20 ps steps.
"""
import os

import numpy as np

VDD = 0.9
CURRENT = 6e-6
CAPACITANCE = 30e-15
KNEE = 0.25
STEP = 20e-12
NAMES = ("time", "v(split)", "v(low)", "i(vread)")


def column(current=CURRENT, capacitance=CAPACITANCE, knee=KNEE, sign=1.0):
    t = np.arange(0, 12e-9 + STEP / 2, STEP)
    low = np.empty_like(t)
    read = np.empty_like(t)
    t_knee = 1e-9 + (VDD - knee) * capacitance / current
    tau = knee * capacitance / current
    for k, time in enumerate(t):
        if time < 1e-9:
            low[k], read[k] = VDD, 0.0
        elif time < t_knee:
            low[k], read[k] = VDD - current * (time - 1e-9) / capacitance, current
        else:
            low[k] = knee * np.exp(-(time - t_knee) / tau)
            read[k] = current * low[k] / knee
    return t, VDD - low, low, sign * read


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
    write("garbled", column(), garble=True)
    write("unnamed", column(), names=("time", "v(split)", "v(low)", "i(vam)"))
