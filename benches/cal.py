#!/usr/bin/env python3
"""freshtrim trim search over fixed-seed mismatch"""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import measure

SEEDS = range(1, 41)
WORST = 2
LOGIC_MARK = "* calibration logic"
# A latch input device is expanded after ftr_amp and stays schematic, so its
# draw moves if the two decks expand a different number of devices before it.
DRAWN = "@m.xchip.xanalog.xlatch.xinp.msky130_fd_pr__nfet_01v8[delvto]"
SIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')
LOGIC_FAILURES = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|"
                            r"Cannot open shared library|d_cosim failed")

# event times of the calibration transient
RELEASE = 3e-6
STOP = 11e-6
OFFSET_AT = 10.9e-6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIXTURE = """
* supplies, ramped from 0 to 1 us in the transient
Vavdd avdd 0 {ramp_start}{vdd}{ramp_end}
Vdvdd dvdd 0 {ramp_start}{dvdd}{ramp_end}
Vavss avss 0 0
Vdvss dvss 0 0

* references with their source impedance
Vref vref 0 {ramp_start}0.9{ramp_end}
Rvcm vref vcm 1k
Ibias avdd ibias {ramp_start}10u{ramp_end}
Rib avdd ibias 1meg
Cib avdd ibias 0.5p

* clock from 1.05 us, so reset is released at {release} half a cycle from an
* edge, 0.5 ns edges through 200 Ohm
Vclk clks 0 pulse(0 {dvdd} 1.05u 0.5n 0.5n 49.5n 100n)
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 {release} 0 {release_edge} {dvdd})
Rrst rsts rst_n 200
Vg4 g4s 0 0
Rg4 g4s g4 200

* inputs at 0.9 V through 100 Ohm
Vsp sp 0 {ramp_start}0.9{ramp_end}
Vsn sn 0 {ramp_start}0.9{ramp_end}
Rsp sp vip 100
Rsn sn vin 100

* sampling capacitors and the done pin's load
XCload1 vop avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCload2 von avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
Cdone done dvss 20f

Xchip vip vin vop von vcm ibias clk rst_n g4 done avdd avss dvdd dvss {top}
"""

# amplify mode from DC sources at the buffers' inputs: run high, all else low
SCREEN_LOGIC = """* logic held by DC sources
Vrun_d run_d dvss {dvdd}
Vorst_d orst_d dvss 0
Vlclk_d lclk_d dvss 0
Vhalf_d half_d dvss 0
Vdone_d done_d dvss 0
Vt6_d t6_d dvss 0
Vt5_d t5_d dvss 0
Vt4_d t4_d dvss 0
Vt3_d t3_d dvss 0
Vt2_d t2_d dvss 0
Vt1_d t1_d dvss 0
Vt0_d t0_d dvss 0
"""

# Newton from the initial guess never converges on this circuit, and every
# operating point ends in gmin stepping; noopiter starts there at once.
SCREEN_CONTROL = """
.options noopiter
.control
op
let offset = v(vop) - v(von)
let drawn = {drawn}
echo "screen offset $&offset"
echo "screen drawn $&drawn"
.endc
.end
"""

# KLU solves the transient faster than Sparse 1.3 (doc/failures.md, "Run time
# of the sign-off")
TRANSIENT_CONTROL = """
.options klu
.control
save vop von rst_n done
tran 1n {stop} 0 2n
wrdata cal.dat v(vop) v(von) v(rst_n) v(done)
let drawn = {drawn}
echo "transient drawn $&drawn"
.endc
.end
"""


class CalibrationError(Exception):
    pass


def split_top(text):
    """The top cell as two parts: its netlist in a fixed order, and its logic."""
    if text.count(LOGIC_MARK) != 1:
        raise CalibrationError(f"freshtrim.spice needs exactly one '{LOGIC_MARK}' line")
    netlist, logic = text.split(LOGIC_MARK)
    logic = LOGIC_MARK + logic
    ends = logic.rfind(".ends")
    if ends < 0:
        raise CalibrationError("freshtrim.spice has no .ends")
    return netlist, logic[:ends], logic[ends:]


def worst_seeds(offsets, count=WORST):
    """Seeds with the largest offset magnitudes, largest first; ties keep the lower seed."""
    if len(offsets) < count:
        raise CalibrationError("too few screening runs")
    values = [abs(value) for value in offsets.values()]
    if max(values) - min(values) <= 1e-9:
        raise CalibrationError("the screening offsets show no spread")
    return sorted(offsets, key=lambda seed: (-abs(offsets[seed]), seed))[:count]


def check_probe(drawn):
    """The probed parameter must move with the seed, or comparing it proves nothing."""
    nominal = drawn[None]
    still = [seed for seed, value in drawn.items() if seed is not None and value == nominal]
    if still:
        raise CalibrationError(f"{DRAWN} draws no mismatch at seeds {still}")


def deck(title, seed, top_text, control, settings):
    lines = [title]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {settings['header']}")
    if seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    lines.append(f".include {settings['netlist']}")
    lines.append(settings["analog"])
    lines.append(top_text)
    lines.append(FIXTURE.format(**settings))
    lines.append(control.format(**settings))
    return "\n".join(lines)


