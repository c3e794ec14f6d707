import os
import subprocess
import sys

import pytest

from revmeas import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RTL = [os.path.join(ROOT, "model", "revtencell_model.sv"), os.path.join(ROOT, "rtl", "revtencell_seq.sv")]


def column(name, sense=4.59):
    """Figures of a synthetic column run, with the model's sense instant `sense` ns after WL 50% (the
    slot less a T_WL of 0.41 ns)."""
    return model.column_figures(model.read_columns(os.path.join(CASES, f"model_column_{name}.dat")), 0.9, sense)


# ---- PRINTED FIGURES ----

def test_printed_reads_each_name():
    text = "t_wl_ns             =  4.30000e-01\nnoise = 3\nt_sa_ns = 6.5e-01\n"
    assert model.printed(text, ["t_wl_ns", "t_sa_ns"]) == {"t_wl_ns": 0.43, "t_sa_ns": 0.65}


@pytest.mark.parametrize("text", ["t_wl_ns = failed\n", "t_sa_ns = 1\n", "t_wl_ns = 1\nt_wl_ns = 2\n",
                                  "t_wl_ns = nan\n", ""])
def test_printed_fails_on_failed_missing_or_repeated(text):
    with pytest.raises(model.ModelBenchError):
        model.printed(text, ["t_wl_ns"])


def test_log_passes_a_converged_run():
    model.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("line", ["Note: Transient op started", "doAnalyses: TRAN:  Timestep too small",
                                  "ERROR: simulation(s) aborted"])
def test_log_fails_on_fallback_or_stop(line):
    with pytest.raises(model.ModelBenchError):
        model.check_log("Circuit: column\n" + line + "\n")


# ---- AGREEMENT ----

def test_error_is_against_the_macro():
    assert model.error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert model.error_pct(5.0, 5.5) == pytest.approx(9.0909, abs=1e-3)
    assert model.error_pct(4.5, 5.0) == pytest.approx(10.0)


@pytest.mark.parametrize("pair", [(5.0, 0.0), (float("nan"), 5.0), (5.0, float("inf"))])
def test_error_fails_without_a_figure(pair):
    with pytest.raises(model.ModelBenchError):
        model.error_pct(*pair)


def test_beyond_slot_error_is_of_the_part_after_the_slot():
    # CI-6 tt: 5.317 against 5.326 ns is 0.17% of the access but 2.76% of the 0.326 ns after the slot
    assert model.beyond_slot_error_pct(5.317, 5.326, 5.0) == pytest.approx(2.761, abs=1e-3)
    assert model.beyond_slot_error_pct(5.326, 5.317, 5.0) == pytest.approx(2.839, abs=1e-3)
    assert model.beyond_slot_error_pct(5.0, 5.5, 5.0) == pytest.approx(100.0)


@pytest.mark.parametrize("access", [(5.3, 5.0), (5.3, 4.9), (float("nan"), 5.3), (5.3, float("inf"))])
def test_beyond_slot_error_fails_without_a_part(access):
    with pytest.raises(model.ModelBenchError):
        model.beyond_slot_error_pct(*access, 5.0)


# ---- COLUMN READ ----

def test_column_known_answer():
    # 6 uA into 30 fF, half the current 0.1 ns after WL 50%, knee at 0.25 V
    # (tests/cases/model_make_cases.py)
    figures = column("known")
    assert figures["i_read_ua"] == pytest.approx(6.0, rel=0.01)
    assert figures["c_bl_ff"] == pytest.approx(30.0, rel=0.01)
    assert figures["t_on_ns"] == pytest.approx(0.1, abs=0.005)
    assert figures["v_knee_v"] == pytest.approx(0.25, rel=0.02)


def test_column_window_ends_at_the_knee_or_the_sense_instant():
    # constant 6 uA into 30 fF: the read's window gives the early window's figures, whether it ends at
    # the knee (0.25 V, about 4.3 ns after WL) or at an earlier sense instant; the column's own split at
    # the sense instant is 0.2 V/ns from the onset
    for sense in (4.59, 3.0):
        figures = column("known", sense)
        assert figures["i_read_ua"] == pytest.approx(6.0, rel=0.01)
        assert figures["c_bl_ff"] == pytest.approx(30.0, rel=0.01)
    assert column("known", 3.0)["column_split_mv"] == pytest.approx(200 * (3.0 - 0.1), rel=0.01)


