import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from revmeas import pattern

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches as gb  # noqa: E402

VDD = 0.9
T_END_NS = 60.0

# Word (0, 1) is accessed from 20 to 40 ns. The grid of the pattern deck samples every 5 ns.
CHECKS = [{"access": None, "kind": "initial", "t_ns": 2.5},
          {"access": 0, "kind": "read", "row": 0, "col": 1, "t_ns": 37.5, "span_ns": [20.0, 40.0]}]


def hold_file(path, rows):
    path.write_text(" time hold_raw\n" + "".join(f" {t:.9e} {v:.9e}\n" for t, v in rows))
    return path


def test_raw_hold_known_answer_in_both_orders(tmp_path):
    early = hold_file(tmp_path / "a.dat", [(0, 0.9), (12.5e-9, 0.25), (13e-9, 0.9), (30e-9, 0.4), (60e-9, 0.9)])
    assert pattern.raw_hold(early, T_END_NS) == (pytest.approx(250.0), pytest.approx(12.5))
    late = hold_file(tmp_path / "b.dat", [(0, 0.9), (12.5e-9, 0.4), (13e-9, 0.9), (30e-9, 0.25), (60e-9, 0.9)])
    assert pattern.raw_hold(late, T_END_NS) == (pytest.approx(250.0), pytest.approx(30.0))


def test_raw_hold_invalid_files_fail(tmp_path):
    with pytest.raises(pattern.PatternError, match="no sample file"):
        pattern.raw_hold(tmp_path / "absent.dat", T_END_NS)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time hold_raw\n 0 0.9\n 1e-9 0.9x\n")
    with pytest.raises(pattern.PatternError, match="not numeric"):
        pattern.raw_hold(garbled, T_END_NS)
    with pytest.raises(pattern.PatternError, match="ends at"):
        pattern.raw_hold(hold_file(tmp_path / "short.dat", [(0, 0.9), (30e-9, 0.9)]), T_END_NS)
    with pytest.raises(pattern.PatternError, match="does not increase"):
        pattern.raw_hold(hold_file(tmp_path / "back.dat", [(0, 0.9), (30e-9, 0.9), (20e-9, 0.9), (60e-9, 0.9)]),
                         T_END_NS)
    with pytest.raises(pattern.PatternError, match="no time point"):
        pattern.raw_hold(hold_file(tmp_path / "masked.dat", [(0, 10.9), (60e-9, 10.9)]), T_END_NS)
    two = tmp_path / "two.dat"
    two.write_text(" time a b\n 0 0.9 0.9\n 6e-8 0.9 0.9\n")
    with pytest.raises(pattern.PatternError, match="columns"):
        pattern.raw_hold(two, T_END_NS)


def deck_block():
    """The hold-margin lines of the committed pattern deck's control block."""
    lines = (ROOT / "benches" / "pattern.sp").read_text().splitlines()
    start = lines.index("* HOLD MARGIN ON THE RAW TIME POINTS")
    end = lines.index("wrdata pattern_hold.dat hold_raw", start)
    return lines[start:end + 1]


def toy_deck(dips):
    """Every cell of a 16 x 16 array holds 1 at full swing, except the dips: (r, p, t_ns, L) pulls L
    of that cell to L volts for 0.4 ns from t_ns."""
    sources = []
    for r in range(16):
        for p in range(16):
            points = [(0.0, VDD)]
            for dr, dp, t, low in dips:
                if (dr, dp) == (r, p):
                    points += [(t, VDD), (t + 0.1, low), (t + 0.3, low), (t + 0.4, VDD)]
            points.append((T_END_NS, VDD))
            wave = " ".join(f"{t}n {v}" for t, v in points)
            sources.append(f"vl{r}_{p} xr{r}c{p}_l 0 pwl({wave})")
            sources.append(f"vh{r}_{p} xr{r}c{p}_h 0 0")
    return "\n".join(["toy array for the raw-point hold margin",
                      ".subckt arr", *sources, ".ends arr",
                      ".subckt mac", "xarr arr", ".ends mac",
                      "xdut mac",
                      *gb.hold_lists(CHECKS),
                      f".tran 5n {T_END_NS}n 0 0.5n",
                      ".control", "run", "set wr_singlescale", "set wr_vecnames",
                      *deck_block(),
                      "linearize", "wrdata grid.dat xdut.xarr.xr3c5_l xdut.xarr.xr3c5_h",
                      "quit", ".endc", ".end", ""])


def run_toy(tmp_path, dips):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "toy.sp").write_text(toy_deck(dips))
    done = subprocess.run([ngspice, "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return pattern.raw_hold(tmp_path / "pattern_hold.dat", T_END_NS)


def test_the_deck_catches_a_dip_between_grid_points(tmp_path):
    # Cell (3, 5) is never accessed and dips to 0.3 V between the grid points at 10 and 15 ns; the
    # accessed cell (0, 1) dips deeper inside its word's access and less after it.
    hold, t = run_toy(tmp_path, [(3, 5, 12.3, 0.3), (0, 1, 25.2, 0.1), (0, 9, 30.2, 0.05), (0, 1, 45.2, 0.5)])
    assert hold == pytest.approx(300.0, abs=5.0)
    assert 12.3 < t < 12.8
    names, rows = pattern.load_samples(tmp_path / "grid.dat")
    assert min(abs(row[1] - row[2]) for row in rows) == pytest.approx(VDD)


def test_the_deck_leaves_out_the_accessed_word_only_during_its_access(tmp_path):
    # (0, 9) is in word (0, 1) (column 4 * 2 + 1); its dip at 30 ns is left out, (0, 1)'s at 45 ns is not.
    hold, t = run_toy(tmp_path, [(0, 1, 25.2, 0.1), (0, 9, 30.2, 0.05), (0, 1, 45.2, 0.5)])
    assert hold == pytest.approx(500.0, abs=5.0)
    assert 45.2 < t < 45.7
