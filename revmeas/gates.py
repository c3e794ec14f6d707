import math
import re

import numpy as np

# A register's setup or hold requirement is the offset at which its clock-to-Q grows by 10% or the
# wrong value is taken.
PUSHOUT = 1.10
BUFFERS = re.compile(r"sg13g2_(buf|dlygate)\w*$")


class GatesError(Exception):
    """A netlist, a run or a measure that can't give its figure."""


# ---- ROUTED NETLIST -------------------------------------------------------------------------------

def plain(name):
    """A Verilog or SPEF net name without escapes: \\rst_sync[1]  and rst_sync\\[1\\] give rst_sync[1]."""
    return name.strip().lstrip("\\").replace("\\", "").strip()


def node(name):
    """SPICE node of a net."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def bits(declaration, what):
    match = re.fullmatch(r"(?:\[(\d+):(\d+)\]\s*)?(\S+)", declaration.strip())
    if not match:
        raise GatesError(f"garbled {what} declaration {declaration!r}")
    high, low, name = match.groups()
    name = plain(name)
    if high is None:
        return [name]
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    return [f"{name}[{i}]" for i in range(high, low + step, step)]


def parse_netlist(text):
    """Ports ({bit: 'input' or 'output'}) and instances [(cell, name, {pin: net})] of one flat
    structural Verilog module."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    ports, instances, modules = {}, [], 0
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if statement.startswith("module "):
            modules += 1
            continue
        if statement == "endmodule":
            continue
        if statement.startswith("endmodule"):
            statement = statement[len("endmodule"):].strip()
            if not statement:
                continue
        kind = statement.split()[0]
        if kind in ("input", "output"):
            for bit in bits(statement[len(kind):], kind):
                ports[bit] = kind
            continue
        if kind == "wire":
            continue
        match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
        if not match:
            raise GatesError(f"unparsed statement {statement[:80]!r}")
        cell, name, body = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
            if pin in pins:
                raise GatesError(f"{name}: pin {pin} twice")
            pins[pin] = plain(net) if net.strip() else None
        if not pins or re.sub(r"\.(\w+)\s*\(([^()]*)\)|[\s,]", "", body):
            raise GatesError(f"{name}: garbled connections {body[:80]!r}")
        instances.append((cell, plain(name), pins))
    if modules != 1:
        raise GatesError(f"{modules} modules in the netlist, expected one")
    if not ports or not instances:
        raise GatesError("the netlist has no ports or no instances")
    return ports, instances