def test_column_lagging_line_known_answer():
    # 30 fF to a 150 mV split, 60 fF to 350 mV, 20 fF above (tests/cases/model_make_cases.py): 6 uA
    # reaches 50 mV 0.35 ns after WL 50%, 150 mV at 0.85, 350 mV at 2.85 and 545 mV at the sense
    # instant 3.5 ns after WL; 18.9 fC over 495 mV is 38.2 fF, where the early window gives 30 fF
    figures = column("lagging", 3.5)
    assert figures["c_early_ff"] == pytest.approx(30.0, rel=0.01)
    assert figures["i_early_ua"] == pytest.approx(6.0, rel=0.01)
    assert figures["c_bl_ff"] == pytest.approx(18.9e-15 / 0.495 * 1e15, rel=0.01)
    assert figures["i_read_ua"] == pytest.approx(6.0, rel=0.01)
    assert figures["column_split_mv"] == pytest.approx(545, rel=0.01)


@pytest.mark.parametrize("sense", [0.5, float("nan"), -1.0, 20.0])
def test_column_fails_without_a_sense_window(sense):
    # a sense instant before a 150 mV split, not a time, or past the run's end
    with pytest.raises(model.ModelBenchError):
        column("known", sense)


def test_column_twice_the_capacitance():
    figures = column("double")
    assert figures["i_read_ua"] == pytest.approx(6.0, rel=0.01)
    assert figures["c_bl_ff"] == pytest.approx(60.0, rel=0.01)


@pytest.mark.parametrize("name", ["reversed", "noknee", "garbled", "unnamed", "missing"])
def test_column_fails(name):
    with pytest.raises(model.ModelBenchError):
        column(name)


# ---- THE MODEL IN ICARUS ----

def run_model(tmp_path, bench, **params):
    top = os.path.splitext(os.path.basename(bench))[0]
    defs = tmp_path / "params.sv"
    defs.write_text("module corner;\n" + "".join(f"  defparam {top}.dut.{k} = {v};\n" for k, v in params.items())
                    + "endmodule\n")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), os.path.join(ROOT, "model", bench), *RTL, str(defs)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return done.stdout


# Every read unknown also leaves Q unknown in the 80 retention cycles, four bits each.
RETENTION_BITS = 4 * 80


def march(tmp_path, **params):
    names = ["march_errors", "march_reads", "q_unknown_before_read", "unwritten_defined_bits"]
    return model.printed(run_model(tmp_path, "march_tb.sv", **params), names)


def timed(tmp_path, **params):
    return model.printed(run_model(tmp_path, "read_tb.sv", **params),
                         ["model_access_ns", "model_split_mv", "model_t50_ns"])


def test_march_at_default_parameters(tmp_path):
    figures = march(tmp_path)
    assert figures["march_errors"] == 0
    assert figures["march_reads"] == 448
    assert figures["q_unknown_before_read"] == 1
    assert figures["unwritten_defined_bits"] == 0


# ss 0.9 V -40 C parameters of the model bench (the corner with the least split)
SLOW = {"T_WL": 0.5623, "T_ON": 0.1618, "I_READ": 4.823, "C_BL": 29.23, "V_KNEE": 0.197, "T_SA": 1.133}


def test_ten_times_the_bitline_keeps_a_tenth_of_the_split(tmp_path):
    # 4.276 ns of a 10 x C_BL slope (0.0165 V/ns) leave 70.5 mV, still above the 50 mV bound, so
    # the reads return data: at 0.9 V the slots leave room for a bitline ten times too large
    slow = dict(SLOW, C_BL=10 * SLOW["C_BL"])
    assert timed(tmp_path, **slow)["model_split_mv"] == pytest.approx(70.5, abs=1.0)
    assert march(tmp_path, **slow)["march_errors"] == 0


# The case. It fails on this macro and is kept as a listed miss (signoff/pending,
# model_cbl_tenfold): the slots leave room for a bitline ten times too large.
@pytest.mark.xfail(strict=True, reason="listed miss model_cbl_tenfold: 10 x C_BL still leaves 70.5 mV at SAE at ss")
def test_ten_times_the_bitline_reads_unknown(tmp_path):
    figures = march(tmp_path, **dict(SLOW, C_BL=10 * SLOW["C_BL"]))
    assert figures["march_errors"] == 4 * figures["march_reads"] + RETENTION_BITS


