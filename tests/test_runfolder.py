import os
import subprocess

import pytest

from revmeas.runfolder import RunFolder


class BenchError(Exception):
    pass


def folder_env(monkeypatch, tmp_path, vdd="0.9"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.inc")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("PDK_ROOT", "/kit")


def fake_ngspice(monkeypatch, tmp_path, status):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\necho \"ran $2 in $(pwd)\"\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def test_folder_writes_spiceinit_and_runs_in_the_folder(monkeypatch, tmp_path):
    folder_env(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, 0)
    run = RunFolder(BenchError)
    assert run.vdd == 0.9 and run.header == "header.inc" and run.netlist == "netlist.spice"
    init = (tmp_path / ".spiceinit").read_text().splitlines()
    assert init[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    assert "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in init
    log, text = run.ngspice("deck", ["* title", ".end"], 1)
    assert (tmp_path / "deck.sp").read_text() == "* title\n.end\n"
    assert log == tmp_path / "deck.log"
    assert text.strip() == f"ran deck.sp in {tmp_path}"


def test_ngspice_exit_raises_the_bench_error(monkeypatch, tmp_path):
    folder_env(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, 3)
    with pytest.raises(BenchError, match="exit 3"):
        RunFolder(BenchError).ngspice("deck", [".end"], 1)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_missing_environment_raises_the_bench_error(monkeypatch, tmp_path, missing):
    folder_env(monkeypatch, tmp_path)
    monkeypatch.delenv(missing)
    with pytest.raises(BenchError):
        RunFolder(BenchError)


def test_garbled_vdd_raises(monkeypatch, tmp_path):
    folder_env(monkeypatch, tmp_path, vdd="0.9V")
    with pytest.raises(BenchError):
        RunFolder(BenchError)


def test_both_benches_use_the_folder():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for script in ("model.py", "seq_gates.py"):
        text = open(os.path.join(root, "scripts", script)).read()
        assert "class Run(RunFolder):" in text
        assert "subprocess.run([\"ngspice\"" not in text and ".spiceinit" not in text
