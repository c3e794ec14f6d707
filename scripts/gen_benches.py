#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

ROWS, COLS, BITS = 16, 16, 4
SLOT = 5e-9
ACCESS = 8 * SLOT
# Access k starts at T0 + 40 ns * k. T0 = 7.5 ns puts every slot's middle on the 5 ns grid where
# the benches sample; the sequencer's reset and handshake move the pattern bench's T0 to 27.5 ns.
T0 = 7.5e-9
EDGE = 100e-12
ROOT = Path(__file__).resolve().parent.parent

PORT_ORDER = ["A5", "A4", "A3", "A2", "A1", "A0", "D3", "D2", "D1", "D0",
              "Q3", "Q2", "Q1", "Q0", "PCH_N", "WLE", "CSLE", "AE", "SAE", "RET"]
# Control ports drive many gates (WLE: 16 row drivers; AE: 16 column drivers and 4 write drivers),
# so they get the larger kit buffer.
DRIVER = {"PCH_N": "sg13g2_buf_8", "WLE": "sg13g2_buf_4", "CSLE": "sg13g2_buf_4", "AE": "sg13g2_buf_4",
          "SAE": "sg13g2_buf_4", "RET": "sg13g2_buf_4"}


def column(bit, col):
    """Physical column of word bit b at column address c."""
    return 4 * bit + col


def word_bits(value):
    """'1010' -> {3: 1, 2: 0, 1: 1, 0: 0}: the word is written D3 D2 D1 D0."""
    assert len(value) == 4 and set(value) <= {"0", "1"}, value
    return {3 - i: int(ch) for i, ch in enumerate(value)}


def checkerboard(r, p):
    return (r + p) % 2


def slots(kind):
    """Levels of the control ports in the eight slots of one access."""
    lv = {name: [0] * 8 for name in ("PCH_N", "WLE", "CSLE", "AE", "SAE")}
    lv["PCH_N"] = [0, 1, 1, 1, 0, 0, 0, 0]
    if kind == "read":
        lv["WLE"][1] = 1
        lv["SAE"][2] = 1
    elif kind == "write":
        lv["AE"][1:4] = [1, 1, 1]
        lv["WLE"][2] = 1
        lv["CSLE"][2] = 1
    elif kind != "idle":
        raise ValueError(kind)
    return lv


def access_starts(count, t0=T0, idle=None):
    """Start of slot 0 of each access. idle: {access index: idle clock periods before it}."""
    idle = idle or {}
    starts, t = [], t0
    for k in range(count):
        t += idle.get(k, 0) * SLOT
        starts.append(t)
        t += ACCESS
    return starts


def waveforms(accesses, t_end, retention=False, idle=None):
    """PWL points for every driven port. accesses: list of (kind, row, col, word or None).
    Before the first access the macro precharges with RET low, or with retention=True it sits in
    retention (PCH_N and RET high) until slot 0 of the first access, and again in each idle interval
    (idle: {access index: idle clock periods before it}). RET stays low through back-to-back accesses."""
    levels = {name: [] for name in ("A5", "A4", "A3", "A2", "A1", "A0", "D3", "D2", "D1", "D0",
                                    "PCH_N", "WLE", "CSLE", "AE", "SAE", "RET")}
    # Before the first access: address 0, data 0, every enable low.
    for name in levels:
        levels[name].append((0.0, int(retention and name in ("PCH_N", "RET"))))
    starts = access_starts(len(accesses), T0, idle)
    held_addr, held_data = 0, {b: 0 for b in range(BITS)}
    for k, (kind, row, col, word) in enumerate(accesses):
        t0 = starts[k]
        if retention and k > 0 and t0 > starts[k - 1] + ACCESS:
            levels["RET"].append((starts[k - 1] + ACCESS, 1))
            levels["PCH_N"].append((starts[k - 1] + ACCESS, 1))
        levels["RET"].append((t0, 0))
        addr = (row << 2) | col
        data = word_bits(word) if word else held_data
        for i, name in enumerate(("A5", "A4", "A3", "A2", "A1", "A0")):
            levels[name].append((t0, (addr >> (5 - i)) & 1))
        for b in range(BITS):
            levels[f"D{b}"].append((t0, data[b]))
        held_addr, held_data = addr, data
        for name, values in slots(kind).items():
            for j, v in enumerate(values):
                levels[name].append((t0 + j * SLOT, v))
    return {name: pwl(points, t_end) for name, points in levels.items()}


