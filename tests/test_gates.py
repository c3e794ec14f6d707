import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gates"
sys.path.insert(0, str(ROOT / "scripts"))

from revmeas import gates  # noqa: E402
from revmeas.gates import GatesError  # noqa: E402

import seq_gates  # noqa: E402

sys.path.insert(0, str(CASES))
from spef_case import SMALL_SPEF  # noqa: E402


# ---- ROUTED NETLIST ----

def test_netlist_ports_instances_and_escapes():
    ports, instances = gates.parse_netlist((CASES / "small.v").read_text())
    assert ports == {"clk": "input", "req": "input", "q": "output", "A[1]": "output", "A[0]": "output"}
    names = [name for _, name, _ in instances]
    assert names == ["input1", "hold2", "req_in$_DFF_PN0_", "gate3", "other", "clkload0", "tie"]
    assert instances[2][2] == {"RESET_B": "clk", "D": "_1_", "Q": "state[0]", "CLK": "clk"}
    assert instances[5][2] == {"A": "clk"}


@pytest.mark.parametrize("old, new", [("sg13g2_buf_1 input1 (.A(req),", "sg13g2_buf_1 input1 .A(req),"),
                                      ("endmodule", "endmodule\nmodule other (a);\n input a;\nendmodule"),
                                      ("    .X(net1));", "    .X(net1) junk);")])
def test_garbled_netlist_fails(old, new):
    text = (CASES / "small.v").read_text()
    assert old in text
    with pytest.raises(GatesError):
        gates.parse_netlist(text.replace(old, new, 1))


def test_spef_capacitance_in_ff_by_name():
    caps = gates.parse_spef(SMALL_SPEF)
    assert caps == pytest.approx({"net1": 1.19941, "state[0]": 2.1, "req": 0.5})


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 PF", "*C_UNIT 1 FF"), ("*D_NET *2 0.0021", "*D_NET *2 lots"),
                                      ("*C_UNIT 1 PF", "")])
def test_garbled_spef_fails(old, new):
    with pytest.raises(GatesError):
        gates.parse_spef(SMALL_SPEF.replace(old, new))


def test_input_register_through_buffers_only():
    ports, instances = gates.parse_netlist((CASES / "small.v").read_text())
    registers = {name: pins for cell, name, pins in instances if "CLK" in pins}
    # req reaches req_in through a buffer and a delay cell, and other only through a NAND
    assert gates.input_registers(ports, instances, registers) == {"req_in$_DFF_PN0_": "req"}


# ---- WAVEFORMS ----

def test_crossings_interpolate_with_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.9, 0.9, 0.0])
    times, way = gates.crossings(t, v, 0.45)
    assert times == pytest.approx([0.5, 2.5])
    assert list(way) == [1, -1]
    assert gates.rising(t, v, 0.45) == pytest.approx([0.5])


def test_charge_of_a_square_pulse():
    t = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0])
    current = np.array([0.0, 0.0, -1e-6, -1e-6, 0.0, 0.0])
    assert gates.charge(t, current, 0.5, 2.5) == pytest.approx(-1e-15, rel=2e-3)


# ---- REQUIREMENTS ----

def test_setup_is_the_last_good_offset():
    offsets = [-0.4, -0.3, -0.2, -0.1, 0.0]
    assert gates.requirement(offsets, [1, 1, 1, 0, 0], "setup") == pytest.approx((0.2, 0.1))
    assert gates.requirement(offsets[::-1], [0, 0, 1, 1, 1], "setup") == pytest.approx((0.2, 0.1))
    # a bad offset early in the comb bounds the requirement, whatever follows it
    assert gates.requirement(offsets, [1, 0, 1, 0, 0], "setup") == pytest.approx((0.4, 0.1))


