import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seq"


def run_bench(tmp_path, patch=None, drop=None):
    for folder in ("rtl", "model", "benches/seq"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=tmp_path, check=True)
    if drop:
        (tmp_path / drop).unlink()
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["sh", "benches/seq/run.sh"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    figures = {m[1]: int(m[2]) for m in re.finditer(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result, figures


def test_sequencer_passes(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["accesses"] >= 500 and figures["reads_checked"] >= 150


def test_ready_in_idle_only_is_caught(tmp_path):
    # The bench's reference and the sequencer part ways, and it may end on its time-out.
    result, figures = run_bench(tmp_path, "ready_idle_only.patch")
    assert figures["failures"] > 0
    assert "ready 0, expected 1" in result.stdout


def test_csle_early_is_caught(tmp_path):
    result, figures = run_bench(tmp_path, ROOT / "signoff" / "faults" / "seq_csle_early.patch")
    assert result.returncode == 0
    assert figures["failures"] >= 64   # at least one for each write of the directed phase
    assert "slot 1 write" in result.stdout


def test_unreset_address_counts_every_bit(tmp_path):
    # A stays unknown in all ten checks: 6 bits x 10
    result, figures = run_bench(tmp_path, "address_not_reset.patch")
    assert figures["reset_checks"] == 10
    assert figures["reset_unknowns"] == 60


def test_garbled_summary_fails(tmp_path):
    result, figures = run_bench(tmp_path, "summary_garbled.patch")
    assert result.returncode != 0
    assert "failures" not in figures


def test_missing_model_fails(tmp_path):
    result, _ = run_bench(tmp_path, drop="model/revtencell_model.sv")
    assert result.returncode != 0


def test_every_scored_read_of_a_wrong_word_fails(tmp_path):
    result, figures = run_bench(tmp_path, "model_q_inverted.patch")
    assert result.returncode == 0
    assert figures["failures"] == figures["reads_checked"] > 0


def test_write_cut_short_is_not_scored(tmp_path):
    # The reset lands in write slot 2 before the cells flip, so word 33 keeps 1001, not 0101.
    result, figures = run_bench(tmp_path, "reset_word_kept_known.patch")
    assert result.returncode == 0
    assert figures["failures"] >= 1
    assert "read of word 33 gave Q 1001, expected 0101" in result.stdout


def test_unknown_request_at_ready_is_caught(tmp_path):
    # The state stays unknown until reset, so the bench ends on its time-out.
    result, figures = run_bench(tmp_path, "req_unknown_at_ready.patch")
    assert figures["failures"] > 0
    assert "ready x, expected 1" in result.stdout


def test_reset_outside_its_slot_is_caught(tmp_path):
    result, figures = run_bench(tmp_path, "reset_write_slot1.patch")
    assert result.returncode == 0
    assert figures["failures"] >= 1
    assert "write slot 1 before reset: WLE CSLE AE 001, expected 111" in result.stdout


def test_outputs_cleared_late_by_reset_are_caught(tmp_path):
    result, figures = run_bench(tmp_path, "outputs_reset_synchronous.patch")
    assert result.returncode == 0
    assert "reset in write slot 2: PCH_N WLE CSLE AE SAE rvalid ready RET 11110000" in result.stdout
    assert "reset in read slot 1: PCH_N WLE CSLE AE SAE rvalid ready RET 11000000" in result.stdout


def test_ready_in_reset_meets_the_unknown_request(tmp_path):
    result, figures = run_bench(tmp_path, "ready_high_in_reset.patch")
    assert figures["reset_checks"] == 10
    assert figures["reset_unknowns"] > 0
