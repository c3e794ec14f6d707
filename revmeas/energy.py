"""The array's energy of a write, split into the written cells and the column-half-selected cells of the
written columns, from the power bench's raw time points (power_lines.dat).

While CSL is high, every cell of a written column that holds the opposite data conducts from its
pull-up through MN3/MN7 (or MN4/MN8) into the column's grounded assist line: the deck has a 0 V ammeter
between the array and the column driver on each line of the written columns, so that current is
measured per column. The written cell conducts into the same line only until it flips (within
the write time); after that the line carries the half-selected cells' current alone,
which holds steady while CSL is high.

- hsel: the grounded line's whole charge over the CSL pulse (0.5 ns before CSL's 50% rise to 1 ns
  after its fall) less the written cell's share, times VDD, summed over the written columns. The
  written cell's share is the charge the line carries above the half-selected cells' steady current
  (its mean from HSEL_SETTLE_NS after CSL's rise to CSL's fall) before that settling time. The line's
  charge comes from VDD through the half-selected cells' pull-ups; what CSL's rise draws from their
  nodes comes back from VDD after CSL falls, within the access.
- written: the array's supply energy over the write access, less the array's supply energy over the
  read access that follows it (the same 40 ns with a word line and no CSL: leakage of the 256 cells
  and the word line's coupling) and less hsel: the written cells' flip (their rising node and the
  crowbar current), their current into the line before the flip, and CSL's coupling into the cells.
- line: the grounded lines' whole charge over the CSL pulse times VDD, written cells included.
"""
import numpy as np

HSEL_SETTLE_NS = 3.0   # after CSL's rise: the written cells have flipped
LINE_LEAD_NS = 0.5     # before CSL's 50% rise: the line's charge counted from here
LINE_TAIL_NS = 1.0     # after CSL's fall: the line's charge still counted
NEGATIVE_A = -1e-9     # a mean line current below this flows the wrong way: the ammeter or line is wrong


class EnergyError(Exception):
    """The split can't be measured: the figures would mean nothing."""


def integral(t_ns, y, start, stop):
    """Trapezoid integral of y over [start, stop] (ns), ends interpolated, in y times seconds."""
    if not (t_ns[0] <= start < stop <= t_ns[-1]):
        raise EnergyError(f"window {start:.3f}-{stop:.3f} ns outside the run ({t_ns[0]:.3f}-{t_ns[-1]:.3f} ns)")
    inside = (t_ns > start) & (t_ns < stop)
    grid = np.concatenate(([start], t_ns[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t_ns, y), grid)) * 1e-9


def high_window(t_ns, v, level, start, stop):
    """(rise, fall) in ns: the one rise of v through level in [start, stop] and the fall after it."""
    above = v >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    times = t_ns[edges] + (level - v[edges]) * (t_ns[edges + 1] - t_ns[edges]) / (v[edges + 1] - v[edges])
    rising = above[edges + 1]
    keep = (times >= start) & (times < stop)
    times, rising = times[keep], rising[keep]
    if len(times) != 2 or not rising[0] or rising[1]:
        raise EnergyError(f"CSL does not rise once and fall once between {start:.1f} and {stop:.1f} ns")
    return float(times[0]), float(times[1])


def split_write(t_ns, vectors, vdd, write, t_acc_ns, array="i(vam_array)"):
    """{'written', 'hsel', 'line', 'array', 'base'} in pJ for one write of the power bench. vectors maps
    each saved name to its raw values on t_ns; write is one entry of the expect file's energy_split
    (access, base, columns with their csl and grounded line)."""
    k, b = write["access"], write["base"]
    if not write["columns"]:
        raise EnergyError(f"write {k}: no columns")
    try:
        window, base_window = (t_acc_ns[k], t_acc_ns[k + 1]), (t_acc_ns[b], t_acc_ns[b + 1])
        supply = vectors[array]
        columns = [(vectors[c["csl"]], vectors[c["line"]], c["line"]) for c in write["columns"]]
    except (KeyError, IndexError) as err:
        raise EnergyError(f"write {k}: no {err} in the run") from None
    e_array = vdd * integral(t_ns, supply, *window)
    e_base = vdd * integral(t_ns, supply, *base_window)
    q_hsel = q_line = 0.0
    for csl, line, name in columns:
        rise, fall = high_window(t_ns, csl, vdd / 2, *window)
        if fall - rise < HSEL_SETTLE_NS + 0.5:
            raise EnergyError(f"write {k}: CSL high for {fall - rise:.2f} ns, too short for the late window")
        late = integral(t_ns, line, rise + HSEL_SETTLE_NS, fall) / ((fall - rise - HSEL_SETTLE_NS) * 1e-9)
        if late < NEGATIVE_A:
            raise EnergyError(f"write {k}: {name} carries {late * 1e6:.3f} uA out of the line while CSL is high")
        whole = integral(t_ns, line, rise - LINE_LEAD_NS, fall + LINE_TAIL_NS)
        written_share = integral(t_ns, np.maximum(line - late, 0.0), rise - LINE_LEAD_NS, rise + HSEL_SETTLE_NS)
        q_line += whole
        q_hsel += whole - written_share
    if q_hsel < 0:
        raise EnergyError(f"write {k}: the grounded lines carried {q_hsel * 1e15:.1f} fC in all")
    e_hsel = vdd * q_hsel
    written = e_array - e_base - e_hsel
    if not np.isfinite(written) or written < 0:
        raise EnergyError(f"write {k}: the array's write energy {e_array * 1e12:.3f} pJ is less than its read "
                          f"baseline {e_base * 1e12:.3f} and the half-selected cells' {e_hsel * 1e12:.3f} pJ")
    return {"written": written * 1e12, "hsel": e_hsel * 1e12, "line": vdd * q_line * 1e12,
            "array": e_array * 1e12, "base": e_base * 1e12}


def figures(t_ns, vectors, vdd, spec):
    """Printed figures: per write kind (wcb, wopp), the mean over its writes of each part, in pJ."""
    parts = {}
    for write in spec["writes"]:
        parts.setdefault(write["kind"], []).append(split_write(t_ns, vectors, vdd, write, spec["t_acc_ns"],
                                                               spec.get("array", "i(vam_array)")))
    if not parts:
        raise EnergyError("no writes to split")
    out = {}
    for kind, found in parts.items():
        for part, label in (("written", "write_cells"), ("hsel", "hsel_cells"), ("line", "line")):
            out[f"e_{kind}_{label}_pj"] = sum(f[part] for f in found) / len(found)
    return out
