import os
import subprocess
import sys

import pytest

from revmeas import offset

# Ramps in tests/cases/offset_*.dat are written by tests/cases/offset_make_cases.py.

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, f"offset_{name}.dat")


def figures(name):
    return offset.offset(offset.read_waveforms(case(name)))


def test_known_positive_offset_and_hysteresis():
    # up ramp changes between 6 and 8 mV, down ramp between 4 and 1 mV (steps 2 and 3 mV)
    f = figures("pos")
    assert f["offset_up_mv"] == pytest.approx(7.0, abs=1e-3)
    assert f["offset_down_mv"] == pytest.approx(2.5, abs=1e-3)
    assert f["offset_mv"] == pytest.approx(4.75, abs=1e-3)
    assert f["hyst_mv"] == pytest.approx(4.5, abs=1e-3)


def test_known_negative_offset_and_hysteresis():
    # the other order: down threshold above the up threshold, both below zero
    f = figures("neg")
    assert f["offset_up_mv"] == pytest.approx(-9.0, abs=1e-3)
    assert f["offset_down_mv"] == pytest.approx(-6.5, abs=1e-3)
    assert f["offset_mv"] == pytest.approx(-7.75, abs=1e-3)
    assert f["hyst_mv"] == pytest.approx(-2.5, abs=1e-3)


def test_dl_dlb_swap_flips_the_sign():
    cols = offset.read_waveforms(case("pos"))
    cols["v(dl)"], cols["v(dlb)"] = cols["v(dlb)"], cols["v(dl)"].copy()
    cols["v(q)"] = 0.9 - cols["v(q)"]          # the swapped amplifier decides the other way
    # the ramp now runs down first, which the bench never does: it must be refused, not read
    with pytest.raises(offset.OffsetError):
        offset.offset(cols)


@pytest.mark.parametrize("name, words", [
    ("never", "never changes"),
    ("first", "first strobe"),
    ("dither", "changes 3 times"),
    ("midlevel", "no logic level"),
    ("late", "strobe 25 .* reads 0 at the end of the slot and 1 before the next strobe"),
    ("drift", "strobe 31 .* reads 1 at the end of the slot and 0 before the next strobe"),
    ("noq", r"lacks v\(q\)"),
])
def test_invalid_samples_raise(name, words):
    with pytest.raises(offset.OffsetError, match=words):
        figures(name)


def test_late_decision_is_read_at_the_end_of_the_slot():
    # the same ramp with the decision in time gives the known answer, so only the late Q fails
    late = offset.read_waveforms(case("late"))
    good = offset.read_waveforms(case("pos"))
    assert offset.strobes(good)[1][24] == 1
    with pytest.raises(offset.OffsetError, match="end of the slot"):
        offset.strobes(late)


def test_missing_file_raises(tmp_path):
    with pytest.raises(offset.OffsetError, match="can't read"):
        offset.read_waveforms(str(tmp_path / "sa_offset.dat"))


def test_garbled_files_raise(tmp_path):
    lines = open(case("pos")).read().splitlines()
    bad = tmp_path / "text.dat"
    bad.write_text("\n".join(lines[:50] + [lines[50].replace("e-", "x-", 1)] + lines[51:]) + "\n")
    with pytest.raises(offset.OffsetError, match="not numbers"):
        offset.read_waveforms(str(bad))
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:]) + "\n")
    with pytest.raises(offset.OffsetError, match="fields"):
        offset.read_waveforms(str(short))
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:len(lines) // 3]) + "\n")      # ends inside the up ramp
    with pytest.raises(offset.OffsetError):
        offset.offset(offset.read_waveforms(str(cut)))
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(offset.OffsetError, match="empty"):
        offset.read_waveforms(str(empty))


def run_cli(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "revmeas.offset"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    (tmp_path / "sa_offset.dat").write_text(open(case("neg")).read())
    r = run_cli(tmp_path)
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(got["offset_mv"]) == pytest.approx(-7.75, abs=1e-3)
    assert float(got["hyst_mv"]) == pytest.approx(-2.5, abs=1e-3)


@pytest.mark.parametrize("name", ["never", "dither", None])
def test_cli_invalid_prints_nothing_and_fails(tmp_path, name):
    if name:
        (tmp_path / "sa_offset.dat").write_text(open(case(name)).read())
    r = run_cli(tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""
