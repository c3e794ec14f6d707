import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table as rt  # noqa: E402

CONFIG = """
[[spec]]
name = "flips"
figure = "b.flips"
max = 0

[[spec]]
name = "margin"
figure = "b.margin_mv"
unit = "mV"
min = 100

[[spec]]
name = "delay"
figure = "b.t_ns"
unit = "ns"
max = 1.0
"""


def run(tmp_path, rows):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    rt.ROOT = tmp_path
    lines, missing = rt.table(tmp_path / "values.csv", "c.toml", "test run")
    return {line.split(" | ")[0].lstrip("| "): line for line in lines if line.startswith("| ")}, missing


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_worst_sample_of_a_maximum_row(tmp_path, order):
    rows = [f"flips,fs sample {k},{v},,schematic" for k, v in enumerate(order, 1)]
    table, _ = run(tmp_path, rows)
    assert "| 3 (worst of 2 samples) |" in table["flips"]


@pytest.mark.parametrize("order", [(150.0, 120.5), (120.5, 150.0)])
def test_worst_sample_of_a_minimum_row(tmp_path, order):
    rows = [f"margin,ff sample {k},{v},mV,schematic" for k, v in enumerate(order, 1)]
    table, _ = run(tmp_path, rows)
    assert "| 120.5 (worst of 2 samples) |" in table["margin"]


def test_figures_land_in_their_corner_columns(tmp_path):
    table, missing = run(tmp_path, ["delay,ss temp=-40 vdd=0.9,0.52,ns,schematic",
                                    "delay,ff,0.14,ns,schematic"])
    cells = table["delay"].split(" | ")
    assert cells[2:7] == ["-", "0.52 (temp=-40 vdd=0.9)", "0.14", "-", "-"]
    assert missing == ["flips", "margin"]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, ["delay,ss,fast,ns,schematic"])
