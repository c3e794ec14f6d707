import pytest

from revmeas.wrdata import read_rows


class Bad(Exception):
    pass


def test_header_then_numbers(tmp_path):
    f = tmp_path / "a.dat"
    f.write_text("time v(x)\n0 1.5\n1e-9 -2\n")
    assert read_rows(f, Bad, 2, 2, "two columns") == [[0.0, 1.5], [1e-9, -2.0]]


def test_garbled_row_short_row_and_few_rows_fail(tmp_path):
    f = tmp_path / "a.dat"
    f.write_text("0 1\nx 2\n")
    with pytest.raises(Bad, match="not numbers"):
        read_rows(f, Bad, 2, 1, "two columns")
    f.write_text("0 1 2\n1 2\n")
    with pytest.raises(Bad, match="expected"):
        read_rows(f, Bad, (3, None), 1, "three columns")
    f.write_text("0 1\n")
    with pytest.raises(Bad, match="at least 2"):
        read_rows(f, Bad, 2, 2, "two columns")
    with pytest.raises(Bad, match="can't read"):
        read_rows(tmp_path / "none.dat", Bad, 2, 1, "two columns")
