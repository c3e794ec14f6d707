import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, CONT, PSD, NWELL = rules.ACTIV, rules.CONT, rules.PSD, rules.NWELL
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(tmp_path, shapes, name="t.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x0, y0, x1, y1) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def tie(x, y=0.0):
    box = (x, y, x + 0.5, y + 0.5)
    return [(ACTIV, box), (PSD, box), (CONT, (x + 0.17, y + 0.17, x + 0.33, y + 0.33))]


def n_plus(x0, x1, y=0.0):
    return [(ACTIV, (x0, y, x1, y + 0.5))]


def lu_b(path):
    return rules.lu_b_worst(*rules.load(path))


def space(path, layer, width, run, rule):
    return rules.wide_space(*rules.load(path), layer, width, run, rule)


# LU.b

def test_lu_b_known_answer_each_side(tmp_path):
    near = lu_b(gds(tmp_path, tie(0) + n_plus(1.0, 19.9), "near.gds"))
    far = lu_b(gds(tmp_path, tie(0) + n_plus(1.0, 20.9), "far.gds"))
    assert near == pytest.approx(19.4, abs=0.03)
    assert far == pytest.approx(20.4, abs=0.03)
    assert near <= rules.LU_B_UM < far


def test_lu_b_worst_point_between_two_ties(tmp_path):
    inside = lu_b(gds(tmp_path, tie(0) + tie(40.0) + n_plus(1.0, 39.5), "in.gds"))
    outside = lu_b(gds(tmp_path, tie(0) + tie(42.0) + n_plus(1.0, 41.5), "out.gds"))
    assert inside == pytest.approx(19.75, abs=0.03)
    assert outside == pytest.approx(20.75, abs=0.03)


def test_lu_b_takes_the_farther_area_in_either_order(tmp_path):
    far, near = n_plus(10.0, 15.5, 2.0), n_plus(1.0, 5.5, 4.0)
    first = lu_b(gds(tmp_path, tie(0) + far + near, "a.gds"))
    second = lu_b(gds(tmp_path, near + far + tie(0), "b.gds"))
    assert first == pytest.approx(second, abs=1e-9)
    assert first == pytest.approx(math.hypot(15.0, 2.0), abs=0.03)


def test_lu_b_skips_n_plus_in_nwell_and_ties_without_contact(tmp_path):
    in_well = n_plus(30.0, 31.0) + [(NWELL, (29.0, -1.0, 32.0, 2.0))]
    dead_tie = [(ACTIV, (9.0, 0.0, 9.5, 0.5)), (PSD, (9.0, 0.0, 9.5, 0.5))]
    worst = lu_b(gds(tmp_path, tie(0) + n_plus(1.0, 10.5) + in_well + dead_tie))
    assert worst == pytest.approx(10.0, abs=0.03)


def test_lu_b_without_any_tie_fails(tmp_path):
    assert lu_b(gds(tmp_path, n_plus(0.0, 1.0))) == math.inf


def test_lu_b_without_n_plus_cannot_run(tmp_path):
    with pytest.raises(rules.LayoutError):
        lu_b(gds(tmp_path, tie(0)))


def test_well_only_cell_needs_no_n_plus_and_refuses_it(tmp_path):
    pmos_only = gds(tmp_path, [(ACTIV, (0.0, 0.0, 1.0, 0.5)), (PSD, (0.0, 0.0, 1.0, 0.5)),
                               (NWELL, (-0.4, -0.4, 1.4, 0.9))], "pmos.gds")
    with_n_plus = gds(tmp_path, tie(0) + n_plus(1.0, 2.0), "nplus.gds")
    assert run(pmos_only, "--well-only").returncode == 0
    assert "--well-only" in run(pmos_only, "--well-only").stdout
    assert run(pmos_only).returncode == 2
    assert run(with_n_plus, "--well-only").returncode == 2


# Wide-metal spacing

def bar_and_line(layer, gap, width=0.4, run=2.0, line=0.16):
    return [(layer, (0.0, 0.0, width, run)), (layer, (width + gap, 0.0, width + gap + line, run))]


def test_m1_wide_space_each_side(tmp_path):
    close = space(gds(tmp_path, bar_and_line(M1, 0.20), "c.gds"), "Metal1", 0.30, 1.0, 0.22)
    clear = space(gds(tmp_path, bar_and_line(M1, 0.23), "k.gds"), "Metal1", 0.30, 1.0, 0.22)
    assert close == pytest.approx(0.20) and clear == pytest.approx(0.23)


def test_wide_space_takes_the_closer_neighbour_in_either_order(tmp_path):
    bar = [(M1, (0.0, 0.0, 0.4, 2.0))]
    left, right = [(M1, (-0.41, 0.0, -0.25, 2.0))], [(M1, (0.61, 0.0, 0.77, 2.0))]
    first = space(gds(tmp_path, bar + left + right, "a.gds"), "Metal1", 0.30, 1.0, 0.22)
    second = space(gds(tmp_path, right + left + bar, "b.gds"), "Metal1", 0.30, 1.0, 0.22)
    assert first == pytest.approx(0.21) and second == pytest.approx(0.21)


def test_wide_space_needs_width_above_and_run_above(tmp_path):
    exact_width = gds(tmp_path, bar_and_line(M1, 0.19, width=0.30), "w.gds")
    short_run = gds(tmp_path, bar_and_line(M1, 0.19, run=0.9), "r.gds")
    assert space(exact_width, "Metal1", 0.30, 1.0, 0.22) is None
    assert space(short_run, "Metal1", 0.30, 1.0, 0.22) is None


def test_metal2_bound_is_tighter_than_metal1(tmp_path):
    path = gds(tmp_path, bar_and_line(M1, 0.23) + bar_and_line(M2, 0.23, width=0.45))
    lines, failed = rules.check(gds(tmp_path, tie(0) + n_plus(1.0, 2.0) + bar_and_line(M1, 0.23)
                                    + bar_and_line(M2, 0.23, width=0.45), "all.gds"))
    assert space(path, "Metal2", 0.39, 1.0, 0.24) == pytest.approx(0.23)
    assert failed
    assert any(line.startswith("m2_wide_space_um: 0.230") and line.endswith("FAIL") for line in lines)
    assert any(line.startswith("m1_wide_space_um: 0.230") and not line.endswith("FAIL") for line in lines)
    assert "wide_space_failures = 1" in lines


def test_ten_micron_rule_each_side(tmp_path):
    block = [(M3, (0.0, 0.0, 11.0, 11.0))]
    close = gds(tmp_path, block + [(M3, (11.5, 0.0, 11.7, 12.0))], "c.gds")
    clear = gds(tmp_path, block + [(M3, (11.65, 0.0, 11.85, 12.0))], "k.gds")
    assert space(close, "Metal3", 10.0, 10.0, 0.6) == pytest.approx(0.5)
    assert space(clear, "Metal3", 10.0, 10.0, 0.6) == pytest.approx(0.65)
    assert space(close, "Metal3", 0.39, 1.0, 0.24) is None   # beyond twice the 0.24 rule


def test_top_metal2_rule_each_side(tmp_path):
    close = gds(tmp_path, [(TM2, (0.0, 0.0, 6.0, 60.0)), (TM2, (10.9, 0.0, 16.9, 60.0))], "c.gds")
    clear = gds(tmp_path, [(TM2, (0.0, 0.0, 6.0, 60.0)), (TM2, (11.1, 0.0, 17.1, 60.0))], "k.gds")
    assert space(close, "TopMetal2", 5.0, 50.0, 5.0) == pytest.approx(4.9)
    assert space(clear, "TopMetal2", 5.0, 50.0, 5.0) == pytest.approx(5.1)


# Command line

def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), path, *options], capture_output=True, text=True)


def test_exit_codes(tmp_path):
    good = gds(tmp_path, tie(0) + n_plus(1.0, 5.0), "good.gds")
    far = gds(tmp_path, tie(0) + n_plus(1.0, 25.0), "far.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert run(good).returncode == 0
    result = run(far)
    assert result.returncode == 1 and "lu_b_worst_um = 24.50" in result.stdout
    assert "wide_space_failures = 0" in result.stdout and "FAIL LU.b" in result.stdout
    assert run(str(tmp_path / "missing.gds")).returncode == 2
    assert run(str(garbled)).returncode == 2