def parse_spef(text):
    """Total capacitance of each net in fF, from a SPEF file in pF."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not units or units.group(2).upper() != "PF":
        raise GatesError("SPEF: no C_UNIT in PF")
    scale = float(units.group(1)) * 1e3
    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)\n\s*\n", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            index, name = line.split(None, 1)
            names[index] = plain(name)
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(key, plain(key))
        try:
            caps[name] = float(value) * scale
        except ValueError:
            raise GatesError(f"SPEF: net {name} has capacitance {value!r}") from None
        if not math.isfinite(caps[name]) or caps[name] < 0:
            raise GatesError(f"SPEF: net {name} has capacitance {value!r}")
    if not caps:
        raise GatesError("SPEF: no D_NET")
    return caps


def input_registers(ports, instances, registers):
    """{register: port} for every register whose D comes from an input port through buffers only."""
    driver = {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin in ("X", "Y", "Q", "Q_N", "L_HI", "L_LO") and net is not None:
                driver[net] = (cell, pins)
    found = {}
    for name in registers:
        net = registers[name]["D"]
        seen = 0
        while net not in ports and net in driver and BUFFERS.match(driver[net][0]) and seen < 20:
            net = driver[net][1]["A"]
            seen += 1
        if ports.get(net) == "input":
            found[name] = net
    return found


# ---- WAVEFORMS ------------------------------------------------------------------------------------

def read_wave(path):
    """{vector: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as err:
        raise GatesError(f"{path}: can't read ({err})") from None
    if len(header) < 2 or data.shape[0] < 3 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise GatesError(f"{path}: garbled")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise GatesError(f"{path}: time does not increase")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) where v crosses level, linearly interpolated."""
    above = v >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    times = t[edges] + (level - v[edges]) * (t[edges + 1] - t[edges]) / (v[edges + 1] - v[edges])
    return times, np.where(above[edges + 1], 1, -1)


def charge(t, current, start, stop):
    """Integral of current (A) over [start, stop] with t in ns, in coulombs."""
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, current), grid)) * 1e-9


def rising(t, v, level):
    times, way = crossings(t, v, level)
    return times[way > 0]


# ---- REGISTER REQUIREMENTS ------------------------------------------------------------------------

# The comb's boundary is refined until the last good and the first bad offset lie this close (ns), in at
# most REFINE_ROUNDS further runs of at most REFINE_POINTS offsets a comb each.
RESOLUTION = 0.005
REFINE_ROUNDS = 3
REFINE_POINTS = 10


def boundary(offsets, good, kind):
    """Indices (good, bad) of the two offsets at a comb's boundary. offsets are D minus CLK at 50% (ns)
    and good says whether each test took the right value within the pushout. Setup (data before the
    clock): the first bad offset from the early side and the good one before it; hold (data after the
    clock): the last bad offset and the good one after it."""
    offsets = np.asarray(offsets, dtype=float)
    good = np.asarray(good, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != good.shape or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise GatesError(f"{kind} comb: garbled offsets {offsets!r}")
    order = np.argsort(offsets, kind="stable")
    ordered = good[order]
    if ordered.all() or not ordered.any():
        raise GatesError(f"{kind} comb did not reach the boundary (all {'good' if ordered.all() else 'bad'})")
    if kind == "setup":
        if not ordered[0]:
            raise GatesError("setup comb: the earliest data was not taken")
        first_bad = int(np.argmin(ordered))
        return int(order[first_bad - 1]), int(order[first_bad])
    if kind == "hold":
        if not ordered[-1]:
            raise GatesError("hold comb: the latest change still upset the register")
        last_bad = len(ordered) - 1 - int(np.argmin(ordered[::-1]))
        return int(order[last_bad + 1]), int(order[last_bad])
    raise GatesError(f"unknown requirement {kind}")


def requirement(offsets, good, kind):
    """(requirement, resolution) in ns from a comb. Setup: the last good offset before the first bad
    one, negated (data must arrive that long before the clock); hold: the first good offset after the
    last bad one. Both are the safe side of the boundary; the resolution is the distance to the bad
    offset beside it, the most by which the requirement can be too large."""
    offsets = np.asarray(offsets, dtype=float)
    at_good, at_bad = boundary(offsets, good, kind)
    need = -offsets[at_good] if kind == "setup" else offsets[at_good]
    return float(need), float(abs(offsets[at_bad] - offsets[at_good]))


def refine(combs, measure, step=RESOLUTION, rounds=REFINE_ROUNDS, points=REFINE_POINTS):
    """Refine the boundary of each comb to `step` or better. combs is {key: (kind, tests)} with tests
    [(asked, found, good)]: the offset the deck asked for, the offset found at the register, and
    whether the test was good. Each round asks measure({key: [asked offsets]}) for offsets evenly
    inside the asked span of each comb's boundary that is still wider than step; measure returns
    {key: [(found, good)]} in the same order. Returns {key: (requirement, resolution)}; fails if a
    boundary is still wider than step after `rounds` runs."""
    tests = {key: list(found) for key, (_, found) in combs.items()}
    for done in range(rounds + 1):
        result, ask = {}, {}
        for key, (kind, _) in combs.items():
            asked = [a for a, _, _ in tests[key]]
            found = [f for _, f, _ in tests[key]]
            good = [g for _, _, g in tests[key]]
            result[key] = requirement(found, good, kind)
            if result[key][1] > step:
                at_good, at_bad = boundary(found, good, kind)
                low, high = asked[at_good], asked[at_bad]
                count = min(points, max(1, math.ceil(result[key][1] / step)))
                ask[key] = [low + (high - low) * (k + 1) / (count + 1) for k in range(count)]
        if not ask:
            return result
        if done == rounds:
            wide = ", ".join(f"{key} {result[key][1] * 1e3:.1f} ps" for key in ask)
            raise GatesError(f"comb boundary wider than {step * 1e3:.0f} ps after {rounds} refining runs: {wide}")
        got = measure(ask)
        for key, offsets in ask.items():
            answers = got.get(key) if isinstance(got, dict) else None
            if answers is None or len(answers) != len(offsets):
                raise GatesError(f"refining run gave {0 if answers is None else len(answers)} tests for {key}, "
                                 f"asked {len(offsets)}")
            for asked, (found, good) in zip(offsets, answers):
                if not math.isfinite(found):
                    raise GatesError(f"refining run: offset {found} for {key}")
                tests[key].append((asked, float(found), bool(good)))
    raise GatesError("unreachable")


def comb_tests(t, edges, d, q, vdd, starts):
    """(offset, clock-to-Q, taken) of each comb test k, whose restore edge is edges[2k] and test edge
    edges[2k + 1]: offset is D's last move before the next restore minus the test edge (ns), and the
    test took the right value if Q held starts[k] after the restore and moved once, to the other
    level, before the next restore. clock-to-Q is inf when Q did not move."""
    level = vdd / 2
    d_times, _ = crossings(t, d, level)
    q_times, _ = crossings(t, q, level)
    results = []
    for k, start in enumerate(starts):
        restore, test = edges[2 * k], edges[2 * k + 1]
        stop = edges[2 * k + 2] if 2 * k + 2 < len(edges) else t[-1]
        if (np.interp(test - 0.05, t, q) > level) != bool(start):
            raise GatesError(f"comb test {k}: the restore edge did not take {start}")
        moves = d_times[(d_times > restore + 0.3) & (d_times < stop)]
        moves = moves[np.abs(moves - test) < 1.0]
        if len(moves) == 0:
            raise GatesError(f"comb test {k}: D does not move near the test edge")
        offset = float(moves[-1] - test)
        after = q_times[(q_times > test) & (q_times < stop)]
        final = np.interp(stop - 0.05, t, q) > level
        clock_to_q = float(after[0] - test) if len(after) else math.inf
        results.append((offset, clock_to_q, len(after) == 1 and bool(final) != bool(start)))
    return results


# ---- SLACKS ---------------------------------------------------------------------------------------

def edge_after(times, start, stop):
    found = times[(times >= start) & (times < stop)]
    return float(found[0]) if len(found) else None


def register_slacks(clock_edges, clk_pin, d_times, setup, hold, period):
    """Worst setup and hold slack (ns) of one register from its CLK edges and D crossings. Data that
    moves in [k_n, k_n+1) is taken as launched by edge n, so setup = k_n+1 - setup - last move and
    hold = first move - k_n - hold. Returns (setup slack, hold slack, moves scored)."""
    worst_setup, worst_hold, scored = math.inf, math.inf, 0
    for n in range(len(clock_edges) - 1):
        k_now = edge_after(clk_pin, clock_edges[n], clock_edges[n] + period / 2)
        k_next = edge_after(clk_pin, clock_edges[n + 1], clock_edges[n + 1] + period / 2)
        if k_now is None or k_next is None:
            raise GatesError(f"no register clock edge within half a period of clk edge {n}")
        moves = d_times[(d_times >= k_now) & (d_times < k_next)]
        if len(moves) == 0:
            continue
        scored += 1
        worst_setup = min(worst_setup, k_next - setup - moves[-1])
        worst_hold = min(worst_hold, moves[0] - k_now - hold)
    return worst_setup, worst_hold, scored


def input_slacks(clock_edges, clk_pin, port_times, d_times, setup, hold, budget_max, budget_min, period):
    """Worst setup and hold slack (ns) of an input register at the stated budget: the port moves
    budget_max (setup) or budget_min (hold) after the clock edge at clk, and reaches D after the
    path delay measured from each port crossing to the next D crossing."""
    worst_setup, worst_hold, scored = math.inf, math.inf, 0
    for n in range(len(clock_edges) - 1):
        moves = port_times[(port_times >= clock_edges[n]) & (port_times < clock_edges[n + 1])]
        if len(moves) == 0:
            continue
        k_now = edge_after(clk_pin, clock_edges[n], clock_edges[n] + period / 2)
        k_next = edge_after(clk_pin, clock_edges[n + 1], clock_edges[n + 1] + period / 2)
        if k_now is None or k_next is None:
            raise GatesError(f"no register clock edge within half a period of clk edge {n}")
        arrivals = d_times[d_times > moves[0]]
        if len(arrivals) == 0:
            raise GatesError("an input move never reached its register")
        path = arrivals[0] - moves[0]
        if path > period:
            raise GatesError(f"an input took {path:.3f} ns to reach its register")
        scored += 1
        insertion_now = k_now - clock_edges[n]
        insertion_next = k_next - clock_edges[n + 1]
        worst_setup = min(worst_setup, period + insertion_next - setup - budget_max - path)
        worst_hold = min(worst_hold, budget_min + path - insertion_now - hold)
    return worst_setup, worst_hold, scored


def clock_to_pin(clock_edges, pin_times, period):
    """Latest time (ns) from a clk edge to the next crossing of an output pin in its period."""
    worst = -math.inf
    for n, edge in enumerate(clock_edges):
        moves = pin_times[(pin_times > edge) & (pin_times < edge + period)]
        if len(moves):
            worst = max(worst, float(moves[-1] - edge))
    return worst