def pwl(points, t_end):
    """Step list -> PWL text with EDGE-long ramps; a level is written only where it changes."""
    out, level = [(0.0, points[0][1])], points[0][1]
    for t, v in points[1:]:
        if v != level:
            out.append((t, level))
            out.append((t + EDGE, v))
            level = v
    out.append((t_end, level))
    return " ".join(f"{t * 1e9:.6g}n {{vdd}}" if v else f"{t * 1e9:.6g}n 0" for t, v in out)


def drivers(waves):
    lines = ["* Port drivers: PWL source (100 ps edges) into a kit buffer on the bench supply."]
    for name, text in waves.items():
        n = name.lower()
        lines.append(f"Vs_{n} s_{n} 0 pwl({text})")
        lines.append(f"xdr_{n} {n} s_{n} vio 0 {DRIVER.get(name, 'sg13g2_buf_2')}")
    return lines


def storage(r, p):
    return f"xdut.xarr.xr{r}c{p}"


def storage_node(r, p, side):
    """A storage node of the extracted array. signoff maps schematic names onto an extracted block one
    instance level deep only, so the decks use the flat names of the extraction (x1/n becomes x1_n)."""
    return f"{storage(r, p)}_{side}"


def initial_conditions(state, q=0):
    qb = "0" if q else "{vdd}"
    lines = [f"* Output latches start at Q = {q}. Left alone, the operating point can put them at their",
             "* metastable point (Q = QB = 0.68 V at ff), where they draw crowbar current until a read.",
             ".ic " + " ".join(f"v(xdut.xb{b}.xs.qb)={qb} v(q{b})={'{vdd}' if q else '0'}" for b in range(BITS)),
             "* Initial array map, set by .ic on both storage nodes of every cell (checked before the"
             " first access by the pattern scorer)."]
    for r in range(ROWS):
        parts = []
        for p in range(COLS):
            v = state[r][p]
            parts.append(f"v({storage_node(r, p, 'l')})={'{vdd}' if v else '0'} v({storage_node(r, p, 'h')})={'0' if v else '{vdd}'}")
        for i in range(0, COLS, 4):
            lines.append(".ic " + " ".join(parts[i:i + 4]))
    return lines


# ---------------------------------------------------------------------------------------------------
# pattern

PATTERN_ROWS = (0, 7, 8, 15)


def pattern_plan():
    """The pattern: background by .ic opposite to the writes, background rows read first, each row's
    four words written then read back (a read of column 0 follows the write of column 3 of the same bit:
    the write driver's precharge case)."""
    target = {}  # row -> per column-address word
    for r in PATTERN_ROWS:
        if r == 0:
            words = ["".join(str(checkerboard(r, column(b, c))) for b in (3, 2, 1, 0)) for c in range(4)]
        elif r == 7:
            words = ["".join(str(1 - checkerboard(r, column(b, c))) for b in (3, 2, 1, 0)) for c in range(4)]
        elif r == 8:
            words = ["1010"] * 4
        else:
            words = ["0101"] * 4
        target[r] = words
    state = [[checkerboard(r, p) for p in range(COLS)] for r in range(ROWS)]
    for r, words in target.items():
        for c, w in enumerate(words):
            for b, v in word_bits(w).items():
                state[r][column(b, c)] = 1 - v  # background opposite to the write
    accesses = []
    # Background reads first, one word of each pattern row (a read leaves the Y nodes of the row charged,
    # so later writes in those columns meet preconditioned half-selected cells).
    for r, c in ((0, 1), (7, 2), (8, 3), (15, 0)):
        accesses.append(("read", r, c, None))
    for r in PATTERN_ROWS:
        for c in range(4):
            accesses.append(("write", r, c, target[r][c]))
        for c in range(4):
            accesses.append(("read", r, c, None))
    return state, accesses


def simulate_expectations(state, accesses):
    """The expected array map after each access and the expected Q of each read."""
    state = [row[:] for row in state]
    checks = [{"access": None, "kind": "initial", "map": ["".join(map(str, row)) for row in state]}]
    for k, (kind, r, c, word) in enumerate(accesses):
        entry = {"access": k, "kind": kind, "row": r, "col": c}
        if kind == "write":
            for b, v in word_bits(word).items():
                state[r][column(b, c)] = v
            entry["word"] = word
        else:
            entry["q"] = "".join(str(state[r][column(b, c)]) for b in (3, 2, 1, 0))
        entry["map"] = ["".join(map(str, row)) for row in state]
        checks.append(entry)
    return checks


def sample_times(accesses, t0=T0, idle=None):
    """Where the scorer samples: before the first access, and in slot 7 of every access."""
    first = t0 - 2.5e-9
    return [first] + [start + 7 * SLOT + 2.5e-9 for start in access_starts(len(accesses), t0, idle)]


