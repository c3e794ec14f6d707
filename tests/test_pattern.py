import json
from pathlib import Path

import pytest

from revmeas import pattern

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.9


def expectations():
    return json.loads((ROOT / "benches" / "pattern.expect.json").read_text())


def samples(expect, flip=None, q_wrong=None, swap=False, unsettled=None):
    """Perfect samples of every check, with planted faults:
    flip = (check index from, r, p): that cell holds the opposite value from that check on;
    q_wrong = (check index, bit): that Q bit reads the opposite value; swap: L and H exchanged;
    unsettled = (check index, r, p): that cell sits at the trip point."""
    names = ["time"] + [f"v(q{b})" for b in range(4)]
    names += [pattern.node(r, p, s) for r in range(16) for p in range(16) for s in ("l", "h")]
    rows = []
    for i, check in enumerate(expect["checks"]):
        values = [check["t_ns"] * 1e-9]
        q = check.get("q", "0000")
        for b in range(4):
            bit = int(q[3 - b])
            if q_wrong == (i, b):
                bit = 1 - bit
            values.append(VDD * bit)
        for r in range(16):
            for p in range(16):
                bit = int(check["map"][r][p])
                if flip and i >= flip[0] and (r, p) == flip[1:]:
                    bit = 1 - bit
                l, h = (VDD, 0.0) if bit else (0.0, VDD)
                if swap:
                    l, h = h, l
                if unsettled == (i, r, p):
                    l = h = VDD / 2
                values += [l, h]
        rows.append(values)
        # A sample between checks, as the 5 ns grid has, must not be taken for a check: every bit in
        # it is inverted (the cells still at full swing, so the hold margin stays VDD).
        rows.append([values[0] + 2.5e-9] + [VDD - v for v in values[1:]])
    return [n.lower() for n in names], rows


def test_clean_run_scores_zero():
    e = expectations()
    names, rows = samples(e)
    assert pattern.score(e, names, rows, VDD)[:2] == (0, 0)


def test_expectations_cover_the_pattern():
    e = expectations()
    kinds = [c["kind"] for c in e["checks"]]
    assert kinds[0] == "initial" and len(kinds) - 1 <= 40
    assert kinds.count("write") == 16 and kinds.count("read") == 20
    # Row 0 is written with the physical checkerboard: cell (0, p) = p mod 2 at the end.
    assert e["checks"][-1]["map"][0] == "".join(str(p % 2) for p in range(16))
    assert e["checks"][-1]["map"][7] == "".join(str(1 - (7 + p) % 2) for p in range(16))
    # Row 8 holds words 1010: bit b = 1 for b = 3 and 1, in columns 4b + c.
    assert e["checks"][-1]["map"][8] == "0000111100001111"


def test_a_half_select_upset_counts_once():
    e = expectations()
    # Cell (3, 5) is written by no access; flip it from check 12 on: one upset, no bit error.
    names, rows = samples(e, flip=(12, 3, 5))
    assert pattern.score(e, names, rows, VDD)[:2] == (0, 1)


def test_a_failed_write_is_a_bit_error_and_its_read_back_too():
    e = expectations()
    k = next(i for i, c in enumerate(e["checks"]) if c["kind"] == "write" and c["row"] == 8 and c["col"] == 2)
    # The written cell (8, 4*1 + 2) keeps its old value: one bit error at the write, and no upset
    # later although it stays wrong (the synthetic Q of its read-back is left right).
    names, rows = samples(e, flip=(k, 8, 6))
    assert pattern.score(e, names, rows, VDD)[:2] == (1, 0)


def test_wrong_q_bits_are_counted_each():
    e = expectations()
    k = next(i for i, c in enumerate(e["checks"]) if c["kind"] == "read")
    names, rows = samples(e, q_wrong=(k, 2))
    assert pattern.score(e, names, rows, VDD)[:2] == (1, 0)
    k2 = [i for i, c in enumerate(e["checks"]) if c["kind"] == "read"][5]
    names, rows = samples(e, q_wrong=(k2, 0))
    assert pattern.score(e, names, rows, VDD)[:2] == (1, 0)


def test_an_unsettled_cell_is_never_right():
    e = expectations()
    names, rows = samples(e, unsettled=(20, 10, 10))
    assert pattern.score(e, names, rows, VDD)[1] == 1


def test_swapped_storage_nodes_fail_the_initial_check():
    e = expectations()
    names, rows = samples(e, swap=True)
    with pytest.raises(pattern.PatternError, match="initial map"):
        pattern.score(e, names, rows, VDD)


def test_a_missing_sample_time_fails():
    e = expectations()
    names, rows = samples(e)
    with pytest.raises(pattern.PatternError, match="no sample"):
        pattern.score(e, names, rows[:-4], VDD)


