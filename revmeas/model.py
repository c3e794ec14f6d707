import math
import re

import numpy as np

# The read stack's current scale (for T_ON and the knee) comes from the window in which the split grows
# from 50 to 150 mV, where the column mux passes the line to DL/DLB at once. I_READ and C_BL come from
# the read's own window, from the 50 mV split to the model's sense instant (or to the knee, if the low
# line gets there first). The column mux's transmission gate passes the low data line poorly near
# 0.6-0.7 V: its PMOS, with its source there, is weak, and its NMOS, with its source on the falling
# bitline, turns on only once the bitline is low. In the macro's read at ss 0.9 V -40 C, DLB stalls
# between 0.70 and 0.61 V from 2 to 3.5 ns after WL while BLB falls from 0.63 to 0.33 V, then catches
# up; the column run shows the same. So the charge per volt of split is not constant over a read (41 fF
# in the 50-150 mV window at ss, 43 fF over the read), and the model's constant slope I_READ / C_BL
# meets the column's split at the sense instant only with the read's window. I_READ = charge /
# duration, C_BL = charge / split.
WINDOW_V = (0.05, 0.15)
COLUMN_NAMES = ("time", "v(wl0)", "v(split)", "v(low)", "i(vread)")


class ModelBenchError(Exception):
    """A run or a measure that can't give its figure."""


def printed(text, names):
    """{name: value} for each name printed as `name = number` in text."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ModelBenchError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelBenchError(f"{name} = {word}: not a number") from None
        if not math.isfinite(value):
            raise ModelBenchError(f"{name} = {word}: not finite")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ModelBenchError(f"not printed: {', '.join(missing)}")
    return found


def check_log(text):
    """An ngspice log must show an operating point reached without the transient fallback, and no
    stopped analysis."""
    text = text.lower()
    if "transient op" in text:
        raise ModelBenchError("the operating point fell back to a transient one")
    for sign in ("timestep too small", "simulation(s) aborted", "no simulations run",
                 "transient solution failed"):
        if sign in text:
            raise ModelBenchError(f"the simulation stopped ('{sign}')")


def error_pct(model, macro):
    if not (math.isfinite(model) and math.isfinite(macro)) or macro == 0:
        raise ModelBenchError(f"no agreement between model {model} and macro {macro}")
    return 100.0 * abs(model - macro) / abs(macro)


def beyond_slot_error_pct(model_access, macro_access, slot):
    """Error of the part of the read access that is not the slot (access - slot, ns), model against
    macro, in %."""
    if not all(math.isfinite(x) for x in (model_access, macro_access, slot)):
        raise ModelBenchError(f"no access beyond the slot: model {model_access}, macro {macro_access}")
    macro_part = macro_access - slot
    if macro_part <= 0:
        raise ModelBenchError(f"macro access {macro_access} ns is not longer than the {slot} ns slot")
    return error_pct(model_access - slot, macro_part)


def read_columns(path, names=COLUMN_NAMES):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as err:
        raise ModelBenchError(f"{path}: can't read ({err.strerror})") from err
    if len(lines) < 3:
        raise ModelBenchError(f"{path}: too short")
    header = [word.lower() for word in lines[0].split()]
    if header != list(names):
        raise ModelBenchError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise ModelBenchError(f"{path}: garbled ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelBenchError(f"{path}: garbled rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelBenchError(f"{path}: time does not increase")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossing(t, v, level, start=0):
    """First time at or after index start where v rises through level."""
    for k in range(max(start, 1), len(t)):
        if v[k - 1] < level <= v[k]:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]), k
    raise ModelBenchError(f"never rises through {level}")


def integral(t, y, t_from, t_to):
    """Trapezoid integral of y over [t_from, t_to], ends interpolated."""
    grid = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    return float(np.trapezoid(np.interp(grid, t, y), grid))


def column_figures(wave, vdd, sense_after_wl):
    """Model parameters from the column run. sense_after_wl: the model's SAE instant in ns after WL 50%
    (the slot less T_WL)."""
    t, wl, split = wave["time"], wave["v(wl0)"], wave["v(split)"]
    low, current = wave["v(low)"], wave["i(vread)"]
    if not (math.isfinite(sense_after_wl) and sense_after_wl > 0):
        raise ModelBenchError(f"sense instant {sense_after_wl} ns after WL: not a time")
    t_start, k_start = crossing(t, split, WINDOW_V[0])
    t_early, k_early = crossing(t, split, WINDOW_V[1], k_start)
    charge = integral(t, current, t_start, t_early)
    if charge <= 0:
        raise ModelBenchError("the read stack carried no charge over the window")
    i_early = charge / (t_early - t_start)
    c_early = charge / (WINDOW_V[1] - WINDOW_V[0])

    # onset: WL 50% to half the read current
    t_wl, k_wl = crossing(t, wl, 0.5 * vdd)
    t_half, _ = crossing(t, current, 0.5 * i_early, k_wl)
    if t_half > t_early:
        raise ModelBenchError("the read current reached half of its mean only after the window")

    # knee: the current back at half of the early current, after the window
    below = np.nonzero(current[k_early:] < 0.5 * i_early)[0]
    if len(below) == 0:
        raise ModelBenchError("the read current never fell to half: no knee")
    k = k_early + below[0]
    share = (0.5 * i_early - current[k - 1]) / (current[k] - current[k - 1])
    v_half = low[k - 1] + share * (low[k] - low[k - 1])
    if not 0 < v_half < vdd:
        raise ModelBenchError(f"knee at {v_half} V: the low line is not where a knee can be")
    v_knee = 2 * v_half

    # the read's window: 50 mV to the sense instant, or to the knee if the low line reaches it first
    t_sense = t_wl + sense_after_wl * 1e-9
    if t_sense > t[-1]:
        raise ModelBenchError(f"the column run ends before the sense instant ({sense_after_wl:.3f} ns after WL)")
    at_knee = np.nonzero((low <= v_knee) & (t > t_start))[0]
    t_end = min(t_sense, float(t[at_knee[0]]) if len(at_knee) else math.inf)
    if t_end <= t_early:
        raise ModelBenchError("the read reaches its sense instant or knee before a 150 mV split")
    split_end = float(np.interp(t_end, t, split))
    charge = integral(t, current, t_start, t_end)
    return {"i_read_ua": float(charge / (t_end - t_start) * 1e6),
            "c_bl_ff": float(charge / (split_end - WINDOW_V[0]) * 1e15),
            "t_on_ns": float((t_half - t_wl) * 1e9), "v_knee_v": float(v_knee),
            "i_early_ua": float(i_early * 1e6), "c_early_ff": float(c_early * 1e15),
            "column_split_mv": float(np.interp(t_sense, t, split) * 1e3)}
