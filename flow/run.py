#!/usr/bin/env python3
"""Stock OpenROAD flow of the calibration logic, one column and four"""

import argparse
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "constraint.sdc")
STA_SCRIPT = os.path.join(FLOW_DIR, "sta.tcl")
LOGIC_BENCH = os.path.join(ROOT, "benches", "logic.py")

# Top module, columns of its logic, prefix of its figures
DESIGNS = (("ftr_sar", 1, ""), ("ftr_bank_sar", 4, "bank_"))
PLATFORM = "sky130hd"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]

# The slow corner has two ends, because at 1.6 V the cells are slower cold
# than hot on some arcs. Both are timed and the worse one counts.
CORNERS = {
    "slow": ["ss_n40C_1v60", "ss_100C_1v60"],
    "fast": ["ff_n40C_1v95"],
}

DRV_METRICS = {
    "max_slew": "finish__timing__drv__max_slew",
    "max_capacitance": "finish__timing__drv__max_cap",
    "max_fanout": "finish__timing__drv__max_fanout",
}


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def route_drc_count(log_text, report_text):
    """Detailed router's last violation count, checked against its DRC report"""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        log_text, re.M)
    if not counts:
        raise FlowError("the route log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type: ", report_text, re.M))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations, its DRC report lists {listed}")
    return count


def antenna_count(log_text):
    """Net violations of the antenna check that ends the route step"""
    last_route = None
    for match in re.finditer(r"^\[INFO DRT-0199\].*$", log_text, re.M):
        last_route = match
    if last_route is None:
        raise FlowError("the route log has no violation count")
    tail = log_text[last_route.end():]
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", tail, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", tail, re.M)
    if not nets or not pins:
        raise FlowError("the route log has no antenna check after the last routing pass")
    return int(nets[-1])


def drv_counts(metrics_text):
    """Max slew, capacitance and fanout violations after routing"""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable finish metrics: {error}") from None
    counts = {}
    for name, key in DRV_METRICS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"the finish metrics have no count {key}")
        counts[name] = value
    return counts


def constraint_gaps(sta_text):
    """Warnings of check_setup, such as unconstrained endpoints"""
    return re.findall(r"^Warning: There (?:is|are) \d+ .*$", sta_text, re.M)


def worst_slack(sta_text):
    """Setup and hold worst slack in ns from report_worst_slack"""
    slack = {}
    for kind, flag in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {flag} (\S+)\s*$", sta_text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack {found[0]!r}") from None
        # an unconstrained design reports an infinite slack
        if not abs(value) < 1e6:
            raise FlowError(f"worst {kind} slack {found[0]} has no constrained path")
        slack[kind] = value
    return slack["setup"], slack["hold"]


def worst_of(slacks):
    """Least slack of several runs"""
    if not slacks:
        raise FlowError("no slack to compare")
    return min(slacks)


def gate_figures(bench_text):
    """Failure and case counts of the gate-level logic bench"""
    figures = {}
    for name in ("gate_failures", "gate_cases"):
        found = re.findall(rf"^{name} = (\d+)\s*$", bench_text, re.M)
        if len(found) != 1:
            raise FlowError(f"the logic bench printed {len(found)} lines of {name}")
        figures[name] = int(found[0])
    if figures["gate_cases"] == 0:
        raise FlowError("the logic bench ran no case")
    return figures


def outside_sources(folder, sources, scratch):
    """Whether a run folder keeps out of the source trees, except their scratch folder"""
    def within(path, parent):
        path, parent = os.path.realpath(path), os.path.realpath(parent)
        return path == parent or path.startswith(parent + os.sep)
    if within(folder, scratch):
        return True
    return not any(within(folder, source) for source in sources)


