#!/usr/bin/env python3
"""freshtrim real-number model against the transistors"""

import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import ftr_params  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# sweeps and records of the transistor decks
LOOP_SWEEP = (10.0, 1e9)
CLOSED_SWEEP = (1e4, 1e9)
NOISE_SWEEP = (1e3, 1e8)
THD_FREQUENCY = 200e3
THD_STOP = 6e-6

CODES_FULL = 63

# tones and record of the model testbenches
AC_TONES = 70
SNDR_SAMPLES = 16384
SNDR_CYCLES = 331
FULL_SCALE = 0.8

SOURCES = """
* inputs at 0.9 V through 100 Ohm
Vsp sp 0 {source_p}
Vsn sn 0 {source_n}
Rsp sp vip 100
Rsn sn vin 100
"""

DUT = """
Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog
"""

CLOSED_BODY = SOURCES.format(source_p="dc 0.9 ac 0.5", source_n="dc 0.9 ac 0.5 180") + DUT + """
.control
save vop von vip vin
ac dec 40 {start:g} {stop:g}
let response = (v(vop) - v(von)) / (v(vip) - v(vin))
wrdata closed.dat response
.endc
.end
""".format(start=CLOSED_SWEEP[0], stop=CLOSED_SWEEP[1])

NOISE_BODY = SOURCES.format(source_p="dc 0.9 ac 1", source_n="dc 0.9") + DUT + """
* KLU breaks .noise in this ngspice
.options sparse

.control
noise v(vop,von) Vsp dec 20 {start:g} {stop:g} 1
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
""".format(start=NOISE_SWEEP[0], stop=NOISE_SWEEP[1])

THD_CONTROL = """
.control
save vop von
tran 2n {stop:g} 0 2n
let vd = v(vop) - v(von)
wrdata thd.dat vd
.endc
.end
""".format(stop=THD_STOP)


class ModelError(Exception):
    pass


def code_lines(code, half, table):
    """Control lines that set a code (-64 is the sign bit alone) and append its closed-loop shift."""
    magnitude = abs(code) % 64
    lines = [f"alter Vt6 dc = {'$high' if code < 0 else '0'}"]
    for bit in range(6):
        lines.append(f"alter Vt{bit} dc = {'$high' if magnitude >> bit & 1 else '0'}")
    lines += [
        f"alter Vhalf dc = {'$high' if half else '0'}",
        "op",
        "let shift = (v(vop) - v(von)) / 3",
        f'echo "{code} {half} $&shift" >> {table}',
    ]
    return lines


def trim_body():
    """Closed-loop operating points at the single-bit codes, then the open-loop swing in calibration."""
    lines = [SOURCES.format(source_p="0.9", source_n="0.9"), DUT, ".control", "op",
             "let high = v(dvdd)", "set high = $&high", 'echo "code half shift_v" > codes.txt']
    for code, half in ftr_params.weight_codes():
        lines += code_lines(code, half, "codes.txt")

    # open loop at full code of each sign: the output sits at its swing
    lines += ["alter Vhalf dc = 0", "alter Vrun dc = 0"]
    for code in (CODES_FULL, -CODES_FULL):
        lines += code_lines(code, 0, "swing.txt")[:-2]
        lines += ["let swing = v(vop) - v(von)", f'echo "swing {code} $&swing"']
    lines += [".endc", ".end"]
    return "\n".join(lines)


def deck(title, settings, body, controls=True):
    parts = [title, f".include {settings['header']}", f".include {settings['netlist']}",
             settings["analog"], settings["fixture"]]
    if controls:
        parts.append(settings["controls"])
    parts.append(body)
    return "\n".join(parts) + "\n"