def stamp_times(checks, accesses, t0=T0, idle=None):
    """Each check's sample time, and each access's span (the scorer leaves the accessed word out of the
    hold margin while the access runs)."""
    starts = access_starts(len(accesses), t0, idle)
    for check, t in zip(checks, sample_times(accesses, t0, idle)):
        check["t_ns"] = round(t * 1e9, 4)
        if check["access"] is not None:
            start = starts[check["access"]]
            check["span_ns"] = [round(start * 1e9, 4), round((start + ACCESS) * 1e9, 4)]


# Idle intervals of the pattern, in clock periods before an access: before the first write (access 4)
# and before the first read-back (access 8). The sequencer holds the macro in retention through them.
PATTERN_IDLE = {4: 8, 8: 8}


def pattern_accesses(limit=None):
    state, accesses = pattern_plan()
    assert len(accesses) <= 40
    assert accesses[4][0] == "write" and accesses[8][0] == "read"
    return state, accesses[:limit]


def pattern_idle(accesses):
    return {k: n for k, n in PATTERN_IDLE.items() if k < len(accesses)}


def pattern_end(accesses, t0):
    return access_starts(len(accesses), t0, pattern_idle(accesses))[-1] + ACCESS if accesses else t0


def pattern_checks(state, accesses, t0):
    checks = simulate_expectations(state, accesses)
    stamp_times(checks, accesses, t0, pattern_idle(accesses))
    return checks


def pattern_expect(state, accesses, t0):
    expect = {"vdd_param": "vdd", "rows": ROWS, "cols": COLS, "checks": pattern_checks(state, accesses, t0),
              "nodes": "v(xdut.xarr.xr<r>c<p>_l) and _h, r = 0..15, p = 0..15",
              "hold_raw": "pattern_hold.dat"}
    return json.dumps(expect, indent=1) + "\n"


def hold_lists(checks):
    """Control variables for the deck's hold margin on the raw time points: both storage nodes of every
    cell ($hold_l, $hold_h) and, in the same order, an expression that is 1 while the cell's word is
    accessed ($hold_mask), from functions of time defined here."""
    spans = {}
    for check in checks:
        if check["kind"] in ("read", "write"):
            spans.setdefault((check["row"], check["col"]), []).append(check["span_ns"])
    lines = [".control"]
    for (r, c), ranges in sorted(spans.items()):
        terms = "+".join(f"(t ge {a:g}n)*(t lt {b:g}n)" for a, b in ranges)
        lines.append(f"define accessed_r{r}c{c}(t) {terms}")
    cells = [(r, p) for r in range(ROWS) for p in range(COLS)]
    masks = [f"accessed_r{r}c{p % 4}(time)" if (r, p % 4) in spans else "0" for r, p in cells]
    for name, items in (("hold_l", [f"v({storage_node(r, p, 'l')})" for r, p in cells]),
                        ("hold_h", [f"v({storage_node(r, p, 'h')})" for r, p in cells]),
                        ("hold_mask", masks)):
        lines.append(f"set {name} = ( " + " ".join(items[:8]) + " )")
        for i in range(8, len(items), 8):
            lines.append(f"set {name} = ( ${name} " + " ".join(items[i:i + 8]) + " )")
    return lines + [".endc"]


def pattern_files(name="pattern", limit=None, sequencer=True):
    """The generated part of the pattern bench ({name}.inc), the sequencer's stimulus ({name}.vec, with
    the sequencer only) and the expectations. The sequencer drives the macro through d_cosim;
    sequencer=False gives the same accesses from PWL sources (the step-count comparison)."""
    state, accesses = pattern_accesses(limit)
    t0 = sequencer_start() if sequencer else T0
    t_end = pattern_end(accesses, t0)
    lines = generated_head(f"{len(accesses)} accesses from {t0 * 1e9:g} ns, {t_end * 1e9:g} ns in all.")
    lines += [f".param t_stop={t_end * 1e9:g}n", ""]
    files = {}
    if sequencer:
        lines += sequencer_drivers(f"generated/{name}.vec")
        files[f"{name}.vec"] = stimulus_vectors(accesses, t_end, pattern_idle(accesses))
    else:
        lines += drivers(waveforms(accesses, t_end, retention=True, idle=pattern_idle(accesses)))
    lines += [""] + initial_conditions(state) + [""] + sample_list()
    lines += hold_lists(pattern_checks(state, accesses, t0))
    files[f"{name}.inc"] = "\n".join(lines) + "\n"
    return files, pattern_expect(state, accesses, t0)