def run(folder, name, text, logic=False):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)

    # Stop at the first sign of a logic that did not load: ngspice then runs on
    # without it, or hangs.
    lines, failure = [], None
    with subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if logic and LOGIC_FAILURES.search(line):
                failure = line.strip()
                process.kill()
                break
        process.wait()
    output = "".join(lines)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if failure:
        raise CalibrationError(f"the logic did not load in d_cosim ({folder}/{name}.log: {failure})")
    if process.returncode != 0 or re.search(r"^Error", output, re.M):
        raise CalibrationError(f"ngspice failed in {folder}/{name}.sp")
    return output


def local_logic(logic, root, folder):
    """The logic text loading a copy of its vvp file from the run folder by a lowercase relative name.

    ngspice lowercases the model line, so an absolute path with capitals is not found.
    """
    match = SIM_ARGS.search(logic)
    if not match:
        raise CalibrationError("the calibration logic has no d_cosim sim_args")
    source = match.group(1).replace("$ROOT", root)
    if not os.path.isfile(source):
        raise CalibrationError(f"the logic {source} is missing (make builds it)")
    local = os.path.basename(source).lower()
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(source, os.path.join(folder, local))
    return logic[:match.start(1)] + local + logic[match.end(1):]


def echoed(output, key):
    match = re.search(rf"^{key}\s+(\S+)$", output, re.M)
    if not match:
        raise CalibrationError(f"no '{key}' line in the output")
    return float(match.group(1))


def screen(seed, settings, netlist, ends):
    top = netlist.replace(".subckt freshtrim ", ".subckt freshtrim_screen ", 1)
    text = deck(f"freshtrim screening, seed {seed}", seed, top + SCREEN_LOGIC.format(**settings) + ends,
                SCREEN_CONTROL, dict(settings, top="freshtrim_screen", ramp_start="", ramp_end=""))
    output = run(os.path.join(settings["dir"], f"screen_{seed or 0}"), "screen", text)
    return echoed(output, "screen offset"), echoed(output, "screen drawn")


def calibrate(seed, settings, netlist, logic, ends):
    folder = os.path.join(settings["dir"], f"cal_{seed or 0}")
    logic = local_logic(logic, settings["root"], folder)
    text = deck(f"freshtrim calibration, seed {seed}", seed, netlist + logic + ends,
                TRANSIENT_CONTROL, dict(settings, top="freshtrim", ramp_start="pwl(0 0 1u ", ramp_end=")"))
    output = run(folder, "cal", text, logic=True)
    time, (vop, von, reset_n, done) = measure.read_wrdata(os.path.join(folder, "cal.dat"), 4)
    calibration = measure.calibration_time(time, reset_n, done, settings["dvdd"] / 2)
    if calibration is None:
        raise CalibrationError(f"done never rose after the reset release in {folder}")
    offset = measure.input_offset_mv(measure.level_at(time, vop - von, OFFSET_AT), measure.NOISE_GAIN_G2)
    return calibration, offset, echoed(output, "transient drawn")


def signoff_settings(root, release):
    """Paths and supplies that signoff hands a command bench, with the fixture's release time."""
    return {
        "root": root,
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "dvdd": float(os.environ.get("SIGNOFF_DVDD") or os.environ["SIGNOFF_VDD"]),
        "release": f"{release:g}",
        "release_edge": f"{release + 0.5e-9:.10g}",
    }


def main():
    root = os.getcwd()
    settings = dict(signoff_settings(root, RELEASE), stop=f"{STOP:g}", drawn=DRAWN)
    with open(os.path.join(root, "spice", "ftr_analog.spice")) as handle:
        settings["analog"] = handle.read()
    with open(os.path.join(root, "spice", "freshtrim.spice")) as handle:
        netlist, logic, ends = split_top(handle.read())

    # screen forty fixed seeds in amplify mode at code zero
    print(f"screening {len(SEEDS)} mismatch seeds at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    offsets, drawn = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {seed: pool.submit(screen, seed, settings, netlist, ends) for seed in [None, *SEEDS]}
        for seed, job in jobs.items():
            output, parameter = job.result()
            offsets[seed], drawn[seed] = measure.input_offset_mv(output, measure.NOISE_GAIN_G2), parameter
            print(f"  seed {seed or 'nominal'}: untrimmed {offsets[seed]:.3f} mV", flush=True)
    check_probe(drawn)
    picked = worst_seeds({seed: offsets[seed] for seed in SEEDS})
    print(f"worst seeds {picked}", flush=True)

    # calibrate nominal and the two worst seeds with the logic in d_cosim
    runs = [None, *picked]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {seed: pool.submit(calibrate, seed, settings, netlist, logic, ends) for seed in runs}
        results, failures = {}, {}
        for seed, job in jobs.items():
            try:
                results[seed] = job.result()
            except (CalibrationError, measure.MeasureError) as error:
                failures[seed] = error

    # figures of each run, or the cause of its failure
    for seed in runs:
        label = f"seed {seed}" if seed else "nominal"
        if seed in failures:
            print(f"{label}: {failures[seed]}", file=sys.stderr)
            continue
        calibration, offset, parameter = results[seed]
        if abs(parameter - drawn[seed]) > 1e-12 * max(1.0, abs(parameter)):
            print(f"{label}: the transient drew another circuit ({parameter} against {drawn[seed]})", file=sys.stderr)
            failures[seed] = "another circuit"
            continue
        print(f"{label}: drawn latch-input delvto {parameter:.6g} in both decks")
        print(f"offset_before_mv = {offsets[seed]:.4f}")
        print(f"offset_mv = {offset:.4f}")
        print(f"cal_us = {calibration:.4f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CalibrationError, measure.MeasureError, KeyError) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