def run_ngspice(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", output, re.M | re.I):
        raise ModelError(f"ngspice failed in {folder}/{name}.sp (see {name}.log)")
    print(f"  {name}: done", flush=True)
    return output


def run_icarus(folder, name, sources, plusargs):
    """Compile the model with a testbench into the run folder and run it."""
    binary = os.path.join(folder, name + ".vvp")
    if os.path.exists(binary):
        os.remove(binary)
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed on {name}:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", output):
        raise ModelError(f"the model's {name} run failed (see {folder}/{name}.log)")
    print(f"  {name}: done", flush=True)
    return output


def transistor_runs(settings):
    """Run the transistor decks of both gains, two at a time, longest first."""
    folder = settings["dir"]
    g4_high = ".param g4_level=1\n"
    thd_g4 = ".param vicm=0.9\n" + settings["drive"] + settings["thd_g4_drive"] + "\n" + THD_CONTROL
    decks = {
        "thd": deck("freshtrim model: HD3 at 200 kHz", settings,
                    ".param vicm=0.9\n" + settings["drive"] + THD_CONTROL),
        "thd_g4": deck("freshtrim model: HD3 at 200 kHz in gain 4", settings, thd_g4),
        "trim": deck("freshtrim model: trim bit weights and open-loop swing", settings, trim_body()),
        # the stb bench's probes, which also write the differential loop gain
        "loop": deck("freshtrim model: loop gains by Tian probes", settings,
                     settings["stb_body"] + "\n.end\n"),
        "loop_g4": deck("freshtrim model: loop gains by Tian probes in gain 4", settings,
                        g4_high + settings["stb_body"] + "\n.end\n"),
        "closed": deck("freshtrim model: closed-loop response at the pins", settings, CLOSED_BODY),
        "closed_g4": deck("freshtrim model: closed-loop response at the pins in gain 4", settings,
                          g4_high + CLOSED_BODY),
        "noise": deck("freshtrim model: output noise density", settings, NOISE_BODY),
        "noise_g4": deck("freshtrim model: output noise density in gain 4", settings, g4_high + NOISE_BODY),
    }
    outputs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_ngspice, os.path.join(folder, name), name, text)
                for name, text in decks.items()}
        failures = []
        for name, job in jobs.items():
            try:
                outputs[name] = job.result()
            except ModelError as error:
                failures.append(str(error))
    if failures:
        raise ModelError("; ".join(failures))
    return outputs


def extract_gain(settings, suffix):
    """Loop, closed-loop, noise and HD3 figures of one gain setting from its transistor runs."""
    def path(name, file):
        return os.path.join(settings["dir"], name + suffix, file)
    setting = "gain 4" if suffix else "gain 2"

    # loop gain and closed-loop response
    freq_loop, (loop,) = ftr_params.read_wrdata(path("loop", "loop_dm.dat"), 1, True, *LOOP_SWEEP)
    loop_dc = ftr_params.dc_loop_gain(freq_loop, loop)
    crossover, margin = ftr_params.unity_crossing(freq_loop, loop)
    freq, (response,) = ftr_params.read_wrdata(path("closed", "closed.dat"), 1, True, *CLOSED_SWEEP)
    transistor_bw = ftr_params.bandwidth(freq, response)
    gain = abs(response[0])
    beta = ftr_params.feedback_factor(gain, loop_dc)
    loop_bw = ftr_params.bandwidth(freq_loop, loop / (1 + loop))
    # Start from the two poles that give the measured crossover and margin,
    # then fit T / (1 + T) over the whole loop sweep. The closed-loop response
    # of the transistors is never fitted.
    start = ftr_params.poles_from_crossover(loop_dc, crossover, margin)
    f1, f0, quality, fz = ftr_params.fit_loop_twice(freq_loop, loop, loop_dc, *start)
    a0 = loop_dc / beta
    fitted = ftr_params.loop_gain(freq_loop, loop_dc, (f1, f0, quality, fz))
    print(f"{setting} transistors: DC loop gain {loop_dc:.1f}, crossover {crossover / 1e6:.2f} MHz at "
          f"{margin:.1f} deg, closed loop -3 dB at {transistor_bw / 1e6:.2f} MHz, "
          f"T/(1 + T) of the loop gain -3 dB at {loop_bw / 1e6:.2f} MHz")
    print(f"{setting} two poles from the crossover and margin: {start[0]:.1f} Hz and {start[1] / 1e6:.2f} MHz")
    print(f"{setting} loop fitted to the closed loop: A0 {a0:.1f}, pole {f1:.1f} Hz, pair at {f0 / 1e6:.2f} MHz "
          f"with Q {quality:.3f}, zero at {fz / 1e6:.1f} MHz, T/(1 + T) -3 dB at "
          f"{ftr_params.bandwidth(freq_loop, fitted / (1 + fitted)) / 1e6:.2f} MHz")

    # white noise at the OTA input, from the output density a decade below the bandwidth
    freq, (density,) = ftr_params.read_wrdata(path("noise", "noise.dat"), 1, False, *NOISE_SWEEP)
    output_density = ftr_params.band_density(freq, density, transistor_bw / 100, transistor_bw / 10)
    noise_density = output_density * beta * (1 + loop_dc) / loop_dc
    print(f"{setting} output noise {output_density * 1e9:.2f} nV/rtHz from {transistor_bw / 1e8:.3g} to "
          f"{transistor_bw / 1e7:.3g} MHz")

    # third-order term from HD3
    time, (vod,) = ftr_params.read_wrdata(path("thd", "thd.dat"), 1, False, 0.0, THD_STOP)
    amplitude, a3 = ftr_params.third_order(time, vod, THD_FREQUENCY, 1)
    hd3 = ftr_params.hd3_dbc(a3, amplitude)
    print(f"{setting} HD3 {hd3:.2f} dBc at {amplitude:.4f} V peak differential")

    parameters = {
        "a0": a0,
        "p1_hz": f1,
        "pair_hz": f0,
        "pair_q": quality,
        "zero_hz": fz,
        "beta": beta,
        "gain": gain,
        "a3": a3,
        "noise_density": noise_density,
    }
    return parameters, transistor_bw, loop_bw, hd3