def generated_head(about):
    return ["* Generated by scripts/gen_benches.py; edit the script and rerun it, never this file.",
            f"* {about}"]


def sample_list():
    """The sampled nodes as the control variable $samples: Q, then both storage nodes of every cell."""
    nodes = [f"v(q{b})" for b in range(BITS)]
    nodes += [f"v({storage_node(r, p, n)})" for r in range(ROWS) for p in range(COLS) for n in ("l", "h")]
    lines = [".control", "set samples = ( " + " ".join(nodes[:BITS]) + " )"]
    for i in range(BITS, len(nodes), 8):
        lines.append("set samples = ( $samples " + " ".join(nodes[i:i + 8]) + " )")
    return lines + [".endc"]


# ---------------------------------------------------------------------------------------------------
# sequencer in the bench (rtl/revtencell_seq.sv inside benches/cosim/seq_vec.sv, run by d_cosim)

CLOCK_RISE = 2.5e-9      # first rising edge of clk; one 5 ns slot a clock period
RESET_RELEASE = 5e-9     # rst_n low from time 0 with every other input low
LAG = SLOT               # the macro sees a sequencer edge one clock period after it
BRIDGE_EDGE = 500e-12    # DAC bridge ramp; 100 and 250 ps stopped the macro with 'timestep too small'
SMOOTH_R = 2e3           # bridge to buffer through SMOOTH_R and SMOOTH_C: 40 ps, small beside the
SMOOTH_C = 20e-15        # 500 ps ramp and the 5 ns slot
COSIM_DELAY = LAG - (BRIDGE_EDGE - EDGE) / 2   # d_cosim output delay: ramps centred where the PWL decks' are
SYNC_EDGES = 2           # rst_n's two-flop synchroniser
READY_EDGES = 1          # ready rises one edge after the synchronised release
TAKE_EDGES = 1           # the input registers: slot 0 starts one edge after the edge that takes a request
SEQ_INPUTS = [f"wdata{b}" for b in (3, 2, 1, 0)] + [f"addr{i}" for i in range(5, -1, -1)] + ["we", "req", "rst_n", "clk"]
SEQ_OUTPUTS = ["ret", "sae", "ae", "csle", "wle", "pch_n"] + [f"d{b}" for b in (3, 2, 1, 0)] + \
              [f"a{i}" for i in range(5, -1, -1)] + ["rvalid", "ready"]
PS = 1e-12


def rising_edge(n):
    return CLOCK_RISE + n * SLOT


def first_accept_edge():
    """The first edge that can take a request: the synchroniser's edges after the release of rst_n,
    then the edge at which ready rises, then this one."""
    n = 0
    while rising_edge(n) <= RESET_RELEASE:
        n += 1
    return n + SYNC_EDGES + READY_EDGES


def sequencer_start():
    """Start of slot 0 of the first access as the macro sees it: the edge that starts it, one clock
    period later."""
    return rising_edge(first_accept_edge() + TAKE_EDGES) + LAG


def stimulus_vectors(accesses, t_end, idle=None):
    """d_source vectors of the sequencer's inputs, one line each half period of clk. Access k is
    requested only around its own edge (first_accept_edge() + 8 k, plus the idle periods before it): req,
    we, addr and wdata are set a
    half period before it and cleared a half period after, so a request that the sequencer does not
    take at that edge is lost and the pattern fails."""
    half = round(SLOT / 2 / PS)
    first_rise = round(CLOCK_RISE / PS)
    release = round(RESET_RELEASE / PS)
    requests = {}
    waited = 0
    for k, (kind, row, col, word) in enumerate(accesses):
        waited += (idle or {}).get(k, 0)
        edge = round(rising_edge(first_accept_edge() + 8 * k + waited) / PS)
        requests[edge] = (kind, (row << 2) | col, word_bits(word) if word else {b: 0 for b in range(BITS)})
    lines = ["* Generated by scripts/gen_benches.py; edit the script and rerun it, never this file.",
             "* time " + " ".join(SEQ_INPUTS)]
    times = sorted({0, release, *range(first_rise, round(t_end / PS), half)})
    for t in times:
        levels = {name: 0 for name in SEQ_INPUTS}
        levels["clk"] = int(t >= first_rise and (t - first_rise) % (2 * half) < half)
        levels["rst_n"] = int(t >= release)
        for edge, (kind, addr, data) in requests.items():
            if edge - half <= t < edge + half:
                levels["req"] = 1
                levels["we"] = int(kind == "write")
                for i in range(6):
                    levels[f"addr{i}"] = (addr >> i) & 1
                for b in range(BITS):
                    levels[f"wdata{b}"] = data[b] if kind == "write" else 0
        lines.append(f"{t * PS:.6g} " + " ".join(f"{levels[name]}s" for name in SEQ_INPUTS))
    return "\n".join(lines) + "\n"


