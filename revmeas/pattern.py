import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from revmeas import energy

# A cell reads 1 where V(L) - V(H) > VDD/2 and 0 below -VDD/2; Q reads 1 above 0.8 VDD and 0 below
# 0.2 VDD. Anything between is never right. hold_margin_mv leaves out the word being accessed.
ROWS, COLS, BITS = 16, 16, 4
RAW_MASKED_V = 5.0


class PatternError(Exception):
    """The run can't be scored: the figures would mean nothing."""


def node(r, p, side):
    """A storage node as the decks name it on the extracted array."""
    return f"v(xdut.xarr.xr{r}c{p}_{side})"


def load_samples(path):
    """wrdata output with wr_singlescale and wr_vecnames: a header of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"no sample file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise PatternError(f"{path} holds no samples")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise PatternError(f"{path} line {number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PatternError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise PatternError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    return names, rows


def sample_at(names, rows, t_ns):
    """{name: value} of the sample row at t_ns (within 1 ps); the grid must hold that time."""
    for values in rows:
        if abs(values[0] * 1e9 - t_ns) < 1e-3:
            return dict(zip(names[1:], values[1:]))
    raise PatternError(f"no sample at {t_ns} ns")


def cell_value(sample, r, p, vdd):
    try:
        d = sample[node(r, p, "l")] - sample[node(r, p, "h")]
    except KeyError as missing:
        raise PatternError(f"the samples lack {missing}") from None
    return 1 if d > vdd / 2 else 0 if d < -vdd / 2 else None


def q_value(sample, b, vdd):
    try:
        v = sample[f"v(q{b})"]
    except KeyError:
        raise PatternError(f"the samples lack v(q{b})") from None
    return 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None


def score(expect, names, rows, vdd):
    """Return (bit_errors, half_select_upsets, notes)."""
    checks = expect["checks"]
    if not checks or checks[0]["kind"] != "initial":
        raise PatternError("the expectations start with no initial map")
    bit_errors, upsets, notes = 0, 0, []
    right_before = None
    for check in checks:
        sample = sample_at(names, rows, check["t_ns"])
        want = [[int(ch) for ch in line] for line in check["map"]]
        if len(want) != ROWS or any(len(line) != COLS for line in want):
            raise PatternError(f"the expected map at {check['t_ns']} ns is not {ROWS} x {COLS}")
        got = [[cell_value(sample, r, p, vdd) for p in range(COLS)] for r in range(ROWS)]
        right = [[got[r][p] == want[r][p] for p in range(COLS)] for r in range(ROWS)]
        if check["kind"] == "initial":
            wrong = [(r, p) for r in range(ROWS) for p in range(COLS) if not right[r][p]]
            if wrong:
                raise PatternError(f"the initial map is not the one set: {len(wrong)} cells differ, first {wrong[0]}")
            right_before = right
            continue
        written = set()
        if check["kind"] == "write":
            c = check["col"]
            written = {(check["row"], 4 * b + c) for b in range(BITS)}
            for r, p in sorted(written):
                if not right[r][p]:
                    bit_errors += 1
                    notes.append(f"access {check['access']}: cell ({r},{p}) does not hold the written bit")
        elif check["kind"] == "read":
            for b in range(BITS):
                expected = int(check["q"][3 - b])
                q = q_value(sample, b, vdd)
                if q != expected:
                    bit_errors += 1
                    notes.append(f"access {check['access']}: Q{b} = {q}, expected {expected}")
        elif check["kind"] != "hold":  # hold: an idle span, only the map is compared
            raise PatternError(f"unknown access kind {check['kind']!r}")
        for r in range(ROWS):
            for p in range(COLS):
                if (r, p) not in written and right_before[r][p] and not right[r][p]:
                    upsets += 1
                    notes.append(f"access {check['access']}: cell ({r},{p}) upset to {got[r][p]}")
        right_before = right
    return bit_errors, upsets, notes


def accessed_word(checks, t_ns):
    """The cells of the word whose access spans t_ns (empty between accesses and before the first)."""
    for check in checks:
        span = check.get("span_ns")
        if span and span[0] <= t_ns < span[1] and check["kind"] in ("read", "write"):
            return {(check["row"], 4 * b + check["col"]) for b in range(BITS)}
    return set()


def margins(expect, names, rows, vdd):
    """(hold_margin_mv, q_margin_mv); q_margin_mv is None where the checks hold no read."""
    index = {name: i for i, name in enumerate(names)}
    try:
        pairs = [(r, p, index[node(r, p, "l")], index[node(r, p, "h")]) for r in range(ROWS) for p in range(COLS)]
    except KeyError as missing:
        raise PatternError(f"the samples lack {missing}") from None
    hold = math.inf
    for values in rows:
        skip = accessed_word(expect["checks"], values[0] * 1e9)
        for r, p, il, ih in pairs:
            if (r, p) not in skip:
                hold = min(hold, abs(values[il] - values[ih]))
    if not math.isfinite(hold):
        raise PatternError("no cell sample for the hold margin")
    q_margin = None
    for check in expect["checks"]:
        if check["kind"] != "read":
            continue
        sample = sample_at(names, rows, check["t_ns"])
        for b in range(BITS):
            if f"v(q{b})" not in sample:
                raise PatternError(f"the samples lack v(q{b})")
            sign = 1 if check["q"][3 - b] == "1" else -1
            m = sign * (sample[f"v(q{b})"] - vdd / 2)
            q_margin = m if q_margin is None else min(q_margin, m)
    return 1e3 * hold, None if q_margin is None else 1e3 * q_margin


def raw_hold(path, t_end_ns):
    """(hold margin in mV, its time in ns) from the deck's raw-point file: per time point, the smallest
    |L - H| over the cells not being accessed (accessed cells carry 10 V more, so they never win)."""
    names, rows = load_samples(path)
    if names[:1] != ["time"] or len(names) != 2:
        raise PatternError(f"{path}: expected the columns time and one hold vector, got {names}")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise PatternError(f"{path}: time does not increase")
    if rows[-1][0] * 1e9 < t_end_ns - 1e-3:
        raise PatternError(f"{path} ends at {rows[-1][0] * 1e9:.3f} ns, before the last check at {t_end_ns} ns")
    t, hold = min(rows, key=lambda row: row[1])
    if not 0 <= hold < RAW_MASKED_V:
        raise PatternError(f"{path}: no time point with a cell left in (smallest value {hold:.3f} V)")
    return 1e3 * hold, 1e9 * t


def write_energy(folder, spec, vdd):
    """The write energy split of revmeas.energy from the deck's raw-point file."""
    names, rows = load_samples(folder / spec["file"])
    if names[:1] != ["time"] or len(rows) < 3:
        raise PatternError(f"{spec['file']}: no time column or too few points")
    data = np.array(rows)
    t_ns = data[:, 0] * 1e9
    if np.any(np.diff(t_ns) <= 0):
        raise PatternError(f"{spec['file']}: time does not increase")
    vectors = {name: data[:, k] for k, name in enumerate(names)}
    return energy.figures(t_ns, vectors, vdd, spec)