def extract(settings, outputs):
    """Model parameters from the transistor runs, gain 4's under names ending in _g4."""
    parameters, transistor_bw, loop_bw, hd3 = extract_gain(settings, "")
    parameters_g4, transistor_bw_g4, loop_bw_g4, hd3_g4 = extract_gain(settings, "_g4")

    # bit weights, and the swing from the open-loop operating points
    shifts = ftr_params.read_codes(os.path.join(settings["dir"], "trim", "codes.txt"),
                                   ftr_params.weight_codes())
    positive, negative, half_positive, half_negative = ftr_params.bit_weights(shifts)
    swing = {}
    for code in (CODES_FULL, -CODES_FULL):
        match = re.search(rf"^swing {code} (\S+)$", outputs["trim"], re.M)
        if not match:
            raise ModelError(f"no open-loop swing at code {code} in the trim log")
        swing[code] = float(match.group(1))
    if not (swing[CODES_FULL] > 0 > swing[-CODES_FULL]):
        raise ModelError(f"codes +{CODES_FULL} and -{CODES_FULL} do not drive the open-loop output "
                         f"to opposite rails ({swing[CODES_FULL]:.4f} V, {swing[-CODES_FULL]:.4f} V)")

    parameters["swing_v"] = min(abs(value) for value in swing.values())
    for k in range(ftr_params.MAGNITUDE_BITS):
        parameters[f"weight_pos_{k}"] = positive[k]
    for k in range(ftr_params.MAGNITUDE_BITS):
        parameters[f"weight_neg_{k}"] = negative[k]
    parameters["half_pos"] = half_positive
    parameters["half_neg"] = half_negative
    for name, value in parameters_g4.items():
        parameters[g4_name(name)] = value
    return parameters, (transistor_bw, transistor_bw_g4), (loop_bw, loop_bw_g4), (hd3, hd3_g4)


def g4_name(name):
    """Gain 4's name of a parameter: p1_hz becomes p1_g4_hz, a0 becomes a0_g4."""
    if name.endswith("_hz"):
        return name.removesuffix("_hz") + "_g4_hz"
    return name + "_g4"


def model_ac(settings, parameter_file, setting):
    """The model's -3 dB frequency in one setting, and every code's correction."""
    folder = settings["dir"]
    root = settings["root"]
    name = "model_ac" + setting
    sources = [os.path.join(root, "model", "ftr_model.sv"), os.path.join(root, "benches", "model_ac_tb.sv")]
    output = run_icarus(folder, name, sources, [f"+ftr_params={parameter_file}", f"+g4={int(bool(setting))}"])
    if f"parameters from {parameter_file}" not in output:
        raise ModelError("the model did not read its parameter file")
    if f"g4 {int(bool(setting))}" not in output.splitlines():
        raise ModelError(f"{name} did not run with g4 {'high' if setting else 'low'}")
    tones = re.findall(r"^response (\S+) (\S+)$", output, re.M)
    corrections = {int(code): float(value) for code, value in re.findall(r"^correction (\S+) (\S+)$", output, re.M)}
    if len(tones) != AC_TONES or sorted(corrections) != list(range(-CODES_FULL, CODES_FULL + 1)):
        raise ModelError(f"{name} printed {len(tones)} tones and {len(corrections)} codes, "
                         f"not {AC_TONES} and {2 * CODES_FULL + 1}")
    freq = np.array([float(tone[0]) for tone in tones])
    response = np.array([float(tone[1]) for tone in tones])
    return ftr_params.bandwidth(freq, response), corrections


