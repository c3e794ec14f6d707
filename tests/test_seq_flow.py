import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "flow" / "seq_flow.py"

sys.path.insert(0, str(ROOT / "flow"))
import seq_flow  # noqa: E402

sys.path.insert(0, str(CASES / "gates"))
from spef_case import SMALL_SPEF  # noqa: E402

STAGE = Path("ihp-sg13g2", "revtencell_seq", "base")
REPORTS = ("6_finish_corners.rpt", "6_report.json", "5_route_drc.rpt", "5_2_route.log", "6_final.sdc")


def figures(folder):
    return seq_flow.figures(folder, folder, folder)


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / f"flow_{name}", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# KNOWN ANSWERS
def test_known_run_slow_setup_fast_hold():
    result = figures(CASES / "flow_known")
    assert result["setup_slack_slow_ns"] == pytest.approx(0.445)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.069)
    assert result["setup_slack_ns"] == pytest.approx(0.445)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.120)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.103)
    assert result["hold_slack_ns"] == pytest.approx(0.103)
    assert result["route_violations"] == 0
    assert result["cells"] == 111
    assert result["area_um2"] == pytest.approx(2126.48)


def test_other_order_fast_setup_slow_hold_negative():
    # setup worst at fast, hold worst at slow and in the asynchronous group, below zero
    result = figures(CASES / "flow_fast_setup")
    assert result["setup_slack_ns"] == pytest.approx(0.307)
    assert result["setup_slack_slow_ns"] == pytest.approx(0.812)
    assert result["hold_slack_ns"] == pytest.approx(-0.042)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.066)
    assert result["route_violations"] == 2


def test_command_line_prints_figures(tmp_path):
    work = tmp_path / "work"
    for kind in ("reports", "logs", "results"):
        shutil.copytree(CASES / "flow_known", work / kind / STAGE)
    run = subprocess.run([sys.executable, str(SCRIPT), "--read", str(work)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "setup_slack_ns = 0.445" in lines
    assert "hold_slack_ns = 0.103" in lines
    assert "route_violations = 0" in lines


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("report", REPORTS)
def test_missing_report_fails(tmp_path, report):
    folder = copy_case("known", tmp_path)
    (folder / report).unlink()
    with pytest.raises(seq_flow.FlowError, match="missing report"):
        figures(folder)


def test_missing_report_exits_non_zero(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASES / "flow_known", work / "reports" / STAGE)
    run = subprocess.run([sys.executable, str(SCRIPT), "--read", str(work)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing report" in run.stderr
    assert "slack_ns" not in run.stdout


def test_garbled_slack_fails():
    with pytest.raises(seq_flow.FlowError, match="garbled line"):
        figures(CASES / "flow_garbled")


def test_missing_corner_section_fails(tmp_path):
    folder = copy_case("known", tmp_path)
    edit(folder / "6_finish_corners.rpt", "-path_delay min -scenes fast", "-path_delay min -scenes typ")
    with pytest.raises(seq_flow.FlowError, match="no section"):
        figures(folder)


def test_empty_group_table_fails(tmp_path):
    folder = copy_case("known", tmp_path)
    path = folder / "6_finish_corners.rpt"
    path.write_text(path.read_text().rsplit("Group", 1)[0])
    with pytest.raises(seq_flow.FlowError, match="no table"):
        figures(folder)


def test_corner_report_against_flow_metric_fails(tmp_path):
    # a corner report that misses the flow's own worst hold slack by 10 ps
    folder = copy_case("known", tmp_path)
    edit(folder / "6_report.json", "0.10323", "0.09323")
    with pytest.raises(seq_flow.FlowError, match="hold slack"):
        figures(folder)


def test_garbled_metric_fails(tmp_path):
    folder = copy_case("known", tmp_path)
    edit(folder / "6_report.json", "0.445376", '"N/A"')
    with pytest.raises(seq_flow.FlowError, match="setup__ws"):
        figures(folder)


def test_router_log_against_report_fails(tmp_path):
    folder = copy_case("fast_setup", tmp_path)
    edit(folder / "5_2_route.log", "Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(seq_flow.FlowError, match="router's log"):
        figures(folder)


def test_unfinished_router_fails(tmp_path):
    folder = copy_case("known", tmp_path)
    edit(folder / "5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(seq_flow.FlowError, match="did not finish"):
        figures(folder)


def test_garbled_drc_report_fails(tmp_path):
    folder = copy_case("fast_setup", tmp_path)
    edit(folder / "5_route_drc.rpt", "violation type: Short", "violaton type: Short")
    with pytest.raises(seq_flow.FlowError, match="garbled line"):
        figures(folder)


def test_missing_derate_fails(tmp_path):
    folder = copy_case("known", tmp_path)
    edit(folder / "6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(seq_flow.FlowError, match="late derate"):
        figures(folder)


def test_other_period_fails(tmp_path):
    folder = copy_case("known", tmp_path)
    edit(folder / "6_final.sdc", "-period 5.0000", "-period 10.0000")
    with pytest.raises(seq_flow.FlowError, match="periods"):
        figures(folder)


# ROUTED NETLIST
def routed_case(tmp_path, monkeypatch):
    results = tmp_path / "results"
    results.mkdir()
    shutil.copy(CASES / "gates" / "small.v", results / "6_final.v")
    (results / "6_final.spef").write_text(SMALL_SPEF)
    monkeypatch.setattr(seq_flow, "ROOT", tmp_path)
    monkeypatch.setattr(seq_flow, "ROUTED", tmp_path / "routed")
    monkeypatch.setattr(seq_flow, "ROUTED_NETLIST", tmp_path / "routed" / "small.v")
    monkeypatch.setattr(seq_flow, "ROUTED_WIRES", tmp_path / "routed" / "small.wires")
    return results


def test_routed_files_are_written_and_then_required(tmp_path, monkeypatch):
    results = routed_case(tmp_path, monkeypatch)
    seq_flow.check_routed(results, update=True)
    wires = (tmp_path / "routed" / "small.wires").read_text().splitlines()
    assert wires[0].startswith("# Generated by flow/seq_flow.py")
    assert wires[2:] == ["net1 1.199", "req 0.5", "state[0] 2.1"]
    seq_flow.check_routed(results, update=False)


def test_a_changed_flow_run_fails_against_the_committed_netlist(tmp_path, monkeypatch):
    results = routed_case(tmp_path, monkeypatch)
    seq_flow.check_routed(results, update=True)
    edit(results / "6_final.v", ".X(net1));", ".X(net2));")
    with pytest.raises(seq_flow.FlowError, match="differs"):
        seq_flow.check_routed(results, update=False)


def test_missing_committed_netlist_fails(tmp_path, monkeypatch):
    results = routed_case(tmp_path, monkeypatch)
    with pytest.raises(seq_flow.FlowError):
        seq_flow.check_routed(results, update=False)
