#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from revmeas import gates  # noqa: E402
from revmeas.gates import GatesError  # noqa: E402
from revmeas.runfolder import RunFolder  # noqa: E402

NETLIST = ROOT / "flow" / "routed" / "revtencell_seq.v"
WIRES = ROOT / "flow" / "routed" / "revtencell_seq.wires"
SPICE_MINUTES = 10
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "L_HI", "L_LO")   # may be left open, as the clock tree's dummy loads

PERIOD = 5.0           # ns
FIRST_EDGE = 2.5       # ns, first rising edge of clk at its source
RELEASE = 4.0          # ns, rst_n rises between the first two edges
SOURCE_EDGE = 0.05     # ns, ramps of the ideal sources ahead of the port drivers

# Input budget of the datasheet: req, we, addr and wdata move between these times after the clock
# edge at clk.
INPUT_MAX = 2.5        # ns
INPUT_MIN = 0.1        # ns
MARGIN = 0.25          # ns, the slack asked of every register: 5% of the period

# Requests (edge: write, address, data): a read from idle, so that its slot 1 follows a retention
# interval, then a write back to back. Every address and data bit moves.
TAKES = {4: (0, 42, 0b0000), 12: (1, 21, 0b1111)}
EDGES = 22             # the write ends at edge 21 and idle begins
READ_SLOT1_EDGE = 6    # slot 0 at edge 5, slot 1 at edge 6
READ_ROW = 10          # address 42: row 1010

# Line loads of the drawn array (extracted, CI-6) in place of the array: the bench has no cells, so
# WL gets the lightest extracted wire alone, which makes it rise earliest.
LINE_FF = {"BL": 13.9, "BLB": 13.9, "CSL": 15.4, "VSSL": 13.2, "VSSR": 21.3, "WL": 22.5}

INPUTS = ["req", "we"] + [f"addr[{i}]" for i in range(6)] + [f"wdata[{b}]" for b in range(4)]
TO_MACRO = [f"A[{i}]" for i in range(6)] + [f"D[{b}]" for b in range(4)] + \
           ["PCH_N", "WLE", "CSLE", "AE", "SAE", "RET"]
TO_USER = ["ready", "rvalid"]


# ---- REFERENCE ------------------------------------------------------------------------------------

def input_levels(edge):
    """req, we, addr and wdata as sampled at an edge: each request at its edge alone, 0 elsewhere, so
    that every input bit rises and falls once next to a take and the inputs stay quiet otherwise."""
    if edge in TAKES:
        write, address, data = TAKES[edge]
        return {"req": 1, "we": write, "addr": address, "wdata": data}
    return {"req": 0, "we": 0, "addr": 0, "wdata": 0}


def reference():
    """Outputs after each edge, from the register-transfer description of rtl/revtencell_seq.sv."""
    s = dict(sync=[0, 0], req_in=0, we_in=0, addr_in=0, wdata_in=0, offered=0, busy=0, slot=0,
             write=0, A=0, D=0, PCH_N=1, WLE=0, CSLE=0, AE=0, SAE=0, rvalid=0, window=0, RET=1)
    after = []
    for edge in range(EDGES):
        time = FIRST_EDGE + edge * PERIOD
        run = s["sync"][1]
        if time > RELEASE:
            s["sync"] = [1, s["sync"][0]]
        if run:
            take = s["req_in"] & s["offered"]
            ready = s["window"] & (1 - take)
            busy = 1 if take else int(s["busy"] and s["slot"] != 7)
            slot = 0 if take else (s["slot"] + 1) % 8 if s["busy"] else s["slot"]
            write = s["we_in"] if take else s["write"]
            read_next, write_next = busy and not write, busy and write
            levels = input_levels(edge)
            s.update(A=s["addr_in"] if take else s["A"],
                     D=s["wdata_in"] if take and s["we_in"] else s["D"],
                     PCH_N=int(not busy or 1 <= slot <= 3),
                     WLE=int((read_next and slot == 1) or (write_next and slot == 2)),
                     CSLE=int(bool(write_next and slot == 2)),
                     AE=int(bool(write_next and 1 <= slot <= 3)),
                     SAE=int(bool(read_next and slot == 2)),
                     rvalid=int(bool(read_next and slot == 3)),
                     window=int(not busy or slot == 6), RET=int(not busy),
                     busy=busy, slot=slot, write=write, offered=ready,
                     req_in=levels["req"], we_in=levels["we"], addr_in=levels["addr"],
                     wdata_in=levels["wdata"])
        take = s["req_in"] & s["offered"]
        out = {name: s[name] for name in ("PCH_N", "WLE", "CSLE", "AE", "SAE", "rvalid", "RET")}
        out["ready"] = s["window"] & (1 - take)
        out.update({f"A[{i}]": (s["A"] >> i) & 1 for i in range(6)})
        out.update({f"D[{b}]": (s["D"] >> b) & 1 for b in range(4)})
        after.append(out)
    return after


