#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

SOURCE = Path(__file__).resolve().parent
ROOT = SOURCE.parent
DESIGN = "revtencell_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2
PERIOD_NS = 5.0
DERATES = {"early": 0.95, "late": 1.05}

# The corner report prints three decimals.
ROUNDING_NS = 0.0006

# The routed netlist and its wire capacitance, committed for the gate-level bench (seq_gates).
ROUTED = SOURCE / "routed"
ROUTED_NETLIST = ROUTED / f"{DESIGN}.v"
ROUTED_WIRES = ROUTED / f"{DESIGN}.wires"

RULE = re.compile(r"^={20,}\s*$", re.M)
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT SECTIONS
def sections(text):
    """Title line and body of every section between the flow's ===== rules."""
    found = {}
    for chunk in RULE.split(text)[1:]:
        lines = chunk.strip("\n").split("\n")
        if len(lines) < 2 or not lines[1].startswith("---"):
            raise FlowError(f"section without a title: {chunk[:60]!r}")
        found[lines[0].strip()] = lines[2:]
    return found


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


# SLACK
def corner_slacks(text):
    """Worst slack of each corner and delay (max for setup, min for hold) from 6_finish_corners.rpt."""
    found = sections(text)
    slacks = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            title = f"finish report_checks -path_delay {delay} -scenes {corner}"
            if title not in found:
                raise FlowError(f"no section '{title}'")
            slacks[corner, delay] = group_table(found[title], title)
    return slacks


def group_table(lines, title):
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or not set(rows[1].strip()) == {"-"}:
        raise FlowError(f"{title}: no table of path groups")
    slacks = []
    for row in rows[2:]:
        match = re.fullmatch(rf"\s*(\S+)\s+({NUMBER})(?:\s+\((?:MET|VIOLATED)\))?\s*", row)
        if not match:
            raise FlowError(f"{title}: garbled line {row!r}")
        slacks.append(number(match.group(2), title))
    return min(slacks)


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"6_report.json: no {key}")
    try:
        value = float(metrics[key])
    except (TypeError, ValueError):
        raise FlowError(f"6_report.json: {key} is {metrics[key]!r}")
    if not math.isfinite(value):
        raise FlowError(f"6_report.json: {key} is {metrics[key]!r}")
    return value


def constraints(text):
    """The timed period and derates, as the flow wrote them back into 6_final.sdc."""
    periods = re.findall(rf"^create_clock -name clk -period ({NUMBER}) ", text, re.M)
    if len(periods) != 1 or abs(float(periods[0]) - PERIOD_NS) > 1e-6:
        raise FlowError(f"6_final.sdc: clock clk has periods {periods}, not {PERIOD_NS} ns")
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} ({NUMBER})\s*$", text, re.M)
        if [float(value) for value in found] != [factor]:
            raise FlowError(f"6_final.sdc: {edge} derate {found}, not {factor}")


# ROUTING
def drc_markers(text):
    """Violations in the detailed router's report (5_route_drc.rpt, empty when clean)."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs|bbox|comment|congestion)", line):
            raise FlowError(f"5_route_drc.rpt: garbled line {line!r}")
    return count


def router_log(text):
    """The last iteration's violation count, from a router that finished."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("5_2_route.log: no 'Number of violations' line")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("5_2_route.log: the detailed router did not finish")
    return int(counts[-1])


# FIGURES
def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(reports, logs, results):
    constraints(read_text(results / "6_final.sdc"))
    slacks = corner_slacks(read_text(reports / "6_finish_corners.rpt"))
    try:
        metrics = json.loads(read_text(logs / "6_report.json"))
    except ValueError as error:
        raise FlowError(f"6_report.json: {error}")
    if not isinstance(metrics, dict):
        raise FlowError("6_report.json holds no metrics")

    # The flow's own worst slack over both corners must agree with the corners taken one at a time.
    result = {}
    for delay, name in (("max", "setup"), ("min", "hold")):
        for corner in CORNERS:
            result[f"{name}_slack_{corner}_ns"] = slacks[corner, delay]
        worst = min(slacks[corner, delay] for corner in CORNERS)
        flow_worst = metric(metrics, f"finish__timing__{name}__ws")
        if abs(worst - flow_worst) > ROUNDING_NS:
            raise FlowError(f"{name} slack {worst} ns by corner against {flow_worst} ns in 6_report.json")
        result[f"{name}_slack_ns"] = worst

    markers = drc_markers(read_text(reports / "5_route_drc.rpt"))
    logged = router_log(read_text(logs / "5_2_route.log"))
    if markers != logged:
        raise FlowError(f"5_route_drc.rpt holds {markers} violations, the router's log {logged}")
    result["route_violations"] = markers

    result["cells"] = int(metric(metrics, "finish__design__instance__count__stdcell"))
    result["area_um2"] = metric(metrics, "finish__design__instance__area__stdcell")
    return result


# ROUTED NETLIST
def routed_files(results):
    """The committed text of the routed netlist and of its wire capacitance (fF a net, from the
    flow's SPEF), each under a first line that names its generator."""
    sys.path.insert(0, str(ROOT))
    from revmeas import gates

    netlist = read_text(results / "6_final.v")
    try:
        caps = gates.parse_spef(read_text(results / "6_final.spef"))
        gates.parse_netlist(netlist)
    except gates.GatesError as error:
        raise FlowError(str(error))
    stamp = "Generated by flow/seq_flow.py from the routed block; rerun it with --update, never edit this file."
    wires = [f"# {stamp}", "# net total capacitance (fF)"]
    wires += [f"{name} {caps[name]:.4g}" for name in sorted(caps)]
    return f"// {stamp}\n" + netlist, "\n".join(wires) + "\n"


def check_routed(results, update):
    """Write the routed files (update) or require the committed ones to equal this run's."""
    fresh = routed_files(results)
    if update:
        ROUTED.mkdir(exist_ok=True)
        ROUTED_NETLIST.write_text(fresh[0])
        ROUTED_WIRES.write_text(fresh[1])
        return
    for path, text in zip((ROUTED_NETLIST, ROUTED_WIRES), fresh):
        if not path.is_file() or path.read_text() != text:
            raise FlowError(f"{path.relative_to(ROOT)} differs from this flow run: rerun python3 flow/seq_flow.py --update")


# FLOW RUN
def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={SOURCE}/config.mk",
               f"NUM_CORES={CORES}", "finish"]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {status.returncode} (log: {work}/flow.log)")
    return wall, cpu


def main():
    parser = argparse.ArgumentParser(description="The access sequencer through ORFS, with its figures.")
    parser.add_argument("--read", type=Path, metavar="WORK",
                        help="read the reports of a finished run in WORK instead of running the flow")
    parser.add_argument("--update", action="store_true",
                        help="write the routed netlist and its wire capacitance into flow/routed")
    args = parser.parse_args()
    try:
        if args.read:
            work = args.read
        else:
            work = work_folder()
            wall, cpu = run_flow(work)
            print(f"flow_wall_s = {wall:.1f}")
            print(f"flow_cpu_s = {cpu:.1f}")
        stage = Path(PLATFORM, DESIGN, "base")
        result = figures(work / "reports" / stage, work / "logs" / stage, work / "results" / stage)
        if not args.read or args.update:
            check_routed(work / "results" / stage, args.update)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