def sequencer_drivers(vectors):
    """Stimulus, sequencer and port drivers: each sequencer output through a DAC bridge into the same
    kit buffer as the PWL decks."""
    ports = " ".join(SEQ_INPUTS)
    digital = " ".join(f"seq_{n}" for n in SEQ_OUTPUTS if n not in ("rvalid", "ready"))
    ramps = " ".join(f"r_{n}" for n in SEQ_OUTPUTS if n not in ("rvalid", "ready"))
    lines = ["* SEQUENCER",
             "* clk and the requests come from a digital source, so their edges set no analog time points.",
             f"* d_cosim's output delay ({COSIM_DELAY / PS:g} ps) exceeds the deck's largest step, so an output is never",
             "* in the past of an accepted step. A shorter delay made d_cosim cut such steps back, and Icarus",
             "* then ran ahead of ngspice ('time reversal').",
             f'.model stimulus d_source input_file="$ROOT/benches/{vectors}"',
             f"astim [{ports}] stimulus",
             '.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq_vec.vvp"]'
             f" delay={COSIM_DELAY / PS:g}p",
             f"aseq [{ports}] [" + " ".join(f"seq_{n}" for n in SEQ_OUTPUTS) + "] sequencer",
             "",
             "* PORT DRIVERS",
             f"* Bridge edges of {BRIDGE_EDGE / PS:g} ps: at 100 and 250 ps the first change of the sequencer's outputs",
             "* stopped the macro with 'timestep too small'. d_cosim's delay puts the middle of each ramp where",
             "* the PWL decks have theirs. Each bridge drives its buffer through an RC of "
             f"{SMOOTH_R * SMOOTH_C / PS:g} ps, which rounds",
             "* the corners of the bridge's ramp: without it the pattern deck stopped with 'timestep too small'",
             "* soon after an access's edges once its step control was loosened (doc/design-notes.md).",
             f".model bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
             f" t_rise={BRIDGE_EDGE / PS:g}p t_fall={BRIDGE_EDGE / PS:g}p",
             f"abridge [{digital}] [{ramps}] bridge"]
    for name in SEQ_OUTPUTS:
        if name in ("rvalid", "ready"):
            continue
        lines.append(f"rsm_{name} r_{name} s_{name} {SMOOTH_R:g}")
        lines.append(f"csm_{name} s_{name} 0 {SMOOTH_C * 1e15:g}f")
        lines.append(f"xdr_{name} {name} s_{name} vio 0 {DRIVER.get(name.upper(), 'sg13g2_buf_2')}")
    return lines




# ---------------------------------------------------------------------------------------------------
# read, write, leak, power

def map_with(words, base=checkerboard):
    """A full array map from a background function with some words set: {(row, col): '1010'}."""
    state = [[base(r, p) for p in range(COLS)] for r in range(ROWS)]
    for (r, c), w in words.items():
        for b, v in word_bits(w).items():
            state[r][column(b, c)] = v
    return state


def retention_nodesets():
    """Starting guesses for the column drivers in retention: rail and line gates low, keepers on. They
    only seed the operating point, which took twice as long to find without them."""
    lines = ["* Column drivers in retention, a guess for the operating point (a hint only, not a constraint)."]
    for b in range(BITS):
        for c in range(4):
            d = f"xdut.xb{b}.xd{c}"
            lines.append(f".nodeset v({d}.vddv)=0 v({d}.ln)=0 v({d}.rn)=0 v({d}.kl)={{vdd}} v({d}.kr)={{vdd}}"
                         f" v({d}.cn)={{vdd}}")
    return lines


def pwl_part(about, state, accesses, t_end, dut=(), retention=False, q=0):
    """The generated part of a PWL-driven deck: timing parameters, the macro where it is supply-split,
    drivers, initial conditions and the sampled nodes."""
    lines = generated_head(about)
    lines.append(f".param t_stop={meas_ns(t_end)} slot={meas_ns(SLOT)}")
    if accesses:
        lines.append(".param " + " ".join(f"t_acc{k}={meas_ns(T0 + k * ACCESS)}" for k in range(len(accesses) + 1)))
    lines += ["", *dut, *drivers(waveforms(accesses, t_end, retention)), "", *initial_conditions(state, q), ""]
    if retention:
        lines += [*retention_nodesets(), ""]
    lines += sample_list()
    return "\n".join(lines) + "\n"


