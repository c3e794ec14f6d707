import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from revmeas import snm, wm

# WL ramps 0 to 0.9 V from 6 ns to 56 ns and the cell flips sharply at a chosen WL, so the margin is known.

ROOT = Path(__file__).parent.parent
VDD = 0.9


def sweep(path, data, wl_flip=None, start_ok=True, wl_at_ground_flip=False, bl_low=0.004, swapped=False):
    """Write a wm sweep file: the cell holds not data, then flips to data where WL = wl_flip. The
    driven-low bitline rises with WL from ground to 2 * bl_low, so it reads bl_low at mid-sweep."""
    t = np.linspace(0, 56e-9, 561)
    wl = np.clip((t - 6e-9) / 50e-9, 0, 1) * VDD
    if wl_at_ground_flip:
        flipped = t > 3e-9                       # flips while WL is still 0
    elif wl_flip is None:
        flipped = np.zeros_like(t, dtype=bool)
    else:
        flipped = wl >= wl_flip
    new_l = VDD if data == 1 else 0.0
    l = np.where(flipped, new_l, VDD - new_l)
    if not start_ok:
        l[0] = VDD / 2
    h = VDD - l
    low = 2 * bl_low * wl / VDD
    high = np.full_like(t, VDD)
    bl, blb = (low, high) if (data == 1) != swapped else (high, low)
    with open(path, "w") as fh:
        fh.write(" time v(wl) v(xs.xdut.l) v(xs.xdut.h) v(vdd) v(bl) v(blb)\n")
        for row in zip(t, wl, l, h, np.full_like(t, VDD), bl, blb):
            fh.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    return path


def test_known_margin_and_worst_in_both_orders(tmp_path):
    a1 = sweep(tmp_path / "a1.dat", 1, wl_flip=0.70)     # margin 200 mV
    a0 = sweep(tmp_path / "a0.dat", 0, wl_flip=0.60)     # margin 300 mV
    total, m1, m0, _ = wm.wm_mv(a1, a0)
    assert m1 == pytest.approx(200.0, abs=2.0)
    assert m0 == pytest.approx(300.0, abs=2.0)
    assert total == pytest.approx(200.0, abs=2.0)
    b1 = sweep(tmp_path / "b1.dat", 1, wl_flip=0.60)
    b0 = sweep(tmp_path / "b0.dat", 0, wl_flip=0.70)
    total, m1, m0, _ = wm.wm_mv(b1, b0)
    assert (m1, m0) == (pytest.approx(300.0, abs=2.0), pytest.approx(200.0, abs=2.0))
    assert total == pytest.approx(200.0, abs=2.0)


def test_low_bitline_known_and_worst_in_both_orders(tmp_path):
    # flips at WL = 0.45 V, mid-sweep: the low bitline reads its bl_low there
    a1 = sweep(tmp_path / "a1.dat", 1, wl_flip=0.45, bl_low=0.006)
    a0 = sweep(tmp_path / "a0.dat", 0, wl_flip=0.45, bl_low=0.003)
    assert wm.wm_mv(a1, a0)[3] == pytest.approx(6.0, abs=0.1)
    b1 = sweep(tmp_path / "b1.dat", 1, wl_flip=0.45, bl_low=0.003)
    b0 = sweep(tmp_path / "b0.dat", 0, wl_flip=0.45, bl_low=0.006)
    assert wm.wm_mv(b1, b0)[3] == pytest.approx(6.0, abs=0.1)
    # later flip, higher WL: the reading follows the flip instant (WL 0.675 V gives 1.5 x bl_low)
    c1 = sweep(tmp_path / "c1.dat", 1, wl_flip=0.675, bl_low=0.004)
    assert wm.wm_mv(c1, b0)[3] == pytest.approx(6.0, abs=0.1)
    assert wm.wm_mv(c1, a0)[3] == pytest.approx(6.0, abs=0.1)


def test_swapped_bitlines_are_invalid(tmp_path):
    good = sweep(tmp_path / "ok.dat", 0, wl_flip=0.6)
    with pytest.raises(wm.WmError, match="driven low"):
        wm.wm_mv(sweep(tmp_path / "sw.dat", 1, wl_flip=0.7, swapped=True), good)
    with pytest.raises(wm.WmError, match="driven low"):
        wm.wm_mv(sweep(tmp_path / "ok1.dat", 1, wl_flip=0.7), sweep(tmp_path / "sw0.dat", 0, wl_flip=0.6, swapped=True))


def test_short_row_fails(tmp_path):
    path = sweep(tmp_path / "short.dat", 1, wl_flip=0.7)
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wm.WmError, match="expected"):
        wm.wm_mv(path, sweep(tmp_path / "ok.dat", 0, wl_flip=0.6))