@pytest.mark.parametrize("factor, split_mv, errors", [(12.8, 55.1, False), (15.7, 44.9, True)])
def test_sense_bound_is_50_mv(tmp_path, factor, split_mv, errors):
    # the split scales as 1 / C_BL here: 55 mV reads data, 45 mV reads X
    slow = dict(SLOW, C_BL=factor * SLOW["C_BL"])
    figures = march(tmp_path, **slow)
    assert figures["march_errors"] == (4 * figures["march_reads"] + RETENTION_BITS if errors else 0)
    if not errors:
        assert timed(tmp_path, **slow)["model_split_mv"] == pytest.approx(split_mv, abs=1.0)


def test_twenty_times_the_bitline_reads_unknown(tmp_path):
    # 35 mV at SAE is under the bound: every read is X and every bit counts
    figures = march(tmp_path, **dict(SLOW, C_BL=20 * SLOW["C_BL"]))
    assert figures["march_errors"] == 4 * figures["march_reads"] + RETENTION_BITS


def test_write_shorter_than_t_write_keeps_the_data(tmp_path):
    # WL and CSL overlap for one slot (5 ns); a cell that needs 6 ns never takes the data, so every
    # word stays unwritten and reads X
    figures = march(tmp_path, T_WRITE=6.0)
    assert figures["march_errors"] == 4 * figures["march_reads"] + RETENTION_BITS


def test_t50_known_answer(tmp_path):
    # 50 mV at 6 uA into 30 fF is 0.25 ns, after the stack's onset of 0.1 ns
    figures = timed(tmp_path, I_READ=6.0, C_BL=30.0, T_ON=0.1)
    assert figures["model_t50_ns"] == pytest.approx(0.1 + 0.25, abs=0.01)
    doubled = timed(tmp_path, I_READ=6.0, C_BL=60.0, T_ON=0.1)
    assert doubled["model_t50_ns"] == pytest.approx(0.1 + 0.5, abs=0.01)


def test_split_and_access_known_answer(tmp_path):
    # SAE is 5 ns after WLE, so the split has 5 - T_WL - T_ON = 4.45 ns at 0.2 V/ns:
    # 0.65 V to the knee at 0.25 V (3.25 ns), then 1.2 ns at a time constant of 1.25 ns
    figures = timed(tmp_path, T_WL=0.45, T_ON=0.1, I_READ=6.0, C_BL=30.0, V_KNEE=0.25, T_SA=0.7)
    assert figures["model_split_mv"] == pytest.approx(900 - 250 * 0.3829, abs=3)
    assert figures["model_access_ns"] == pytest.approx(5 - 0.45 + 0.7, abs=0.01)


def test_macro_read_deck_is_typed_out():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import model as bench

    body = bench.macro_body()
    assert body[0].startswith(".include ") and body[0].endswith("spice/revtencell.spice")
    assert sum(line.startswith("xdut vdd 0 a5 a4 a3 a2 a1 a0 ") for line in body) == 1
    assert sum(line.startswith(".ic ") for line in body) >= 64
    for name in ("macro_access_ns", "macro_split_mv", "macro_t50_ns"):
        assert sum(line.startswith(f".meas tran {name} ") for line in body) == 1
    assert body[-1] == ".end"


# ---- RETENTION ----

