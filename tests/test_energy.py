import numpy as np
import pytest

from revmeas import energy, pattern
from revmeas.energy import EnergyError

VDD = 1.2
T_ACC = [0.0, 40.0, 80.0, 120.0, 160.0]


def pulse(t, start, stop, value, edge=0.05):
    """value between start and stop, with linear edges of `edge` ns."""
    return value * np.clip(np.minimum((t - start) / edge, (stop - t) / edge), 0, 1)


def run(hsel_ua=(2.0, 3.0), written_fc=15.0, line_written_fc=5.0, csl=(10.3, 15.3)):
    """Two accesses, a write [0, 40] and its read [40, 80] (then a second write and read with the
    roles of two columns), with 1 uA of leakage, each column's half-selected cells conducting hsel_ua
    while CSL is high, and each written cell taking written_fc from the supply in the 0.5 ns after CSL
    rises, line_written_fc of it through the grounded line."""
    t = np.linspace(0.0, 160.0, 160001)
    supply = np.full_like(t, 1e-6)
    vectors = {}
    for w, start in enumerate((0.0, 80.0)):
        rise, fall = start + csl[0], start + csl[1]
        for c, hsel in enumerate(hsel_ua):
            name = f"i(line{w}{c})"
            flip = pulse(t, rise + 0.1, rise + 0.6, 1.0)
            # areas exact: 0.45 ns of the flip pulse and 5 ns of the hsel pulse at full value
            written = flip * written_fc * 1e-15 / (0.45e-9)
            line_written = flip * line_written_fc * 1e-15 / (0.45e-9)
            hsel_current = pulse(t, rise - 0.025, fall + 0.025, hsel * 1e-6)
            vectors[name] = hsel_current + line_written
            supply = supply + hsel_current + written
            vectors[f"v(csl{w}{c})"] = pulse(t, rise - 0.05, fall + 0.05, VDD, edge=0.1)
    vectors["i(vam_array)"] = supply
    return t, vectors


def spec(kinds=("wopp", "wopp")):
    return {"writes": [{"access": 2 * w, "base": 2 * w + 1, "kind": kinds[w],
                        "columns": [{"csl": f"v(csl{w}{c})", "line": f"i(line{w}{c})"} for c in range(2)]}
                       for w in range(2)],
            "t_acc_ns": T_ACC}


def test_split_known_answer():
    t, vectors = run()
    found = energy.split_write(t, vectors, VDD, spec()["writes"][0], T_ACC)
    # half-selected: (2 + 3) uA for the 5 ns CSL pulse at 1.2 V = 30 fJ; written: 2 x 15 fC at 1.2 V = 36 fJ
    assert found["hsel"] == pytest.approx(0.030, rel=0.02)
    assert found["written"] == pytest.approx(0.036, rel=0.03)
    assert found["line"] == pytest.approx(0.030 + 2 * 5e-15 * VDD * 1e12, rel=0.02)
    assert found["base"] == pytest.approx(VDD * 1e-6 * 40e-9 * 1e12, rel=1e-3)


def test_split_scales_with_the_hsel_current_not_the_written_cells():
    t, vectors = run(hsel_ua=(4.0, 6.0))
    found = energy.split_write(t, vectors, VDD, spec()["writes"][0], T_ACC)
    assert found["hsel"] == pytest.approx(0.060, rel=0.02)
    assert found["written"] == pytest.approx(0.036, rel=0.03)
    t, vectors = run(written_fc=30.0)
    found = energy.split_write(t, vectors, VDD, spec()["writes"][0], T_ACC)
    assert found["hsel"] == pytest.approx(0.030, rel=0.02)
    assert found["written"] == pytest.approx(0.072, rel=0.03)


@pytest.mark.parametrize("kinds", [("wcb", "wopp"), ("wopp", "wcb")])
def test_figures_keep_each_kind_apart(kinds):
    t, vectors = run()
    # the second write's columns carry twice the current
    for c in range(2):
        vectors["i(vam_array)"] = vectors["i(vam_array)"] + np.where(t > 80, vectors[f"i(line1{c})"], 0)
        vectors[f"i(line1{c})"] = 2 * vectors[f"i(line1{c})"]
    out = energy.figures(t, vectors, VDD, spec(kinds))
    assert out[f"e_{kinds[0]}_hsel_cells_pj"] == pytest.approx(0.030, rel=0.02)
    assert out[f"e_{kinds[1]}_hsel_cells_pj"] == pytest.approx(0.060, rel=0.02)
    assert out[f"e_{kinds[0]}_write_cells_pj"] == pytest.approx(0.036, rel=0.03)