def test_flip_direction_matters(tmp_path):
    # a write-0 file read as a write-1 sweep starts in the wrong state: invalid, not a margin
    d0 = sweep(tmp_path / "d0.dat", 0, wl_flip=0.6)
    with pytest.raises(wm.WmError):
        wm.wm_mv(d0, d0)


def test_no_flip_is_invalid(tmp_path):
    with pytest.raises(wm.WmError, match="no flip"):
        wm.wm_mv(sweep(tmp_path / "n1.dat", 1), sweep(tmp_path / "n0.dat", 0, wl_flip=0.6))


def test_flip_at_wl_ground_is_invalid(tmp_path):
    with pytest.raises(wm.WmError, match="ground"):
        wm.wm_mv(sweep(tmp_path / "g1.dat", 1, wl_at_ground_flip=True),
                 sweep(tmp_path / "g0.dat", 0, wl_flip=0.6))


def test_wrong_start_is_invalid(tmp_path):
    with pytest.raises(wm.WmError, match="start"):
        wm.wm_mv(sweep(tmp_path / "s1.dat", 1, wl_flip=0.7, start_ok=False),
                 sweep(tmp_path / "s0.dat", 0, wl_flip=0.6))


def test_missing_or_garbled_file_fails(tmp_path):
    good = sweep(tmp_path / "ok.dat", 0, wl_flip=0.6)
    with pytest.raises(wm.WmError):
        wm.wm_mv(tmp_path / "absent.dat", good)
    bad = tmp_path / "bad.dat"
    bad.write_text(good.read_text().replace("e-09", "e-0x", 3))
    with pytest.raises(wm.WmError):
        wm.wm_mv(bad, good)


def test_cli_prints_nothing_on_invalid(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    sweep(tmp_path / "wm_d1.dat", 1, wl_flip=0.7)
    sweep(tmp_path / "wm_d0.dat", 0, wl_flip=0.6)
    ok = subprocess.run([sys.executable, "-m", "revmeas.wm"], cwd=ROOT, env=env,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert "wm_mv = 200" in ok.stdout
    assert "bl_low_mv = 6.2" in ok.stdout
    sweep(tmp_path / "wm_d1.dat", 1, wl_at_ground_flip=True)
    bad = subprocess.run([sys.executable, "-m", "revmeas.wm"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "=" not in bad.stdout


def hsel_run(path, data, flip=False, csl_rises=True, start_ok=True):
    t = np.linspace(0, 6.5e-9, 326)
    csl = np.where(t > 1.6e-9, VDD, 0.0) if csl_rises else np.zeros_like(t)
    held_l = 0.0 if data == 1 else VDD           # the cell holds not data
    l = np.full_like(t, held_l)
    if flip:
        l = np.where(t > 3e-9, VDD - held_l, held_l)
    if not start_ok:
        l[0] = VDD / 2
    h = VDD - l
    np.savetxt(path, np.column_stack([t, csl, l, h, np.full_like(t, VDD)]),
               header="time v(csl) v(l) v(h) v(vdd)", comments="")
    return path


def test_hsel_flips_known_and_both_orders(tmp_path):
    assert snm.flips(hsel_run(tmp_path / "a.dat", 1), 1)[0] == 0
    assert snm.flips(hsel_run(tmp_path / "b.dat", 1, flip=True), 1)[0] == 1
    assert snm.flips(hsel_run(tmp_path / "c.dat", 0, flip=True), 0)[0] == 1
    assert snm.flips(hsel_run(tmp_path / "d.dat", 0), 0)[0] == 0
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    for names, expect in ((("b.dat", "d.dat"), 1), (("a.dat", "c.dat"), 1), (("a.dat", "d.dat"), 0)):
        out = subprocess.run([sys.executable, "-m", "revmeas.snm", "--flips", "hsel_flips", *names],
                             cwd=ROOT, env=env, capture_output=True, text=True)
        assert out.returncode == 0, out.stderr
        assert f"hsel_flips = {expect}" in out.stdout


def test_hsel_invalid_runs_fail(tmp_path):
    with pytest.raises(snm.SnmError):
        snm.flips(hsel_run(tmp_path / "x.dat", 1, csl_rises=False), 1)
    with pytest.raises(snm.SnmError):
        snm.flips(hsel_run(tmp_path / "y.dat", 1, start_ok=False), 1)
    with pytest.raises(snm.SnmError):
        snm.flips(hsel_run(tmp_path / "z.dat", 0), 1)     # holds 1, but a dat = 1 run needs 0
    with pytest.raises(snm.SnmError):
        snm.flips(tmp_path / "absent.dat", 1)