# ---- RUNS -----------------------------------------------------------------------------------------

class Run(RunFolder):
    def __init__(self):
        super().__init__(GatesError)
        self.ports = subcircuit_ports(Path(self.netlist))

    def spice(self, name, title, body):
        # KLU: at ss -40 C the default sparse solver took ten times as long for each iteration.
        deck = [f"* {title}", f".include {self.header}", f".include {self.netlist}", *body, ".options klu", ".end"]
        log, text = self.ngspice(name, deck, SPICE_MINUTES)
        text = text.lower()
        for sign in ("timestep too small", "simulation(s) aborted", "no simulations run",
                     "transient solution failed", "error"):
            if sign in text:
                raise GatesError(f"{name}: '{sign}' in {log}")
        return gates.read_wave(self.dir / f"{name}.dat")

    def instance(self, name, cell, pins):
        """Instance line with the pins in the order of the cell's subcircuit."""
        if cell not in self.ports:
            raise GatesError(f"cell {cell} is not in the bench's netlist (add it to `cell`)")
        nodes = []
        for port in self.ports[cell]:
            if port in pins:
                nodes.append(pins[port])
            elif port in OUTPUT_PINS:
                nodes.append(f"open_{name}_{port}")
            else:
                raise GatesError(f"{name}: {cell} input {port} left open")
        return f"x{name} " + " ".join(nodes) + f" {cell}"