def expectations(state, accesses, extra_checks=()):
    checks = simulate_expectations(state, accesses)
    stamp_times(checks, accesses)
    return checks + list(extra_checks)


def meas_ns(t):
    return f"{t * 1e9:.6g}n"


def read_part():
    # X = (15, 3) holds 0000, Y = (0, 3) holds 1111: same columns, rows at both ends of the decoder.
    state = map_with({(15, 3): "0000", (0, 3): "1111"})
    accesses = [("read", 15, 3, None), ("read", 0, 3, None), ("read", 15, 3, None)]
    t_end = T0 + len(accesses) * ACCESS
    # The first read wakes the macro from retention and must pull Q down from 1.
    part = pwl_part("Read bench: from retention, reads of (15,3), (0,3), (15,3) over the checkerboard with "
                    "(15,3) = 0000 and (0,3) = 1111.", state, accesses, t_end, retention=True, q=1)
    return part, {"checks": expectations(state, accesses), "samples": "read.dat",
                  "figures": {"bit_errors": "read_bit_errors", "upsets": "read_upsets"}}


def write_part():
    # Word (8, 1) holds 0000; write 1111 (VSSL assist on its four columns), then 0000 (VSSR assist).
    state = map_with({(8, 1): "0000"})
    accesses = [("write", 8, 1, "1111"), ("write", 8, 1, "0000"), ("read", 8, 1, None)]
    t_end = T0 + len(accesses) * ACCESS
    part = pwl_part("Write bench: from retention, (8,1) written 1111, written 0000, read back, over the "
                    "checkerboard with (8,1) = 0000.", state, accesses, t_end, retention=True)
    return part, {"checks": expectations(state, accesses), "samples": "write.dat",
                  "figures": {"bit_errors": "write_bit_errors", "upsets": "write_upsets"}}


# ---------------------------------------------------------------------------------------------------
# supply split: each block's VDD through its own ammeter (leak and power benches)

HAND_WRITTEN = ("revtencell.spice", "rowdec.spice", "bitslice.spice")
LEAK_IDLE = 200e-9
# Block groups of the breakdown, by leaf subcircuit: the row decoder takes both kinds of predecoder
# and the S_N inverters, the precharge takes the column mux (its VDD pin is only a PMOS well).
BLOCK_GROUPS = {"rowdec": ("rowdrv", "predec", "sg13g2_inv_2"), "coldrv": ("coldrv",),
                "colpre": ("colpre", "colmux"), "wrdrv": ("wrdrv",), "sa": ("sa",), "array": ("array",)}


def read_subckts(texts):
    """Hand-written netlist text -> {name: (ports, body lines)}, continuation lines joined."""
    found = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"continuation with nothing to continue: {raw!r}")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None or len(words) < 2:
                    raise ValueError(f"bad or nested .subckt: {line!r}")
                current = words[1].lower()
                found[current] = ([w.upper() for w in words[2:]], [])
            elif head == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None:
                found[current][1].append(line)
        if current is not None:
            raise ValueError(f".subckt {current} has no .ends")
    return found


def leaf_kinds(subckts, top):
    """Leaf cells under top (cells the hand-written files do not define), in order of appearance."""
    kinds = []
    for line in subckts[top][1]:
        if line[0].lower() != "x":
            continue
        cell = line.split()[-1].lower()
        for kind in (leaf_kinds(subckts, cell) if cell in subckts else [cell]):
            if kind not in kinds:
                kinds.append(kind)
    return kinds


def split_supplies(subckts, top, suffix="_split"):
    """Copies of top and the hand-written levels under it in which every leaf instance's VDD goes to
    a net VDD_<leaf cell> of its own, brought out as ports in place of VDD. Returns (lines, kinds)."""
    kinds = leaf_kinds(subckts, top)
    if not kinds:
        raise ValueError(f"{top} has no leaf instances")
    rails = [f"VDD_{k.upper()}" for k in kinds]
    out, done = [], set()

    def copy(name):
        if name in done:
            return
        done.add(name)
        ports, body = subckts[name]
        if "VDD" not in ports:
            raise ValueError(f"{name} has no VDD port")
        new_ports = [q for p in ports for q in (rails if p == "VDD" else [p])]
        lines = [f".subckt {name}{suffix} " + " ".join(new_ports)]
        for line in body:
            words = line.split()
            if words[0][0].lower() != "x":
                if any(w.upper() == "VDD" for w in words):
                    raise ValueError(f"a device on VDD outside the blocks: {line!r}")
                lines.append(line)
                continue
            cell = words[-1].lower()
            if cell in subckts:
                copy(cell)
                pins = [q for w in words[1:-1] for q in (rails if w.upper() == "VDD" else [w])]
                lines.append(" ".join([words[0], *pins, cell + suffix]))
            else:
                rail = f"VDD_{cell.upper()}"
                if not any(w.upper() == "VDD" for w in words[1:-1]):
                    raise ValueError(f"leaf instance without a VDD pin: {line!r}")
                lines.append(" ".join([words[0], *(rail if w.upper() == "VDD" else w for w in words[1:-1]), words[-1]]))
        lines.append(f".ends {name}{suffix}")
        out.extend(lines)

    copy(top)
    return [wrapped for line in out for wrapped in wrap(line)], kinds