def test_a_missing_vector_fails():
    e = expectations()
    names, rows = samples(e)
    names = [n if n != "v(q2)" else "v(qx)" for n in names]
    with pytest.raises(pattern.PatternError, match="v\\(q2\\)"):
        pattern.score(e, names, rows, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(pattern.PatternError):
        pattern.load_samples(tmp_path / "absent.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(q0)\n0 0.9\n5e-9 abc\n")
    with pytest.raises(pattern.PatternError, match="not numeric"):
        pattern.load_samples(bad)
    short = tmp_path / "short.dat"
    short.write_text("time v(q0)\n0 0.9\n5e-9\n")
    with pytest.raises(pattern.PatternError):
        pattern.load_samples(short)


def test_transient_op_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\nTransient op finished successfully\n")
    with pytest.raises(pattern.PatternError, match="transient"):
        pattern.check_log(log)
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.28e-07\nrun simulation(s) aborted\n")
    with pytest.raises(pattern.PatternError, match="stopped early"):
        pattern.check_log(log)
    log.write_text("Doing analysis at TEMP = 27\n")
    pattern.check_log(log)
    with pytest.raises(pattern.PatternError):
        pattern.check_log(tmp_path / "none.log")


def test_main_prints_figures_and_fails_without_samples(tmp_path, monkeypatch, capsys):
    e = expectations()
    names, rows = samples(e, flip=(30, 2, 2))
    (tmp_path / "pattern.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    end = max(check["t_ns"] for check in e["checks"]) * 1e-9
    (tmp_path / "pattern_hold.dat").write_text(f" time hold_raw\n 0 0.9\n 1.2e-08 0.7125\n {end:.9e} 0.9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.chdir(ROOT)
    assert pattern.main([]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out and "half_select_upsets = 1" in out
    assert "hold_margin_mv = 900.00" in out and "q_margin_mv = 450.00" in out
    assert "hold_margin_raw_mv = 712.50" in out
    (tmp_path / "pattern_hold.dat").unlink()
    assert pattern.main([]) == 1
    assert "pattern_hold.dat" in capsys.readouterr().out
    (tmp_path / "pattern.dat").unlink()
    assert pattern.main([]) == 1
    assert "error:" in capsys.readouterr().out


def column_of(names, name):
    return names.index(name)


def test_margins_of_a_clean_run():
    e = expectations()
    names, rows = samples(e)
    hold, q = pattern.margins(e, names, rows, VDD)
    assert hold == pytest.approx(900.0) and q == pytest.approx(450.0)


def dip(names, rows, i, r, p, l, h):
    rows[i][column_of(names, pattern.node(r, p, "l"))] = l
    rows[i][column_of(names, pattern.node(r, p, "h"))] = h


def test_hold_margin_is_the_smallest_dip_in_either_order():
    e = expectations()
    for first, second in ((0.30, 0.50), (0.50, 0.30)):
        names, rows = samples(e)
        dip(names, rows, 11, 3, 5, 0.60, 0.60 - first)     # |L - H| = first
        dip(names, rows, 31, 12, 9, 0.20, 0.20 + second)   # |L - H| = second, H above L
        hold, _ = pattern.margins(e, names, rows, VDD)
        assert hold == pytest.approx(300.0)


def test_the_accessed_word_is_left_out_only_during_its_access():
    e = expectations()
    k = next(i for i, c in enumerate(e["checks"]) if c["kind"] == "write")
    check = e["checks"][k]
    cell = (check["row"], 4 * 2 + check["col"])
    start, end = check["span_ns"]
    names, rows = samples(e)
    inside = next(i for i, row in enumerate(rows) if start <= row[0] * 1e9 < end)
    dip(names, rows, inside, *cell, 0.45, 0.45)
    assert pattern.margins(e, names, rows, VDD)[0] == pytest.approx(900.0)
    names, rows = samples(e)
    after = next(i for i, row in enumerate(rows) if row[0] * 1e9 >= end)
    dip(names, rows, after, *cell, 0.50, 0.35)
    assert pattern.margins(e, names, rows, VDD)[0] == pytest.approx(150.0)


def test_q_margin_follows_the_expected_bit():
    e = expectations()
    reads = [i for i, c in enumerate(e["checks"]) if c["kind"] == "read"]
    one = next(i for i in reads if e["checks"][i]["q"][3] == "1")
    zero = next(i for i in reads if e["checks"][i]["q"][3] == "0")
    names, rows = samples(e)
    rows[2 * one][column_of(names, "v(q0)")] = 0.70       # a 1 at 0.70 V: 250 mV
    rows[2 * zero][column_of(names, "v(q0)")] = 0.30      # a 0 at 0.30 V: 150 mV
    assert pattern.margins(e, names, rows, VDD)[1] == pytest.approx(150.0)
    rows[2 * zero][column_of(names, "v(q0)")] = 0.60      # a wrong 0: -150 mV
    assert pattern.margins(e, names, rows, VDD)[1] == pytest.approx(-150.0)


def test_margins_fail_on_a_missing_node():
    e = expectations()
    names, rows = samples(e)
    names = [n if n != pattern.node(4, 4, "h") else "v(other)" for n in names]
    with pytest.raises(pattern.PatternError, match="lack"):
        pattern.margins(e, names, rows, VDD)
