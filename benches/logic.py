#!/usr/bin/env python3
"""Calibration logic benches in Icarus"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SAR = os.path.join(ROOT, "rtl", "ftr_sar.sv")
BANK_SAR = os.path.join(ROOT, "rtl", "ftr_bank_sar.sv")
MODEL = os.path.join(ROOT, "model", "ftr_model.sv")
RESET_TEST = os.path.join(ROOT, "tb", "ftr_sar_reset_tb.sv")
BENCH = os.path.join(ROOT, "tb", "ftr_sar_tb.sv")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
GATE_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

# Widths that the benches run, with the prefix of their figures
WIDTHS = ((1, ""), (4, "bank_"))


class LogicError(Exception):
    pass


def progress(text):
    print(f"logic: {text}", flush=True)


def compile_test(top, sources, output, defines=(), warnings=True, columns=None):
    """Build one Icarus testbench, removing any earlier build first"""
    missing = [source for source in sources if not os.path.isfile(source)]
    if missing:
        raise LogicError(f"missing source {', '.join(missing)}")
    if os.path.exists(output):
        os.remove(output)
    command = ["iverilog", "-g2012"]
    if warnings:
        command.append("-Wall")
    command += [f"-D{define}" for define in defines]
    if columns is not None:
        command.append(f"-P{top}.COLUMNS={columns}")
    command += ["-s", top, "-o", output, *sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"iverilog: {error}") from error
    if result.returncode != 0 or not os.path.isfile(output):
        raise LogicError(f"{top} did not compile:\n{result.stderr.strip()}")


def run_test(build, folder, log_name, arguments=()):
    """Run a build in folder, keep its log, and return its output"""
    try:
        result = subprocess.run(["vvp", "-n", build, *arguments], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"vvp: {error}") from error
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{os.path.basename(build)} stopped with exit code {result.returncode}, log in {log}")

    # $stop or a crash ends the run without this line
    if not re.search(r"\$finish called", result.stdout):
        raise LogicError(f"{os.path.basename(build)} did not reach $finish, log in {log}")
    progress(f"log in {log}")
    return result.stdout


def result_lines(text, names, where):
    """Read each 'name = N' line, which must appear exactly once"""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"{where}: {len(found)} lines '{name} = N' where one was expected")
        values[name] = int(found[0])
    return values


def bench_results(text, where):
    values = result_lines(text, ("failures", "cases"), where)
    if values["cases"] == 0:
        raise LogicError(f"{where}: no case ran")
    return values


def width_label(columns):
    return "one column" if columns == 1 else f"{columns} columns"


def rtl_benches(folder):
    """Reset test and the bench around the model on the RTL, at each width"""
    figures = []
    for columns, prefix in WIDTHS:
        label = width_label(columns)
        progress(f"compiling the reset test, {label}")
        reset_build = os.path.join(folder, f"{prefix}ftr_sar_reset_tb.vvp")
        compile_test("ftr_sar_reset_tb", [SAR, BANK_SAR, RESET_TEST], reset_build, columns=columns)
        progress(f"running the reset test, {label}")
        reset = result_lines(run_test(reset_build, folder, f"{prefix}reset_test.log"),
                             ("unknown_outputs", "failures", "searches run"), f"reset test, {label}")
        if reset["searches run"] == 0:
            raise LogicError(f"reset test, {label}: no search ran")

        progress(f"compiling the bench around the model, {label}")
        bench_build = os.path.join(folder, f"{prefix}ftr_sar_tb.vvp")
        compile_test("ftr_sar_tb", [SAR, BANK_SAR, MODEL, BENCH], bench_build, columns=columns)
        progress(f"running the bench around the model, {label}")
        bench = bench_results(run_test(bench_build, folder, f"{prefix}ftr_sar_tb.log"), f"bench, {label}")

        # the reset test's own searches use behavioural comparators and print apart
        figures += [
            (f"{prefix}unknown_outputs", reset["unknown_outputs"]),
            (f"{prefix}search_failures", reset["failures"]),
            (f"{prefix}searches", reset["searches run"]),
            (f"{prefix}failures", bench["failures"]),
            (f"{prefix}cases", bench["cases"]),
        ]
    return figures


def gate_bench(netlist, folder, columns=1):
    """The bench around the model on a netlist of kit cells"""
    if not os.path.isfile(netlist):
        raise LogicError(f"missing netlist {netlist}")
    with open(netlist) as handle:
        if "sky130_fd_sc_hd__" not in handle.read():
            raise LogicError(f"{netlist} instantiates no sky130_fd_sc_hd cell")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set, so the cell models cannot be found")
    cells = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    sources = [os.path.join(cells, name) for name in CELL_MODELS]
    sources += [os.path.abspath(netlist), MODEL, BENCH]

    label = width_label(columns)
    progress(f"compiling the bench around the model on {netlist}, {label}")
    build = os.path.join(folder, f"ftr_sar_gate_tb_{columns}.vvp")
    compile_test("ftr_sar_tb", sources, build, GATE_DEFINES, warnings=False, columns=columns)
    progress(f"running the gate-level bench, {label}")
    bench = bench_results(run_test(build, folder, f"ftr_sar_gate_tb_{columns}.log"), "gate-level bench")
    return [("gate_failures", bench["failures"]), ("gate_cases", bench["cases"])]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="run the bench on this gate-level netlist in place of the RTL")
    parser.add_argument("--columns", type=int, choices=[columns for columns, _ in WIDTHS], default=1,
                        help="columns of the logic in --netlist (ftr_sar for 1, ftr_bank_sar for 4)")
    parser.add_argument("--out", help="folder for builds and logs, $SIGNOFF_DIR by default")
    options = parser.parse_args(argv)

    folder = options.out or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise LogicError("no folder: give --out or set SIGNOFF_DIR")
        os.makedirs(folder, exist_ok=True)
        folder = os.path.abspath(folder)
        if options.netlist:
            figures = gate_bench(options.netlist, folder, options.columns)
        else:
            figures = rtl_benches(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
