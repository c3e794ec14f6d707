import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from revmeas import snm

# snm_steep_*.dat: two near-ideal inverters at 0.9 V with thresholds 0.35 V (H = f(L)) and 0.45 V
# (L = g(H)), so the lobes are rectangles with largest squares of 350 mV (L = 0) and 450 mV (L = 1).

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 0.9


def step_inverter(x, vm, width=0.002):
    return np.clip(VDD * (vm + width / 2 - x) / width, 0.0, VDD)


def write_vtc(path, forced, response):
    with open(path, "w") as fh:
        fh.write(" v-sweep v(a) v(b)\n")
        for f, r in zip(forced, response):
            fh.write(f" {f:.6e} {f:.6e} {r:.6e}\n")


SWEEP = np.linspace(0.0, VDD, 901)


def test_steep_known_answer():
    total, l0, l1 = snm.snm_mv(CASES / "snm_steep_l.dat", CASES / "snm_steep_h.dat")
    assert l0 == pytest.approx(350.0, abs=2.0)
    assert l1 == pytest.approx(450.0, abs=2.0)
    assert total == pytest.approx(350.0, abs=2.0)


def test_worst_lobe_picked_in_both_orders():
    # lobe L=0 the smaller (350 vs 450) ...
    a = snm.lobes(SWEEP, step_inverter(SWEEP, 0.35), step_inverter(SWEEP, 0.45), SWEEP)
    assert a[0] == pytest.approx(0.350, abs=0.002) and a[1] == pytest.approx(0.450, abs=0.002)
    # ... and lobe L=1 the smaller (450 vs 350): the margin follows the smaller in either case
    b = snm.lobes(SWEEP, step_inverter(SWEEP, 0.55), step_inverter(SWEEP, 0.45), SWEEP)
    assert b[0] == pytest.approx(0.450, abs=0.002) and b[1] == pytest.approx(0.350, abs=0.002)


def brute_force_square(f, g):
    """Largest square in lobe L=0 by search: lower-left corner on curve B (x = g(y)), upper-right
    corner at or under curve A (y = f(x)); independent of the rotated-coordinate method."""
    best = 0.0
    for y0 in np.linspace(VDD / 2, VDD, 901):
        x0 = g(y0)
        s = np.linspace(0, VDD / 2, 4501)
        ok = (y0 + s) <= f(x0 + s)
        if ok.all():
            best = max(best, s[-1])
        elif not ok[0]:
            continue
        else:
            best = max(best, s[np.argmin(ok) - 1])
    return best


def test_smooth_symmetric_against_brute_force():
    gain = 8.0

    def f(x):
        return VDD / 2 * (1 - np.tanh(gain * (x - VDD / 2) / VDD * 2))

    expect = brute_force_square(f, f)
    got = snm.lobes(SWEEP, f(SWEEP), f(SWEEP), SWEEP)
    assert 0.15 < expect < 0.35
    assert got[0] == pytest.approx(expect, abs=0.001)
    assert got[1] == pytest.approx(expect, abs=0.001)   # symmetric cell: equal lobes


def test_vanished_lobe_gives_zero():
    # H = f(L) only reaches 0.3 V (its pull-up loses to a disturb): the L=0 state is gone
    weak = np.minimum(step_inverter(SWEEP, 0.35), 0.3)
    s = snm.lobes(SWEEP, weak, step_inverter(SWEEP, 0.45), SWEEP)
    assert s == (0.0, 0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(snm.SnmError):
        snm.snm_mv(tmp_path / "none_l.dat", CASES / "snm_steep_h.dat")


def test_garbled_file_fails():
    with pytest.raises(snm.SnmError):
        snm.snm_mv(CASES / "snm_garbled_l.dat", CASES / "snm_steep_h.dat")


def test_short_or_two_column_file_fails(tmp_path):
    write_vtc(tmp_path / "short.dat", SWEEP[:5], SWEEP[:5])
    with pytest.raises(snm.SnmError):
        snm.snm_mv(tmp_path / "short.dat", CASES / "snm_steep_h.dat")
    (tmp_path / "two.dat").write_text("".join(f"{x} {x}\n" for x in SWEEP))
    with pytest.raises(snm.SnmError):
        snm.snm_mv(tmp_path / "two.dat", CASES / "snm_steep_h.dat")


def test_cli_prints_figures_or_nothing(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    for name in ("vtc_l.dat", "vtc_h.dat"):
        (tmp_path / name).write_text((CASES / ("snm_steep_" + name[4:])).read_text())
    ok = subprocess.run([sys.executable, "-m", "revmeas.snm", "rsnm_mv"], cwd=ROOT, env=env,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    figures = dict(line.split(" = ") for line in ok.stdout.splitlines())
    assert float(figures["rsnm_mv"]) == pytest.approx(350.0, abs=2.0)
    assert float(figures["rsnm_mv_l1"]) == pytest.approx(450.0, abs=2.0)
    (tmp_path / "vtc_h.dat").unlink()
    bad = subprocess.run([sys.executable, "-m", "revmeas.snm", "rsnm_mv"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert "=" not in bad.stdout
