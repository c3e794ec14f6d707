import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gen_benches", ROOT / "scripts" / "gen_benches.py")
gen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen)
PS = 1e-12


def vectors(text):
    """d_source lines -> [(time in ps, {input: level})]."""
    steps = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 1 + len(gen.SEQ_INPUTS) or any(w not in ("0s", "1s") for w in words[1:]):
            raise ValueError(f"garbled vector line {line!r}")
        steps.append((round(float(words[0]) / PS), {n: int(w[0]) for n, w in zip(gen.SEQ_INPUTS, words[1:])}))
    return steps


def run_sequencer(steps, tmp_path):
    """Apply the vectors to seq_vec in Icarus; return [(time in ps, {output: level})] at every change."""
    lines = ["`timescale 1ps / 1ps", "module tb;", "  reg [13:0] in;", "  wire [17:0] out;",
             "  seq_vec dut (.in(in), .out(out));", "  initial begin"]
    now = 0
    for t, levels in steps:
        bits = "".join(str(levels[n]) for n in gen.SEQ_INPUTS)
        lines.append(f"    #{t - now} in = 14'b{bits};")
        now = t
    lines += ["    #10000 $finish;", "  end", '  always @(out) $display("%0t %b", $time, out);', "endmodule"]
    bench = tmp_path / "tb.sv"
    bench.write_text("\n".join(lines) + "\n")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(image), str(bench),
                    str(ROOT / "benches" / "cosim" / "seq_vec.sv"), str(ROOT / "rtl" / "revtencell_seq.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    changes = []
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].isdigit() and len(words[1]) == len(gen.SEQ_OUTPUTS):
            changes.append((int(words[0]), {n: (None if b in "xz" else int(b)) for n, b in zip(gen.SEQ_OUTPUTS, words[1])}))
    if not changes:
        raise ValueError("the sequencer printed no outputs")
    return changes


def at(changes, t_ps):
    value = None
    for t, levels in changes:
        if t <= t_ps:
            value = levels
    if value is None:
        raise ValueError(f"no output known at {t_ps} ps")
    return value


def slot_table(steps, accesses, tmp_path):
    """For every access and slot: the sequencer's outputs in the middle of that slot, as the macro sees them
    (one clock period later)."""
    changes = run_sequencer(steps, tmp_path)
    starts = gen.access_starts(len(accesses), gen.sequencer_start() - gen.LAG, gen.pattern_idle(accesses))
    table = []
    for start in starts:
        table.append([at(changes, round((start + (j + 0.5) * gen.SLOT) / PS)) for j in range(8)])
    return table


def check(table, accesses):
    """The mismatches between the sequencer's outputs and the bench's slot table."""
    wrong = []
    held = {b: 0 for b in range(4)}
    for k, (kind, row, col, word) in enumerate(accesses):
        addr = (row << 2) | col
        data = gen.word_bits(word) if word else held
        held = data
        for j, levels in enumerate(table[k]):
            for name, values in gen.slots(kind).items():
                if levels[name.lower()] != values[j]:
                    wrong.append((k, j, name))
            for i in range(6):
                if levels[f"a{i}"] != (addr >> i) & 1:
                    wrong.append((k, j, f"A{i}"))
            for b in range(4):
                if levels[f"d{b}"] != data[b]:
                    wrong.append((k, j, f"D{b}"))
    return wrong


def pattern_case():
    state, accesses = gen.pattern_accesses()
    t_end = gen.pattern_end(accesses, gen.sequencer_start())
    return vectors(gen.stimulus_vectors(accesses, t_end, gen.pattern_idle(accesses))), accesses


def test_committed_vectors_are_the_generated_ones():
    state, accesses = gen.pattern_accesses()
    t_end = gen.pattern_end(accesses, gen.sequencer_start())
    fresh = gen.stimulus_vectors(accesses, t_end, gen.pattern_idle(accesses))
    assert (ROOT / "benches" / "generated" / "pattern.vec").read_text() == fresh