def wrap(line, width=100):
    """One netlist line -> lines of at most about width characters, with + continuations."""
    words, out = line.split(), []
    for word in words:
        if out and len(out[-1]) + len(word) + 1 > width:
            out.append("+ " + word)
        elif out:
            out[-1] += " " + word
        else:
            out.append(word)
    return out


def group_terms(kinds, template):
    """{group: 'a+b'} over BLOCK_GROUPS, with template applied to each leaf kind; every kind counted once.
    The leak and power decks' breakdowns are written by these groups."""
    seen = [k for members in BLOCK_GROUPS.values() for k in members]
    missing = sorted(set(kinds) - set(seen))
    if missing:
        raise ValueError(f"leaf kinds in no block group: {missing}")
    return {g: "+".join(template.format(k) for k in members if k in kinds)
            for g, members in BLOCK_GROUPS.items() if any(k in kinds for k in members)}


def split_dut():
    """The macro with every block's VDD pin on a 0 V ammeter Vam_<leaf> of its own (read from the
    committed netlists now), so the blocks' currents add up to i(Vsup)."""
    texts = [(ROOT / "spice" / f).read_text() for f in HAND_WRITTEN]
    copies, kinds = split_supplies(read_subckts(texts), "revtencell")
    group_terms(kinds, "{}")
    pins = ["0", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0", "q3", "q2", "q1", "q0",
            "pch_n", "wle", "csle", "ae", "sae", "ret"]
    lines = ["* MACRO WITH SPLIT SUPPLY", *copies]
    lines += [f"Vam_{k} vdd vdd_{k} 0" for k in kinds]
    lines += wrap(" ".join(["xdut", *(f"vdd_{k}" for k in kinds), *pins, "revtencell_split"]))
    return lines + [""], kinds


def leak_part():
    state = map_with({})
    dut, _ = split_dut()
    part = pwl_part("Leak bench: the macro in retention for 200 ns over the checkerboard.", state, [], LEAK_IDLE, dut,
                    retention=True)
    snapshot = ["".join(map(str, row)) for row in state]
    checks = [{"access": None, "kind": "initial", "map": snapshot, "t_ns": 5.0},
              {"access": "idle", "kind": "hold", "map": snapshot, "t_ns": round(LEAK_IDLE * 1e9, 4)}]
    return part, {"checks": checks, "samples": "leak.dat", "figures": {"upsets": "hold_upsets"}}


def line_ammeters(lines, columns):
    """The supply-split macro (split_dut's lines) with a 0 V ammeter Vln_vssl<p> and Vln_vssr<p> between
    the array's assist lines of each column p in columns and the column driver's: i(v.xdut.vln_vssr<p>)
    is the current that the column's cells send into that line (positive out of the array)."""
    logical = []
    for line in lines:
        if line.startswith("+ ") and logical:
            logical[-1] += line[1:]
        else:
            logical.append(line)
    out, inside, found = [], False, 0
    for line in logical:
        words = line.split()
        if words[:2] == [".subckt", "revtencell_split"]:
            inside = True
        elif inside and words[:1] == ["xarr"]:
            renamed = {f"{kind}{p}": f"{kind}A{p}" for kind in ("VSSL", "VSSR") for p in columns}
            line = " ".join(renamed.get(w, w) for w in words)
            found = sum(w in renamed for w in words)
        elif inside and words[:2] == [".ends", "revtencell_split"]:
            out += [f"Vln_{kind.lower()}{p} {kind}A{p} {kind}{p} 0" for p in columns for kind in ("VSSL", "VSSR")]
            inside = False
        out.append(line)
    if found != 2 * len(columns):
        raise ValueError(f"assist-line ammeters: {found} of {2 * len(columns)} array lines found")
    return [wrapped for line in out for wrapped in (wrap(line) if line.strip() else [line])]