def model_sndr(settings, parameter_file, setting):
    """SNDR of the model's long record at full scale in one setting, with its spectrum for the datasheet."""
    folder = settings["dir"]
    root = settings["root"]
    name = "model_sndr" + setting
    samples_file = os.path.join(folder, f"model_samples{setting}.txt")
    sources = [os.path.join(root, "model", "ftr_model.sv"), os.path.join(root, "benches", "model_sndr_tb.sv")]
    output = run_icarus(folder, name, sources,
                        [f"+ftr_params={parameter_file}", f"+samples={samples_file}", f"+g4={int(bool(setting))}"])
    if f"g4 {int(bool(setting))}" not in output.splitlines():
        raise ModelError(f"{name} did not run with g4 {'high' if setting else 'low'}")
    try:
        samples = np.loadtxt(samples_file, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {samples_file}: {error}") from error
    if len(samples) != SNDR_SAMPLES or not np.all(np.isfinite(samples)):
        raise ModelError(f"{samples_file} holds {len(samples)} finite samples, not {SNDR_SAMPLES}")
    sndr = ftr_params.sndr_db(samples, SNDR_CYCLES)

    spectrum = ftr_params.spectrum_dbfs(samples, FULL_SCALE)
    rate = 10e6
    with open(os.path.join(folder, f"model_spectrum{setting}.dat"), "w") as handle:
        handle.write(f"# model long record in gain {4 if setting else 2}: frequency_hz amplitude_dbfs "
                     "(0 dBFS is 0.8 V peak differential)\n")
        for index, value in enumerate(spectrum):
            handle.write(f"{index * rate / SNDR_SAMPLES:.6e} {value:.4f}\n")
    return sndr


def model_runs(settings, parameters):
    """Frequency response, trim codes and long record of the model in both gains."""
    parameter_file = os.path.join(settings["dir"], "model_params.txt")
    ftr_params.write_parameters(parameter_file, parameters)
    model_bw, corrections = model_ac(settings, parameter_file, "")
    model_bw_g4, corrections_g4 = model_ac(settings, parameter_file, "_g4")
    if corrections_g4 != corrections:
        raise ModelError("the trim corrections differ between the gains")
    step, code = ftr_params.largest_step(corrections)
    sndr = model_sndr(settings, parameter_file, "")
    sndr_g4 = model_sndr(settings, parameter_file, "_g4")
    return (model_bw, model_bw_g4), step, code, (sndr, sndr_g4)


def read_part(root, name):
    """A bench file's text with its $ROOT includes typed in, since these decks are not run through signoff."""
    with open(os.path.join(root, name)) as handle:
        text = handle.read()

    def inline(match):
        return read_part(root, match.group(1))

    return re.sub(r"^\.include \$ROOT/(\S+)$", inline, text, flags=re.M)


def main():
    root = os.getcwd()
    settings = {
        "root": root,
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
    }
    for key, name in (("analog", "spice/ftr_analog.spice"), ("fixture", "benches/fixture.spice"),
                      ("controls", "benches/controls_amplify.spice"), ("drive", "benches/thd_drive.spice"),
                      ("stb_body", "benches/stb_body.spice"), ("thd_g4", "benches/thd_g4.sp")):
        settings[key] = read_part(root, name)

    # gain 4's drive, as the thd_g4 bench sets it
    match = re.search(r"^\.param g4_level=1 .*$", settings["thd_g4"], re.M)
    if not match:
        raise ModelError("benches/thd_g4.sp sets no '.param g4_level=1' line for its drive")
    settings["thd_g4_drive"] = match.group(0)
    with open(settings["netlist"]) as handle:
        extracted = "ftr_amp, extracted" in handle.read()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # transistor runs
    print(f"model: parameters from transistor runs at {corner} "
          f"(ftr_amp {'extracted' if extracted else 'schematic'}, other cells schematic)", flush=True)
    outputs = transistor_runs(settings)
    parameters, transistor_bws, loop_bws, hd3s = extract(settings, outputs)

    # model runs
    print("model: running the real-number model in Icarus", flush=True)
    model_bws, step, code, sndrs = model_runs(settings, parameters)

    print("model: every figure below comes from the real-number model, except the transistor_ "
          "figures (ngspice on the transistors) and the param_ figures (extracted from those runs); "
          "the sndr_ figures are estimates, with white noise sized from .noise")
    print(f"model largest trim step from code {code} to {code + 1}")
    for setting, model_bw, transistor_bw, loop_bw, sndr, hd3 in zip(("", "_g4"), model_bws, transistor_bws,
                                                                     loop_bws, sndrs, hd3s):
        error = abs(model_bw - transistor_bw) / transistor_bw * 100
        print(f"model_bw{setting}_mhz = {model_bw / 1e6:.4f}")
        print(f"transistor_bw{setting}_mhz = {transistor_bw / 1e6:.4f}")
        print(f"transistor_loop_bw{setting}_mhz = {loop_bw / 1e6:.4f}")
        print(f"bw_err{setting}_pct = {error:.3f}")
        print(f"sndr{setting}_db = {sndr:.2f}")
        print(f"transistor_hd3{setting}_dbc = {hd3:.2f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    scales = {"p1_hz": ("p1_khz", 1e-3), "pair_hz": ("pair_mhz", 1e-6), "zero_hz": ("zero_mhz", 1e-6),
              "noise_density": ("noise_nv", 1e9)}
    for name, value in parameters.items():
        base = name.replace("_g4", "")
        label, scale = scales.get(base, (base, 1.0))
        if name.startswith(("weight", "half")):
            label, scale = name + "_mv", 1e3
        if base != name:
            label += "_g4"
        print(f"param_{label} = {value * scale:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, ftr_params.ParameterError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