def subcircuit_ports(path, seen=None):
    """{subcircuit: [ports]} of a netlist and the files it includes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return {}
    seen.add(path)
    found = {}
    lines = path.read_text(errors="replace").splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            found[words[1]] = [w for w in words[2:] if "=" not in w]
        elif words[0].lower() == ".include" and len(words) > 1:
            found.update(subcircuit_ports((path.parent / words[1].strip("'\"")).resolve(), seen))
    return found


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def steps(levels, vdd):
    """PWL points of a signal that takes levels[k] from time k (ns) on, with SOURCE_EDGE ramps."""
    points = [(0.0, levels[0][1] * vdd)]
    for time, level in levels[1:]:
        if level * vdd != points[-1][1]:
            points += [(time, points[-1][1]), (time + SOURCE_EDGE, level * vdd)]
    return points


# ---- REGISTER COMB --------------------------------------------------------------------------------

TEST = 3.5                 # ns a test: restore edge, then the test edge
RESTORE_AT, TEST_AT = 0.3, 1.8
SETUP_OFFSETS = [-0.8 + 0.04 * k for k in range(23)]
HOLD_OFFSETS = [-0.3 + 0.04 * k for k in range(21)]


def comb_run(run, cell, tests, name):
    """One comb deck: two registers, buffered as in the routed block (buf_4 clock, buf_1 data), run a
    test each 3.5 ns: a restore edge takes v, and the test edge must take the opposite level while D
    moves at an offset from it (setup: D moves to !v before the edge; hold: D holds !v and returns to v
    after it). tests is {kind: [(offset asked, v)]} with v alternating from 0, as each test's end is
    the next one's start. Returns {kind: [(offset found at the register, clock-to-Q, taken)]}."""
    vdd = run.vdd
    for kind, listed in tests.items():
        if [v for _, v in listed] != [k % 2 for k in range(len(listed))]:
            raise GatesError(f"comb {name}: the {kind} tests must alternate v from 0")
    count = max(len(t) for t in tests.values())
    clock = [(0, 0)]
    for j in range(count):
        for at in (RESTORE_AT, TEST_AT):
            clock += [(j * TEST + at, 1), (j * TEST + at + 0.7, 0)]
    data = {"setup": [(0, 0)], "hold": [(0, 0)]}
    for j, (offset, start) in enumerate(tests["setup"]):
        data["setup"].append((j * TEST + TEST_AT + offset, 1 - start))
    for j, (offset, start) in enumerate(tests["hold"]):
        data["hold"] += [(j * TEST + RESTORE_AT + 0.7, 1 - start), (j * TEST + TEST_AT + offset, start)]
        if j + 1 < len(tests["hold"]):
            data["hold"].append((j * TEST + TEST_AT + 1.1, 1 - start))
    body = [f"vdd vdd 0 {vdd}", f"vclk sclk 0 {pwl(steps(clock, vdd))}",
            run.instance("ck", "sg13g2_buf_4", {"A": "sclk", "X": "ck", "VDD": "vdd", "VSS": "0"})]
    for kind in ("setup", "hold"):
        body += [f"v{kind} s{kind} 0 {pwl(steps(data[kind], vdd))}",
                 run.instance(f"b{kind}", "sg13g2_buf_1", {"A": f"s{kind}", "X": f"d{kind}", "VDD": "vdd", "VSS": "0"}),
                 run.instance(f"r{kind}", cell, {"CLK": "ck", "D": f"d{kind}", "Q": f"q{kind}", "Q_N": f"qn{kind}",
                                                  "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"})]
    # Three more registers on the clock buffer, as a leaf of the clock tree drives several.
    for k in range(3):
        body.append(run.instance(f"rl{k}", cell, {"CLK": "ck", "D": "0", "Q": f"ql{k}", "Q_N": f"qnl{k}",
                                                   "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}))
    body += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran 5p {count * TEST}n 0 0.1n",
             f"wrdata {name}.dat v(ck) v(dsetup) v(qsetup) v(dhold) v(qhold)", ".endc"]
    wave = run.spice(name, f"RevTenCell sequencer: setup and hold of {cell}", body)
    t = wave["time"] * 1e9
    edges = gates.rising(t, wave["v(ck)"], vdd / 2)
    if len(edges) != 2 * count:
        raise GatesError(f"comb {name}: {len(edges)} clock edges, expected {2 * count}")
    return {kind: gates.comb_tests(t, edges, wave[f"v(d{kind})"], wave[f"v(q{kind})"], vdd,
                                   [start for _, start in tests[kind]]) for kind in tests}


def comb(run, cell):
    """Setup and hold requirement (ns) of a register cell and their resolution: a comb of 40 ps steps
    both ways, then refining runs inside the boundary of each (gates.refine) until the last good and
    the first bad offset lie within gates.RESOLUTION."""
    tests = {"setup": [(o, v) for o in SETUP_OFFSETS for v in (0, 1)],
             "hold": [(o, v) for o in HOLD_OFFSETS for v in (0, 1)]}
    results = comb_run(run, cell, tests, f"comb_{cell}")

    # Clock-to-Q with the earliest data of each way is the reference of the pushout.
    reference = {}
    for start in (0, 1):
        early = sorted(r for r, (_, v) in zip(results["setup"], tests["setup"]) if v == start)[:3]
        if not all(ok for _, _, ok in early):
            raise GatesError(f"comb: {cell} took its earliest data wrong")
        reference[start] = sorted(cq for _, cq, _ in early)[1]

    def good(start, cq, ok):
        return ok and cq <= gates.PUSHOUT * reference[start]

    combs = {}
    for kind in tests:
        for start in (0, 1):
            mine = [(asked, found, good(start, cq, ok))
                    for (found, cq, ok), (asked, v) in zip(results[kind], tests[kind]) if v == start]
            combs[(kind, start)] = (kind, mine)

    rounds = []

    def measure(ask):
        # both ways of a kind interleaved from v = 0, the shorter list padded with its last offset
        asked = {kind: [] for kind in tests}
        for kind in tests:
            lists = [ask.get((kind, start), []) for start in (0, 1)]
            for k in range(max(len(x) for x in lists)):
                for start in (0, 1):
                    mine = lists[start] or [SETUP_OFFSETS[0] if kind == "setup" else HOLD_OFFSETS[-1]]
                    asked[kind].append((mine[min(k, len(mine) - 1)], start))
        if not any(asked.values()):
            raise GatesError("refining run with nothing to ask")
        for kind in tests:
            if not asked[kind]:   # a kind already refined still gets one pair of its safest tests
                asked[kind] = [(SETUP_OFFSETS[0] if kind == "setup" else HOLD_OFFSETS[-1], v) for v in (0, 1)]
        rounds.append(asked)
        found = comb_run(run, cell, asked, f"comb_{cell}_refine{len(rounds)}")
        answers = {}
        for (kind, start), offsets in ask.items():
            mine = [(f, good(start, cq, ok)) for (f, cq, ok), (_, v) in zip(found[kind], asked[kind]) if v == start]
            answers[(kind, start)] = mine[:len(offsets)]
        return answers

    refined = gates.refine(combs, measure)
    needs = {}
    for kind in tests:
        worst = max((refined[(kind, start)] for start in (0, 1)), key=lambda r: (r[0], r[1]))
        needs[kind] = worst[0]
        needs[f"{kind}_resolution"] = worst[1]
        print(f"# {cell} {kind}: {worst[0]:.4f} ns, resolution {worst[1] * 1e3:.1f} ps "
              f"({len(rounds)} refining runs)")
    return needs


# ---- ROUTED SEQUENCER WITH THE MACRO'S INPUTS -------------------------------------------------------

MACRO_PORTS = [f"A{i}" for i in range(6)] + [f"D{b}" for b in range(4)] + ["PCH_N", "WLE", "CSLE", "AE", "SAE", "RET"]


def macro_load(run):
    """Switching capacitance (fF) of each macro input: the macro's own leaves (rowdec, column predec
    and its S_N inverters, four bit slices) with the array's line loads, every port low and moved
    alone, up and down; the larger charge of the two edges over VDD."""
    vdd = run.vdd
    # PCH_N starts low, so the operating point has the bitlines precharged. With PCH_N high they
    # float, and at ss -40 C their level, and PCH_N's charge with it, depended on the solver.
    idle = {port: 0 for port in MACRO_PORTS}
    body = [f"vdd vdd 0 {vdd}",
            f".include {ROOT / 'spice' / 'rowdec.spice'}", f".include {ROOT / 'spice' / 'bitslice.spice'}",
            "xrd a5 a4 a3 a2 wle " + " ".join(f"wl{r}" for r in range(16)) + " " +
            " ".join(f"pd{r}" for r in range(16)) + " vdd 0 ret rowdec",
            "xpc a1 a0 vdd s0 s1 s2 s3 vdd 0 ret predec"]
    for c in range(4):
        body.append(run.instance(f"sn{c}", "sg13g2_inv_2", {"A": f"s{c}", "Y": f"s{c}_n", "VDD": "vdd", "VSS": "0"}))
    for b in range(4):
        columns = range(4 * b, 4 * b + 4)
        lines = " ".join(f"{kind.lower()}{p}" for kind in ("BL", "BLB", "CSL", "VSSL", "VSSR") for p in columns)
        body.append(f"xb{b} {lines} s0 s1 s2 s3 s0_n s1_n s2_n s3_n d{b} q{b} pch_n ae csle sae vdd 0 ret bitslice")
    for kind, cap in LINE_FF.items():
        for p in range(16):
            body.append(f"c{kind.lower()}{p} {kind.lower()}{p} 0 {cap}f")
    windows = {}
    for k, port in enumerate(MACRO_PORTS):
        first, second = 0.5 + 2 * k, 1.5 + 2 * k
        level = idle[port]
        points = steps([(0, level), (first, 1 - level), (second, level)], vdd)
        body.append(f"v{port.lower()} {port.lower()} 0 {pwl(points)}")
        windows[port] = (first, second)
    body += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran 2p {2 * len(MACRO_PORTS) + 0.5}n 0 50p",
             "wrdata macro_load.dat " + " ".join(f"i(v{port.lower()})" for port in MACRO_PORTS), ".endc"]
    wave = run.spice("macro_load", "RevTenCell sequencer: switching charge of the macro's inputs", body)
    t = wave["time"] * 1e9
    load = {}
    for port, (first, second) in windows.items():
        current = wave[f"i(v{port.lower()})"]
        charges = [abs(gates.charge(t, current, edge - 0.05, edge + 0.9)) for edge in (first, second)]
        load[port] = max(charges) * 1e15 / vdd
        if not load[port] > 0.1:
            raise GatesError(f"macro input {port}: {load[port]:.3g} fF, no load found")
    return load


def sequencer_deck(run, ports, instances, wires, load):
    vdd = run.vdd
    nets = {net for _, _, pins in instances for net in pins.values() if net} | set(ports)
    nodes = {}
    for net in nets:
        nodes.setdefault(gates.node(net).lower(), []).append(net)
    clash = [names for names in nodes.values() if len(names) > 1]
    if clash:
        raise GatesError(f"nets {clash[0]} share one SPICE node")
    body = [f"vdd vdd 0 {vdd}", "", "* SEQUENCER, ROUTED"]
    for cell, name, pins in instances:
        nodes = {pin: gates.node(net) if net else f"open_{gates.node(name)}_{pin}" for pin, net in pins.items()}
        nodes.update(VDD="vdd", VSS="0")
        body.append(run.instance(gates.node(name), cell, nodes))
    body += ["", "* WIRES (the flow's extraction, coupling to ground)"]
    for k, (net, cap) in enumerate(sorted(wires.items())):
        body.append(f"cw{k} {gates.node(net)} 0 {cap:.4g}f")

    # Port drivers: the SDC's driving cell from ideal sources.
    body += ["", "* PORT DRIVERS"]
    clock = [(0, 0)]
    for edge in range(EDGES + 1):
        rise = FIRST_EDGE + edge * PERIOD
        clock += [(rise, 1), (rise + PERIOD / 2, 0)]
    drives = {"clk": clock, "rst_n": [(0, 0), (RELEASE, 1)]}
    for port in INPUTS:
        levels = [(0, 0)]
        for edge in range(EDGES):
            sample = input_levels(edge + 1)
            name, _, bit = port.partition("[")
            value = sample[name] >> int(bit[:-1]) & 1 if bit else sample[name]
            levels.append((FIRST_EDGE + edge * PERIOD + INPUT_MIN, value))
        drives[port] = levels
    for port, levels in drives.items():
        source = f"s_{gates.node(port)}"
        body.append(f"v{source} {source} 0 {pwl(steps(levels, vdd))}")
        body.append(run.instance(f"drv{gates.node(port)}", "sg13g2_buf_2",
                                 {"A": source, "X": gates.node(port), "VDD": "vdd", "VSS": "0"}))

    # Each macro port carries the switching charge of the leaves it drives (macro_load). One row
    # driver stays as transistors, selected, so that WL rises from the real WLE edge.
    pin = {name: gates.node(name) for name in TO_MACRO + TO_USER}
    body += ["", "* MACRO INPUTS (switching charge of the macro's leaves, measured at this corner)"]
    for k, (port, cap) in enumerate(sorted(load.items())):
        if port == "WLE":
            cap *= 15 / 16   # the sixteenth row driver is the one below
        body.append(f"cm{k} {pin[port]} 0 {cap:.4g}f")
    body.append(run.instance("wldrv", "rowdrv", {"PA": "vdd", "PB": "vdd", "WLE": pin["WLE"], "WL": f"wl{READ_ROW}",
                                                  "PD": "pd", "VDD": "vdd", "VSS": "0"}))
    body.append(f"cwl wl{READ_ROW} 0 {LINE_FF['WL']}f")

    saved = ["v(" + pin[name] + ")" for name in TO_MACRO + TO_USER]
    saved += ["v(" + gates.node(port) + ")" for port in INPUTS + ["clk"]]
    for cell, name, pins in instances:
        if "CLK" in pins:
            saved += [f"v({gates.node(pins['CLK'])})", f"v({gates.node(pins['D'])})"]
    saved.append(f"v(wl{READ_ROW})")
    stop = FIRST_EDGE + (EDGES - 1) * PERIOD + 4.5
    body += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran 5p {stop}n 0 0.25n", f"wrdata gates.dat {' '.join(dict.fromkeys(saved))}", ".endc"]
    return run.spice("gates", "RevTenCell sequencer, routed gates, with the macro's input gates", body)


def figures(run):
    ports, instances = gates.parse_netlist(NETLIST.read_text())
    wires = {}
    for line in WIRES.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        try:
            net, value = line.split()
            wires[net] = float(value)
        except ValueError:
            raise GatesError(f"{WIRES.name}: garbled line {line!r}") from None
    nets = {net for _, _, pins in instances for net in pins.values() if net} | set(ports)
    missing = sorted(nets - set(wires))
    if missing:
        raise GatesError(f"{WIRES.name}: no capacitance for {', '.join(missing[:5])}")

    registers = {name: dict(pins, cell=cell) for cell, name, pins in instances if "CLK" in pins}
    inputs = gates.input_registers(ports, instances, registers)
    behind = sorted(set(INPUTS) - set(inputs.values()))
    if behind:
        raise GatesError(f"inputs {', '.join(behind)} reach no register through buffers alone")

    needs = {cell: comb(run, cell) for cell in sorted({r["cell"] for r in registers.values()})}
    load = macro_load(run)
    print("# macro inputs (fF): " + " ".join(f"{port} {cap:.1f}" for port, cap in load.items()))
    wave = sequencer_deck(run, ports, instances, wires,
                          {name: load[name.replace("[", "").replace("]", "")] for name in TO_MACRO})
    t = wave["time"] * 1e9
    level = run.vdd / 2

    def at(net):
        return wave[f"v({gates.node(net)})".lower()]

    # Function: every output against the slot table, late in each cycle.
    expected = reference()
    wrong = 0
    for edge, outputs in enumerate(expected):
        sample = FIRST_EDGE + edge * PERIOD + 4.0
        for name, value in outputs.items():
            if (float(np.interp(sample, t, at(name))) > level) != bool(value):
                wrong += 1
                print(f"# {name} wrong after edge {edge}")
    if wrong:
        raise GatesError(f"{wrong} outputs off the slot table: the timing below would mean nothing")

    clock_edges = gates.rising(t, at("clk"), level)
    if len(clock_edges) != EDGES:
        raise GatesError(f"{len(clock_edges)} clk edges, expected {EDGES}")
    worst = {"setup": (math.inf, ""), "hold": (math.inf, ""), "input": (math.inf, "")}
    scored = 0
    for name, pins in registers.items():
        need = needs[pins["cell"]]
        clk_pin = gates.rising(t, at(pins["CLK"]), level)
        d_times, _ = gates.crossings(t, at(pins["D"]), level)
        if name in inputs:
            port_times, _ = gates.crossings(t, at(inputs[name]), level)
            setup, hold, moves = gates.input_slacks(clock_edges, clk_pin, port_times, d_times, need["setup"],
                                                    need["hold"], INPUT_MAX, INPUT_MIN, PERIOD)
            worst["input"] = min(worst["input"], (setup, name))
        else:
            setup, hold, moves = gates.register_slacks(clock_edges, clk_pin, d_times, need["setup"],
                                                       need["hold"], PERIOD)
        if moves == 0 and not name.startswith("rst_sync[0]"):
            raise GatesError(f"register {name}: D never moves in the run")
        scored += moves
        worst["setup"] = min(worst["setup"], (setup, name))
        worst["hold"] = min(worst["hold"], (hold, name))

    clock_pin = {}
    for port in TO_MACRO + TO_USER:
        times, _ = gates.crossings(t, at(port), level)
        clock_pin[port] = gates.clock_to_pin(clock_edges, times, PERIOD)
        if not math.isfinite(clock_pin[port]):
            raise GatesError(f"output {port} never moves")

    # Precharge off (PCH_N at 90%) against the word line opening (10%) in the read's slot 1.
    slot1 = clock_edges[READ_SLOT1_EDGE]
    pch = gates.rising(t, at("PCH_N"), 0.9 * run.vdd)
    wl = gates.rising(t, wave[f"v(wl{READ_ROW})"], 0.1 * run.vdd)
    pch, wl = pch[(pch > slot1) & (pch < slot1 + PERIOD)], wl[(wl > slot1) & (wl < slot1 + PERIOD)]
    if len(pch) != 1 or len(wl) != 1:
        raise GatesError(f"read slot 1: PCH_N rose {len(pch)} times and WL {len(wl)} times")
    pch50 = gates.rising(t, at("PCH_N"), level)
    wl50 = gates.rising(t, wave[f"v(wl{READ_ROW})"], level)
    pch50, wl50 = pch50[pch50 > slot1][0], wl50[wl50 > slot1][0]

    macro_worst = max(TO_MACRO, key=clock_pin.get)
    user_worst = max(TO_USER, key=clock_pin.get)
    print(f"# worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}; "
          f"latest macro pin {macro_worst}, latest user pin {user_worst}")
    return {
        "setup_slack_ns": worst["setup"][0],
        "setup_resolution_ns": needs[registers[worst["setup"][1]]["cell"]]["setup_resolution"],
        "hold_slack_ns": worst["hold"][0],
        "hold_resolution_ns": needs[registers[worst["hold"][1]]["cell"]]["hold_resolution"],
        "input_delay_max_ns": INPUT_MAX + worst["input"][0] - MARGIN,
        "register_setup_ns": max(n["setup"] for n in needs.values()),
        "register_hold_ns": max(n["hold"] for n in needs.values()),
        "clock_to_pin_ns": max(clock_pin.values()),
        "clock_to_macro_ns": clock_pin[macro_worst],
        "clock_to_user_ns": clock_pin[user_worst],
        "pch_wl_ns": float(wl[0] - pch[0]),
        "pch_wl_50_ns": float(wl50 - pch50),
        "moves_scored": scored,
    }


def main():
    try:
        run = Run()
        result = figures(run)
    except (GatesError, OSError, subprocess.TimeoutExpired) as err:
        print(f"seq_gates: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