def run_logged(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return result.returncode


def log_tail(path, lines=25):
    with open(path, errors="replace") as handle:
        return "".join(handle.readlines()[-lines:])


def run_flow(top, prefix, work, out, env, cores):
    make = ["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_TOP={top}", f"NUM_CORES={cores}"]
    for step in STEPS:
        start = time.monotonic()
        print(f"flow: {top} {step}", flush=True)
        log = os.path.join(out, f"{prefix}make_{step}.log")
        if run_logged(make + [step], log, work, env) != 0:
            print(log_tail(log), file=sys.stderr)
            raise FlowError(f"the flow of {top} failed at {step}, log in {log}")
        print(f"flow: {top} {step} done in {time.monotonic() - start:.0f} s", flush=True)


def time_corners(top, prefix, results, out, env, lib_dir):
    slack = {}
    for corner, libraries in CORNERS.items():
        setups, holds = [], []
        for library in libraries:
            liberty = os.path.join(lib_dir, f"sky130_fd_sc_hd__{library}.lib")
            sta_env = dict(env, STA_LIBERTY=liberty, STA_SDC=SDC,
                           STA_ODB=os.path.join(results, "6_final.odb"),
                           STA_SPEF=os.path.join(results, "6_final.spef"))
            log = os.path.join(out, f"sta_{prefix}{library}.log")
            print(f"sta: {top} {corner} corner, {library}", flush=True)
            command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", STA_SCRIPT]
            if run_logged(command, log, out, sta_env) != 0:
                print(log_tail(log), file=sys.stderr)
                raise FlowError(f"OpenSTA failed on {top} at {library}, log in {log}")
            text = read_text(log)
            gaps = constraint_gaps(text)
            if gaps:
                raise FlowError(f"constraint gaps of {top} on {library}: " + "; ".join(gaps))
            setup, hold = worst_slack(text)
            print(f"sta: {top} {library} setup {setup:.4f} ns, hold {hold:.4f} ns", flush=True)
            setups.append(setup)
            holds.append(hold)
        slack[corner] = (worst_of(setups), worst_of(holds))
    return slack


def run_gate_bench(netlist, columns, prefix, out, env):
    gate_out = os.path.join(out, f"{prefix}gate")
    os.makedirs(gate_out, exist_ok=True)
    print(f"gate: logic bench on {netlist}", flush=True)
    result = subprocess.run([sys.executable, LOGIC_BENCH, "--netlist", netlist, "--columns", str(columns),
                             "--out", gate_out],
                            cwd=ROOT, env=env, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    with open(os.path.join(out, f"{prefix}gate.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr[-3000:], file=sys.stderr)
        raise FlowError(f"the gate-level logic bench on {netlist} exited {result.returncode}")
    return gate_figures(result.stdout)


def figure_lines(prefix, drc, antenna, drv, slack, gate):
    """Printed figures of one design, each name led by prefix"""
    lines = [f"{prefix}route_drc_violations = {drc}", f"{prefix}antenna_violations = {antenna}"]
    lines += [f"{prefix}{name}_violations = {count}" for name, count in drv.items()]
    lines.append(f"{prefix}violations = {drc + antenna + sum(drv.values())}")
    for corner, (setup, hold) in slack.items():
        lines.append(f"{prefix}setup_slack_{corner}_ns = {setup:.4f}")
        lines.append(f"{prefix}hold_slack_{corner}_ns = {hold:.4f}")
    lines.append(f"{prefix}setup_slack_ns = {worst_of([setup for setup, _ in slack.values()]):.4f}")
    lines.append(f"{prefix}hold_slack_ns = {worst_of([hold for _, hold in slack.values()]):.4f}")
    lines.append(f"{prefix}gate_failures = {gate['gate_failures']}")
    lines.append(f"{prefix}gate_cases = {gate['gate_cases']}")
    return lines


def run_design(top, columns, prefix, out, env, cores):
    """Flow, violations, slack and the gate-level bench of one top module"""

    # Start from an empty work folder, so that make reuses nothing of a past run
    work = os.path.join(out, f"{prefix}orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(env, WORK_HOME=work)
    results = os.path.join(work, "results", PLATFORM, top, "base")
    reports = os.path.join(work, "reports", PLATFORM, top, "base")
    logs = os.path.join(work, "logs", PLATFORM, top, "base")
    lib_dir = os.path.join(env["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

    run_flow(top, prefix, work, out, env, cores)

    # Count violations after routing
    route_log = read_text(os.path.join(logs, "5_2_route.log"))
    drc = route_drc_count(route_log, read_text(os.path.join(reports, "5_route_drc.rpt")))
    # The antenna report is empty when clean, so its count comes from the log
    read_text(os.path.join(reports, "drt_antennas.log"))
    antenna = antenna_count(route_log)
    drv = drv_counts(read_text(os.path.join(logs, "6_report.json")))

    slack = time_corners(top, prefix, results, out, env, lib_dir)
    gate = run_gate_bench(os.path.join(results, "6_final.v"), columns, prefix, out, env)
    return figure_lines(prefix, drc, antenna, drv, slack, gate)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("flow: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = os.path.abspath(out)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1
    if not outside_sources(out, [ROOT, os.environ["FLOW_HOME"]], os.path.join(ROOT, "build")):
        print(f"flow: the run folder {out} lies among sources", file=sys.stderr)
        return 2
    os.makedirs(out, exist_ok=True)

    # Drop a calling make's flags, so that the flow runs alike from make or by hand
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(TMPDIR="/tmp")

    # Both designs side by side, one core each
    figures = {}
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(DESIGNS)) as pool:
        runs = {top: pool.submit(run_design, top, columns, prefix, out, env, 1)
                for top, columns, prefix in DESIGNS}
        for top, run in runs.items():
            try:
                figures[top] = run.result()
            except (FlowError, OSError) as error:
                print(f"flow: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1

    # Print figures
    for top, _, _ in DESIGNS:
        for line in figures[top]:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