def test_line_current_the_wrong_way_fails():
    t, vectors = run()
    vectors["i(line00)"] = -vectors["i(line00)"]
    with pytest.raises(EnergyError):
        energy.split_write(t, vectors, VDD, spec()["writes"][0], T_ACC)


def test_more_hsel_than_the_array_took_fails():
    t, vectors = run()
    vectors["i(line00)"] = 10 * vectors["i(line00)"]
    with pytest.raises(EnergyError):
        energy.split_write(t, vectors, VDD, spec()["writes"][0], T_ACC)


@pytest.mark.parametrize("garble", ["missing line", "missing csl", "no csl pulse", "short csl", "window"])
def test_garbled_run_fails(garble):
    t, vectors = run(csl=(10.3, 12.3) if garble == "short csl" else (10.3, 15.3))
    write = spec()["writes"][0]
    times = T_ACC
    if garble == "missing line":
        del vectors["i(line01)"]
    elif garble == "missing csl":
        del vectors["v(csl00)"]
    elif garble == "no csl pulse":
        vectors["v(csl00)"] = np.zeros_like(t)
    elif garble == "window":
        times = [0.0, 40.0, 80.0, 120.0, 500.0]
        write = dict(write, access=2, base=3)
    with pytest.raises(EnergyError):
        energy.split_write(t, vectors, VDD, write, times)


def test_scorer_reads_the_raw_file(tmp_path):
    t, vectors = run()
    names = ["time"] + sorted(vectors)
    rows = np.column_stack([t * 1e-9] + [vectors[n] for n in sorted(vectors)])[::10]
    with open(tmp_path / "lines.dat", "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows)
    out = pattern.write_energy(tmp_path, dict(spec(), file="lines.dat"), VDD)
    assert out["e_wopp_hsel_cells_pj"] == pytest.approx(0.030, rel=0.02)
    (tmp_path / "bad.dat").write_text("time i(vam_array)\n0 1\n1 nan\n")
    with pytest.raises(pattern.PatternError):
        pattern.write_energy(tmp_path, dict(spec(), file="bad.dat"), VDD)
    with pytest.raises(pattern.PatternError):
        pattern.write_energy(tmp_path, dict(spec(), file="absent.dat"), VDD)


# ---- THE POWER DECK'S PART ----

def test_power_part_measures_the_grounded_line_of_each_written_column():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import gen_benches

    part, expect = gen_benches.power_part()
    split = expect["energy_split"]
    lines = {w["access"]: [c["line"] for c in w["columns"]] for w in split["writes"]}
    # (5,0) 0000 grounds VSSL, (5,0) 1111 and the all-opposite 1111 writes ground VSSR
    assert lines[0] == [f"i(v.xdut.vln_vssl{p})" for p in (0, 4, 8, 12)]
    assert lines[2] == [f"i(v.xdut.vln_vssr{p})" for p in (0, 4, 8, 12)]
    assert lines[4] == lines[6] == [f"i(v.xdut.vln_vssr{p})" for p in (1, 5, 9, 13)]
    assert [w["kind"] for w in split["writes"]] == ["wcb", "wcb", "wopp", "wopp"]
    assert [w["base"] for w in split["writes"]] == [1, 3, 5, 7]
    for p in (0, 1, 4, 5, 8, 9, 12, 13):
        for kind in ("VSSL", "VSSR"):
            assert f"Vln_{kind.lower()}{p} {kind}A{p} {kind}{p} 0" in part
    assert "set energy = ( i(vam_array) " in part


def test_line_ammeters_fail_without_the_array():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import gen_benches

    with pytest.raises(ValueError):
        gen_benches.line_ammeters([".subckt revtencell_split VDD_ARRAY VSS", "xrd A B rowdec",
                                   ".ends revtencell_split"], [0])