def check_log(path):
    """The deck's log must exist, show that the operating point converged without ngspice's transient
    fallback, and show no aborted analysis (linearize fills a cut run with zeros)."""
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"no log {path}")
    text = path.read_text(errors="replace").lower()
    if "transient op" in text:
        raise PatternError("the operating point fell back to a transient one")
    for sign in ("timestep too small", "simulation(s) aborted", "no simulations run"):
        if sign in text:
            raise PatternError(f"the simulation stopped early ('{sign}'): its samples past that point are not the circuit's")


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    expect_path = Path(argv[0] if argv else "benches/pattern.expect.json")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        expect = json.loads(expect_path.read_text())
        check_log(folder / "run.log")
        names, rows = load_samples(folder / expect.get("samples", "pattern.dat"))
        bit_errors, upsets, notes = score(expect, names, rows, vdd)
        hold_mv, q_mv = margins(expect, names, rows, vdd)
        raw = None
        if "hold_raw" in expect:
            raw = raw_hold(folder / expect["hold_raw"], max(check["t_ns"] for check in expect["checks"]))
        split = write_energy(folder, expect["energy_split"], vdd) if "energy_split" in expect else {}
    except (PatternError, energy.EnergyError, KeyError, ValueError, OSError) as error:
        print(f"error: pattern scorer: {error}")
        return 1
    for line in notes[:40]:
        print("note:", line)
    labels = expect.get("figures", {})
    if any(check["kind"] in ("read", "write") for check in expect["checks"]):
        print(f"{labels.get('bit_errors', 'bit_errors')} = {bit_errors}")
    print(f"{labels.get('upsets', 'half_select_upsets')} = {upsets}")
    print(f"{labels.get('hold_margin', 'hold_margin_mv')} = {hold_mv:.2f}")
    if raw is not None:
        print(f"note: raw-point hold margin at {raw[1]:.3f} ns")
        print(f"hold_margin_raw_mv = {raw[0]:.2f}")
    if q_mv is not None:
        print(f"{labels.get('q_margin', 'q_margin_mv')} = {q_mv:.2f}")
    for name, value in split.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