def test_reset_held_from_time_zero_with_inputs_low():
    steps, _ = pattern_case()
    t, levels = steps[0]
    assert t == 0 and not any(levels.values())
    for t, levels in steps:
        if t < round(gen.RESET_RELEASE / PS):
            assert levels["rst_n"] == 0 and levels["req"] == 0


def test_every_access_runs_in_its_planned_slots(tmp_path):
    steps, accesses = pattern_case()
    assert check(slot_table(steps, accesses, tmp_path), accesses) == []


def test_ret_low_through_accesses_and_high_in_idle(tmp_path):
    steps, accesses = pattern_case()
    changes = run_sequencer(steps, tmp_path)
    table = slot_table(steps, accesses, tmp_path)
    assert all(levels["ret"] == 0 for row in table for levels in row)
    starts = gen.access_starts(len(accesses), gen.sequencer_start() - gen.LAG, gen.pattern_idle(accesses))
    kinds = []
    for k in gen.PATTERN_IDLE:
        middle = starts[k] - gen.PATTERN_IDLE[k] * gen.SLOT / 2
        assert at(changes, round(middle / PS))["ret"] == 1
        assert at(changes, round(middle / PS))["pch_n"] == 1
        kinds.append(accesses[k][0])
    assert sorted(kinds) == ["read", "write"]


def test_idle_intervals_lengthen_the_pattern_by_at_most_a_tenth():
    state, accesses = gen.pattern_accesses()
    t0 = gen.sequencer_start()
    plain = len(accesses) * gen.ACCESS
    assert 0 < gen.pattern_end(accesses, t0) - t0 - plain <= 0.1 * plain


def test_access_starts_put_the_idle_before_its_access():
    starts = gen.access_starts(3, 10e-9, {1: 4})
    assert [round(s * 1e9, 6) for s in starts] == [10, 70, 110]
    assert gen.access_starts(2, 0.0) == [0.0, gen.ACCESS]


def test_requests_one_edge_early_miss_the_table(tmp_path):
    """Requests moved one clock period earlier: the first meets ready still low and is lost, the others
    start a period early, so the check sees the wrong latency."""
    steps, accesses = pattern_case()
    by_time = dict(steps)
    shift = round(gen.SLOT / PS)
    early = []
    for t, levels in steps:
        moved = dict(levels)
        later = by_time.get(t + shift)
        if later is not None:
            for name in gen.SEQ_INPUTS:
                if name not in ("clk", "rst_n"):
                    moved[name] = later[name]
        early.append((t, moved))
    assert check(slot_table(early, accesses, tmp_path), accesses) != []


def test_garbled_vectors_fail():
    with pytest.raises(ValueError):
        vectors("0 0s 1s\n")


def test_each_bridge_reaches_its_buffer_through_the_rc():
    lines = gen.sequencer_drivers("generated/pattern.vec")
    bridge = next(l for l in lines if l.startswith("abridge"))
    outputs = bridge.split("[")[2].split("]")[0].split()
    ports = [n for n in gen.SEQ_OUTPUTS if n not in ("rvalid", "ready")]
    assert outputs == [f"r_{n}" for n in ports]
    for n in ports:
        assert f"rsm_{n} r_{n} s_{n} 2000" in lines
        assert f"csm_{n} s_{n} 0 20f" in lines
        buffer = next(l for l in lines if l.startswith(f"xdr_{n} "))
        assert buffer.split()[2] == f"s_{n}"        # the buffer's input is the RC's node, not the bridge's
    assert round(gen.SMOOTH_R * gen.SMOOTH_C / PS) == 40


def test_trial_decks_share_one_truncation_tolerance(tmp_path):
    gen.write_trial(tmp_path, 2)
    cosim = (tmp_path / "short_cosim.sp").read_text()
    pwl = (tmp_path / "short_pwl.sp").read_text()
    xtrtol = re.search(r"^set xtrtol=(\S+)$", cosim, re.M)[1]
    assert "d_cosim" in (tmp_path / "generated" / "short_cosim.inc").read_text()
    assert "d_cosim" not in (tmp_path / "generated" / "short_pwl.inc").read_text()
    assert f".options trtol={xtrtol}\n" in pwl
    assert ".options trtol=" not in cosim