def power_part():
    # Checkerboard background, but column address 1 of every bit holds 0 in every row (an all-opposite
    # column for a write of 1111 at (0, 1) and (2, 1): 15 and 14 opposite cells per written column, D3).
    state = [[checkerboard(r, p) if p % 4 != 1 else 0 for p in range(COLS)] for r in range(ROWS)]
    accesses = [("write", 5, 0, "0000"), ("read", 5, 0, None), ("write", 5, 0, "1111"), ("read", 5, 0, None),
                ("write", 0, 1, "1111"), ("read", 0, 1, None), ("write", 2, 1, "1111"), ("read", 2, 1, None)]
    t_end = T0 + len(accesses) * ACCESS
    dut, _ = split_dut()
    # The array's energy of a write split into written and half-selected cells (revmeas/energy.py): the
    # array's supply and the grounded assist line of each written column, on raw time points.
    written = sorted({column(b, c) for kind, _, c, _ in accesses if kind == "write" for b in range(BITS)})
    dut = line_ammeters(dut, written)
    writes = []
    for k, (kind, _, c, word) in enumerate(accesses):
        if kind != "write":
            continue
        if accesses[k + 1][0] != "read":
            raise ValueError("each write of the power bench must be followed by a read, its baseline")
        # data 1 raises VSSL and grounds VSSR; data 0 the other way
        lines = [{"csl": f"v(xdut.csl{column(b, c)})",
                  "line": f"i(v.xdut.vln_{'vssr' if v else 'vssl'}{column(b, c)})"} for b, v in sorted(word_bits(word).items())]
        writes.append({"access": k, "base": k + 1, "kind": "wcb" if c == 0 else "wopp", "columns": lines})
    vectors = ["i(vam_array)"] + [f"i(v.xdut.vln_{kind}{p})" for p in written for kind in ("vssl", "vssr")] + \
              [f"v(xdut.csl{p})" for p in written]
    part = pwl_part("Power bench: write and read alternating, (5,0) on the checkerboard, then (0,1) and (2,1) "
                    "into all-opposite columns.", state, accesses, t_end, dut)
    part += "\n".join([".control", "set energy = ( " + " ".join(vectors) + " )", ".endc"]) + "\n"
    energy = {"file": "power_lines.dat", "array": "i(vam_array)",
              "t_acc_ns": [round((T0 + k * ACCESS) * 1e9, 6) for k in range(len(accesses) + 1)], "writes": writes}
    return part, {"checks": expectations(state, accesses), "samples": "power.dat",
                  "figures": {"bit_errors": "power_bit_errors", "upsets": "power_upsets"}, "energy_split": energy}


def write_all(out_dir):
    out = Path(out_dir)
    (out / "generated").mkdir(parents=True, exist_ok=True)
    files, expect = pattern_files()
    for name, text in files.items():
        (out / "generated" / name).write_text(text)
    (out / "pattern.expect.json").write_text(expect)
    for name, make in (("read", read_part), ("write", write_part), ("leak", leak_part), ("power", power_part)):
        part, expect = make()
        (out / "generated" / f"{name}.inc").write_text(part)
        (out / f"{name}.expect.json").write_text(json.dumps(expect, indent=1) + "\n")


def write_trial(out_dir, limit):
    """The first accesses of the pattern, once through the sequencer and once from PWL sources, as
    decks beside benches/ (out_dir must be a folder directly under the project's root's build/)."""
    out = Path(out_dir)
    (out / "generated").mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "pattern.sp").read_text().replace("../spice/", "../../spice/")
    # ngspice takes trtol from xtrtol only when an XSPICE device is in the deck; the PWL deck gets
    # the same trtol as an option, so that both step counts are taken at one truncation tolerance.
    xtrtol = re.search(r"^set xtrtol=(\S+)$", deck, re.M)
    if not xtrtol:
        raise SystemExit("benches/pattern.sp sets no xtrtol")
    for name, sequencer in (("short_cosim", True), ("short_pwl", False)):
        files, expect = pattern_files(name, limit, sequencer)
        for file, text in files.items():
            text = text.replace("$ROOT/benches/generated/", f"$ROOT/{out.as_posix()}/generated/")
            (out / "generated" / file).write_text(text)
        (out / f"{name}.expect.json").write_text(expect)
        text = deck.replace("generated/pattern.inc", f"generated/{name}.inc")
        if not sequencer:
            text = text.replace(".options klu\n", f".options klu\n.options trtol={xtrtol[1]}\n", 1)
        (out / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--trial":
        write_trial(sys.argv[2], int(sys.argv[3]))
    else:
        write_all(sys.argv[1] if len(sys.argv) > 1 else ROOT / "benches")