def test_hold_is_the_first_good_offset():
    offsets = [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert gates.requirement(offsets, [0, 0, 0, 1, 1], "hold") == pytest.approx((0.1, 0.1))
    assert gates.requirement(offsets, [0, 1, 0, 1, 1], "hold") == pytest.approx((0.1, 0.1))
    assert gates.requirement(offsets, [0, 1, 1, 1, 1], "hold") == pytest.approx((-0.1, 0.1))
    assert gates.requirement(offsets[::-1], [1, 1, 0, 0, 0], "hold") == pytest.approx((0.1, 0.1))


@pytest.mark.parametrize("good, kind", [([1, 1, 1], "setup"), ([0, 0, 0], "hold"), ([0, 1, 1], "setup"),
                                        ([1, 1, 0], "hold"), ([1, 0, 1], "either")])
def test_requirement_fails_without_a_boundary(good, kind):
    with pytest.raises(GatesError):
        gates.requirement([-0.2, -0.1, 0.0], good, kind)


@pytest.mark.parametrize("offsets, good", [([-0.2, float("nan"), 0.0], [1, 1, 0]), ([-0.2, -0.1], [1, 1, 0]),
                                           ([-0.2], [1])])
def test_requirement_fails_on_garbled_comb(offsets, good):
    with pytest.raises(GatesError):
        gates.requirement(offsets, good, "setup")


# ---- REFINING THE BOUNDARY ----

# A register whose setup boundary lies at D 0.1234 ns before CLK for v = 0 and 0.1411 ns for v = 1,
# and whose hold boundary lies at 0.0517 ns after CLK for v = 0 and 0.0362 ns for v = 1: each between
# two points of the 40 ps comb. The register sees D 13 ps later than the deck asks (its buffer).
BOUNDARY = {("setup", 0): -0.1234, ("setup", 1): -0.1411, ("hold", 0): 0.0517, ("hold", 1): 0.0362}
SHIFT = 0.013
COMB = {"setup": [-0.8 + 0.04 * k for k in range(23)], "hold": [-0.3 + 0.04 * k for k in range(21)]}


def taken(key, found):
    kind, _ = key
    return found <= BOUNDARY[key] if kind == "setup" else found >= BOUNDARY[key]


def known_combs(boundary):
    return {key: (key[0], [(a, a + SHIFT, found_taken) for a in COMB[key[0]]
                           for found_taken in [taken_at(boundary, key, a + SHIFT)]]) for key in boundary}


def taken_at(boundary, key, found):
    return found <= boundary[key] if key[0] == "setup" else found >= boundary[key]


def refined(boundary, calls):
    def measure(ask):
        calls.append({key: len(offsets) for key, offsets in ask.items()})
        return {key: [(a + SHIFT, taken_at(boundary, key, a + SHIFT)) for a in offsets] for key, offsets in ask.items()}
    return gates.refine(known_combs(boundary), measure)


def test_refined_boundary_known_answer():
    calls = []
    result = refined(BOUNDARY, calls)
    for key, edge in BOUNDARY.items():
        need, resolution = result[key]
        # the safe side of the true boundary, within 5 ps of it
        true_need = -edge if key[0] == "setup" else edge
        assert true_need <= need <= true_need + 0.005 + 1e-12
        assert 0 < resolution <= 0.005
    # the coarse comb alone was 40 ps; one refining run of at most 10 offsets a comb
    assert len(calls) == 1 and all(n <= gates.REFINE_POINTS for n in calls[0].values())


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_both_ways_is_the_larger_requirement(swap):
    boundary = dict(BOUNDARY)
    if swap:
        boundary[("setup", 0)], boundary[("setup", 1)] = boundary[("setup", 1)], boundary[("setup", 0)]
        boundary[("hold", 0)], boundary[("hold", 1)] = boundary[("hold", 1)], boundary[("hold", 0)]
    result = refined(boundary, [])
    setup = max(result[("setup", 0)], result[("setup", 1)])
    hold = max(result[("hold", 0)], result[("hold", 1)])
    assert 0.1411 <= setup[0] <= 0.1461
    assert 0.0517 <= hold[0] <= 0.0567


def test_refining_is_bounded():
    # a deck that never places D inside the boundary (D lands at the comb's earliest offset) can't
    # narrow it: the refinement stops after its rounds and fails
    calls = []

    def measure(ask):
        calls.append(ask)
        return {key: [(-0.8 + SHIFT, True) for _ in offsets] for key, offsets in ask.items()}
    with pytest.raises(GatesError):
        gates.refine({("setup", 0): known_combs(BOUNDARY)[("setup", 0)]}, measure)
    assert len(calls) == gates.REFINE_ROUNDS


@pytest.mark.parametrize("garble", ["short", "nan", "missing"])
def test_garbled_refining_run_fails(garble):
    def measure(ask):
        out = {key: [(a + SHIFT, taken_at(BOUNDARY, key, a + SHIFT)) for a in offsets] for key, offsets in ask.items()}
        key = sorted(out)[0]
        if garble == "short":
            out[key] = out[key][:-1]
        elif garble == "nan":
            out[key][0] = (float("nan"), True)
        else:
            del out[key]
        return out
    with pytest.raises(GatesError):
        gates.refine(known_combs(BOUNDARY), measure)


# ---- SLACKS ----

def test_register_slack_known_answer():
    # clock at clk every 5 ns, at the register 0.3 ns later; D moves 1.0 and 1.6 ns after it
    edges = np.array([0.0, 5.0, 10.0])
    clk_pin = edges + 0.3
    d = np.array([1.3, 1.9, 6.3])
    setup, hold, scored = gates.register_slacks(edges, clk_pin, d, 0.2, 0.05, 5.0)
    assert setup == pytest.approx(5.3 - 0.2 - 1.9)
    assert hold == pytest.approx(1.0 - 0.05)
    assert scored == 2


def test_register_slack_sees_a_late_move_as_hold():
    # a move just after the capture edge belongs to the next period and leaves little hold
    edges = np.array([0.0, 5.0, 10.0])
    d = np.array([5.32])
    setup, hold, _ = gates.register_slacks(edges, edges + 0.3, d, 0.2, 0.05, 5.0)
    assert hold == pytest.approx(0.02 - 0.05)


def test_input_slack_at_the_budget():
    # port moves 0.1 ns after clk, reaches D 0.4 ns later; insertion 0.3 ns
    edges = np.array([0.0, 5.0, 10.0])
    port = np.array([0.1, 5.1])
    d = np.array([0.5, 5.5])
    setup, hold, scored = gates.input_slacks(edges, edges + 0.3, port, d, 0.2, 0.05, 3.5, 0.1, 5.0)
    assert setup == pytest.approx(5.0 + 0.3 - 0.2 - 3.5 - 0.4)
    assert hold == pytest.approx(0.1 + 0.4 - 0.3 - 0.05)
    assert scored == 2


def test_input_that_never_arrives_fails():
    edges = np.array([0.0, 5.0])
    with pytest.raises(GatesError):
        gates.input_slacks(edges, edges + 0.3, np.array([0.1]), np.array([]), 0.2, 0.05, 3.5, 0.1, 5.0)


def test_clock_to_pin_takes_the_latest():
    edges = np.array([0.0, 5.0, 10.0])
    pin = np.array([0.8, 6.2, 6.4, 11.0])
    assert gates.clock_to_pin(edges, pin, 5.0) == pytest.approx(1.4)
    assert gates.clock_to_pin(edges, np.array([]), 5.0) == -math.inf


# ---- THE BENCH'S REFERENCE AGAINST THE RTL ----

def test_reference_follows_the_rtl(tmp_path):
    names = ["PCH_N", "WLE", "CSLE", "AE", "SAE", "rvalid", "ready", "RET"] + \
            [f"A[{i}]" for i in range(6)] + [f"D[{b}]" for b in range(4)]
    lines = ["`timescale 1ns / 1ps", "module ref_tb;",
             "  logic clk = 0, rst_n = 0, req = 0, we = 0; logic [5:0] addr = 0; logic [3:0] wdata = 0;",
             "  logic ready, rvalid, PCH_N, WLE, CSLE, AE, SAE, RET; logic [5:0] A; logic [3:0] D;",
             "  revtencell_seq dut (.*);", f"  initial #{seq_gates.RELEASE} rst_n = 1;", "  initial begin"]
    time = 0.0
    for edge in range(seq_gates.EDGES):
        rise = seq_gates.FIRST_EDGE + edge * seq_gates.PERIOD
        levels = seq_gates.input_levels(edge)
        lines.append(f"    #{rise - seq_gates.PERIOD / 2 - time:.3f};")
        lines.append(f"    req = {levels['req']}; we = {levels['we']}; addr = {levels['addr']}; wdata = {levels['wdata']};")
        lines.append(f"    #{seq_gates.PERIOD / 2:.3f} clk = 1;")
        lines.append("    #2.0 $display(\"out %b\", {PCH_N, WLE, CSLE, AE, SAE, rvalid, ready, RET, A, D});")
        lines.append("    #0.5 clk = 0;")
        time = rise + 2.5
    lines += ["    $finish;", "  end", "endmodule"]
    bench = tmp_path / "ref_tb.sv"
    bench.write_text("\n".join(lines) + "\n")
    image = tmp_path / "ref.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "rtl" / "revtencell_seq.sv")],
                   check=True)
    printed = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    printed = [line.split()[1] for line in printed.splitlines() if line.startswith("out ")]
    expected = []
    for outputs in seq_gates.reference():
        bits = "".join(str(outputs[n]) for n in names[:8])
        bits += "".join(str(outputs[f"A[{i}]"]) for i in range(5, -1, -1))
        bits += "".join(str(outputs[f"D[{b}]"]) for b in range(3, -1, -1))
        expected.append(bits)
    assert printed == expected