def patched_march(tmp_path, patch):
    for folder in ("rtl", "model"):
        subprocess.run(["cp", "-r", os.path.join(ROOT, folder), str(tmp_path)], check=True)
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(CASES, "seq", patch)], cwd=tmp_path, check=True)
    image = tmp_path / "march.vvp"
    sources = [str(tmp_path / "model" / "march_tb.sv"), str(tmp_path / "model" / "revtencell_model.sv"),
               str(tmp_path / "rtl" / "revtencell_seq.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return model.printed(done.stdout, ["march_errors", "march_reads", "retention_cycles"])


def test_march_runs_through_retention(tmp_path):
    figures = model.printed(run_model(tmp_path, "march_tb.sv"), ["march_errors", "retention_cycles"])
    assert figures == {"march_errors": 0, "retention_cycles": 80}


def test_ret_low_in_idle_counts_every_retention_cycle(tmp_path):
    figures = patched_march(tmp_path, "ret_low_in_idle.patch")
    assert figures["march_errors"] == 80


def test_q_lost_in_retention_counts_every_bit(tmp_path):
    figures = patched_march(tmp_path, "model_q_lost_in_retention.patch")
    assert figures["march_errors"] == RETENTION_BITS


def test_access_in_retention_reads_unknown(tmp_path):
    # every read bit, plus the 80 retention checks, which still see RET = 1
    figures = patched_march(tmp_path, "ret_high_always.patch")
    assert figures["march_errors"] == 4 * figures["march_reads"] + RETENTION_BITS


# ---- WAKE (D40) ----

WAKE_CASES = ["wake_slot_read", "wake_wle_early_read", "wake_after_t_wake_read", "wake_before_t_wake_read",
              "wake_short_precharge_read", "wake_t_wake_precharge_read", "wake_ae_early_write",
              "wake_rewrite_read"]


def wake(tmp_path, **params):
    """{case: Q as printed (4 characters of 0, 1 or x)} of model/wake_tb.sv."""
    text = run_model(tmp_path, "wake_tb.sv", **params)
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name in WAKE_CASES:
            assert name not in found, f"{name} printed twice"
            found[name] = value.strip()
    assert model.printed(text, ["wake_cases"])["wake_cases"] == len(WAKE_CASES)
    assert sorted(found) == sorted(WAKE_CASES), "the wake bench stopped early"
    assert all(len(q) == 4 and set(q) <= set("01x") for q in found.values()), found
    return found


def test_enable_a_slot_early_after_retention_gives_x(tmp_path):
    q = wake(tmp_path)
    # the sequencer's slots (RET and PCH_N fall a slot before WLE or AE) give the data
    assert q["wake_slot_read"] == "1010"
    # WLE rising with RET, after a full slot of precharge: X
    assert q["wake_wle_early_read"] == "xxxx"
    # AE rising with RET in a write: the word is unknown, and a write in the slots restores it
    assert q["wake_ae_early_write"] == "xxxx"
    assert q["wake_rewrite_read"] == "0110"


def test_wake_time_known_answer(tmp_path):
    # T_WAKE = 3.58 ns: WLE 50 ps after it reads, 50 ps before it gives X, and so does a precharge
    # after retention 50 ps too short; half or twice the parameter would move both edges
    q = wake(tmp_path)
    assert q["wake_after_t_wake_read"] == "1010"
    assert q["wake_before_t_wake_read"] == "xxxx"
    assert q["wake_t_wake_precharge_read"] == "1010"
    assert q["wake_short_precharge_read"] == "xxxx"


def test_wake_time_is_the_parameter(tmp_path):
    # the datasheet's 3.58 ns (blk_colpre_wake at ss) is the default
    text = run_model(tmp_path, "wake_tb.sv")
    assert model.printed(text, ["wake_t_wake_ns"])["wake_t_wake_ns"] == pytest.approx(3.58, abs=1e-6)
    # a 2 ns precharge after retention reads with T_WAKE = 1.5 ns; T_WAKE = 5.1 ns, beyond the slot,
    # makes even the sequencer's read X
    assert wake(tmp_path, T_WAKE=1.5)["wake_short_precharge_read"] == "1010"
    assert wake(tmp_path, T_WAKE=5.1)["wake_slot_read"] == "xxxx"


def test_sequencer_slots_leave_room_for_the_wake(tmp_path):
    # the march through the sequencer returns every word with the wake time of the datasheet
    figures = model.printed(run_model(tmp_path, "march_tb.sv", T_WAKE=3.58), ["march_errors", "march_reads"])
    assert figures == {"march_errors": 0, "march_reads": 448}


def test_enable_a_slot_early_through_the_sequencer(tmp_path):
    # RET falls with WLE or AE (tests/cases/seq/ret_late_a_slot.patch): every read bit is X, and so
    # is Q in the 80 retention checks; 7 more, as the checkerboard march's retention check starts in
    # the slot 0 of its last write, which the patch leaves at RET = 1, and counts slots 1-7 at RET = 0
    figures = patched_march(tmp_path, "ret_late_a_slot.patch")
    assert figures["march_errors"] == 4 * figures["march_reads"] + RETENTION_BITS + 7

