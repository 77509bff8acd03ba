#!/usr/bin/env python3
"""Model bench: block runs give the real-number model its parameters, a short run of the
whole circuit gives the steady gate amplitude with the Q 1,000 crystal, and the model, run
in Icarus at the same corner, is compared with it."""

import math
import os
import re
import subprocess
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
import clock_edges  # noqa: E402

AC_HZ = 16.0e6
RM_OHM = 60.0
BOLTZMANN_J_K = 1.380649e-23
KELVIN_OFFSET = 273.15
FLICKER_FIT_BELOW_HZ = 100e3
RAMP_START_S = 1.0e-6

KICK_FIT_START_S = 8.0e-6
KICK_FINAL_S = 4.0e-6

READING = re.compile(r"^([A-Za-z_]\w*) = (\S+?)(?:,(\S+))?$")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)")
ANALYSIS_SECONDS = []

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"reading {text} is not a finite number")
    return value


def read_readings(text):
    # "name = value" and "name = real,imaginary" lines of ngspice and the model
    readings = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        name, first, second = match.groups()
        try:
            value = number(first) if second is None else complex(number(first), number(second))
        except ValueError:
            raise ValueError(f"unreadable line: {line.strip()}") from None
        readings[name] = value
    return readings


def need(readings, names, source):
    missing = [name for name in names if name not in readings]
    if missing:
        raise ValueError(f"{source} printed no {', '.join(missing)}")
    return [readings[name] for name in names]


def core_elements(admittance, omega):
    # Admittance matrix at M1's gate (g), source (s) and drain (d), each entry the current
    # into the first node for 1 V at the second with the other two shorted. M1 sits in it
    # as gm from gate to source and gds from drain to source.
    gm = -admittance["y_sg"].real
    gds = -admittance["y_sd"].real
    c1 = -admittance["y_gs"].imag / omega
    cgd = -admittance["y_gd"].imag / omega
    csd = -admittance["y_sd"].imag / omega
    elements = {
        "gm": gm,
        "gds": gds,
        "c1": c1,
        "cgd": cgd,
        "csd": csd,
        "cg": admittance["y_gg"].imag / omega - c1 - cgd,
        "c2": admittance["y_ss"].imag / omega - c1 - csd,
        "cd": admittance["y_dd"].imag / omega - cgd - csd,
        "gg": admittance["y_gg"].real,
        "gs": admittance["y_ss"].real - gm - gds,
        "gd": admittance["y_dd"].real - gds,
    }
    for name in ("gm", "c1", "c2", "cg", "cd", "gs", "gd"):
        if elements[name] <= 0:
            raise ValueError(f"core element {name} = {elements[name]:.4g} is not positive")
    return elements


def slicer_threshold(clock, gate, level, frequency, ramp_start):
    # gate amplitude over the cycle around the first clk edge after which every period
    # stays within 2% of the final one
    times, values = clock
    edges = clock_edges.rising_edges(times, values, level)
    start, period = clock_edges.settle_time(edges, 0.02, 32)
    if abs(period * frequency - 1.0) > 0.02:
        raise ValueError(f"slicer settles at a period of {period * 1e9:.3f} ns")
    if start < ramp_start:
        raise ValueError("slicer toggles before its input starts")
    times, values = gate
    window = [value for time, value in zip(times, values) if abs(time - start) <= 0.5 / frequency]
    if len(window) < 8:
        raise ValueError("too few gate samples around the slicer's first steady edge")
    return (max(window) - min(window)) / 2.0


def noise_factor(xg_noise, temperature_k):
    # the core's open-circuit noise at xg sits in series with the motional arm, beside
    # Rm's own 4kT Rm
    return 1.0 + xg_noise ** 2 / (4.0 * BOLTZMANN_J_K * temperature_k * RM_OHM)


def flicker_corner(frequencies, densities):
    # S(f) = W + K / f fitted in relative error from the sweep's start to the spectrum's
    # lowest point before the loop's peaking; fc = K / W. The sweep starts at 10 Hz
    # because below it the spectrum falls faster than 1/f at ff_hot.
    powers = [density * density for density in densities]
    band = [index for index, frequency in enumerate(frequencies) if frequency <= FLICKER_FIT_BELOW_HZ]
    if len(band) < 10:
        raise ValueError("too few points in the core current noise sweep")
    lowest = min(band, key=lambda index: powers[index])
    points = [(frequencies[index], powers[index]) for index in band if index <= lowest]
    if len(points) < 10:
        raise ValueError("the core current noise has no 1/f part below its plateau")

    # normal equations of (W + K / f) / S = 1
    a11 = sum(1.0 / (power * power) for _, power in points)
    a12 = sum(1.0 / (frequency * power * power) for frequency, power in points)
    a22 = sum(1.0 / (frequency * frequency * power * power) for frequency, power in points)
    b1 = sum(1.0 / power for _, power in points)
    b2 = sum(1.0 / (frequency * power) for frequency, power in points)
    determinant = a11 * a22 - a12 * a12
    white = (b1 * a22 - b2 * a12) / determinant
    flicker = (a11 * b2 - a12 * b1) / determinant
    if white <= 0 or flicker <= 0:
        raise ValueError(f"the core current noise fits no 1/f and white parts (W {white:.3g}, K {flicker:.3g})")
    worst = max(abs((white + flicker / frequency) / power - 1.0) for frequency, power in points)
    if worst > 0.1:
        raise ValueError(f"the core current noise departs {100 * worst:.0f}% from W + K/f")
    return flicker / white, math.sqrt(white)


def density_at(frequencies, densities, frequency):
    # log-log interpolation in a swept spectrum
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(densities[index - 1])
                            + share * math.log(densities[index] / densities[index - 1]))
    raise ValueError(f"{frequency:g} Hz is outside the noise sweep")


def cycle_peaks(times, values, start):
    # Peak amplitude of each whole cycle after start, cycles split at rising crossings of
    # the middle level. Each extreme is refined by a parabola through its sample and the
    # two beside it, because the 2 ns step leaves a sampled peak up to 0.5% low.
    points = [(time, value) for time, value in zip(times, values) if time >= start]
    if len(points) < 100:
        raise ValueError("too few gate samples to read the envelope")
    level = 0.5 * (max(value for _, value in points) + min(value for _, value in points))
    crossings = [index for index in range(1, len(points))
                 if points[index - 1][1] < level <= points[index][1]]
    if len(crossings) < 32:
        raise ValueError(f"only {len(crossings)} gate cycles after {start * 1e6:.1f} us")

    def extreme(first, last, sign):
        index = max(range(first, last + 1), key=lambda k: sign * points[k][1])
        if index in (0, len(points) - 1):
            return points[index][1]
        (t0, v0), (t1, v1), (t2, v2) = points[index - 1:index + 2]
        # divided differences of the parabola through the three samples
        slope_left = (v1 - v0) / (t1 - t0)
        slope_right = (v2 - v1) / (t2 - t1)
        curve = (slope_right - slope_left) / (t2 - t0)
        if sign * curve >= 0:
            return v1
        slope_mid = slope_left + curve * (t1 - t0)
        return v1 - slope_mid * slope_mid / (4.0 * curve)

    peaks = []
    for first, last in zip(crossings, crossings[1:]):
        amplitude = 0.5 * (extreme(first, last, 1) - extreme(first, last, -1))
        peaks.append((0.5 * (points[first][0] + points[last][0]), amplitude))
    return peaks


def settled_amplitude(peaks):
    # A(t) = A_settled + c exp(-(t - t_end) / tau), least squares over a grid of tau from
    # 1 to 300 us; a tau at either end means the envelope is not settling
    times = [time for time, _ in peaks]
    amplitudes = [amplitude for _, amplitude in peaks]
    count = len(peaks)
    best = None
    for step in range(401):
        tau = 1.0e-6 * 300.0 ** (step / 400.0)
        decay = [math.exp(-(time - times[-1]) / tau) for time in times]
        # normal equations of the two-term fit
        s1, s2, s3 = sum(decay), sum(d * d for d in decay), sum(amplitudes)
        s4 = sum(d * a for d, a in zip(decay, amplitudes))
        determinant = count * s2 - s1 * s1
        if determinant <= 0:
            continue
        settled = (s2 * s3 - s1 * s4) / determinant
        scale = (count * s4 - s1 * s3) / determinant
        residual = sum((settled + scale * d - a) ** 2 for d, a in zip(decay, amplitudes))
        if best is None or residual < best[0]:
            best = (residual, tau, settled)
    residual, tau, settled = best
    if not 1.5e-6 < tau < 250e-6:
        raise ValueError(f"the gate envelope does not settle (best time constant {tau * 1e6:.1f} us)")
    return settled, tau, math.sqrt(residual / count)


def mean_over(times, values, start):
    # time average by trapezoids from start to the end
    area = span = 0.0
    for index in range(1, len(times)):
        if times[index - 1] < start:
            continue
        step = times[index] - times[index - 1]
        area += 0.5 * (values[index] + values[index - 1]) * step
        span += step
    if span <= 0:
        raise ValueError(f"no samples after {start * 1e6:.1f} us")
    return area / span


def running_frequency(times, values, start):
    edges = clock_edges.rising_edges(times, values, mean_over(times, values, start))
    edges = [edge for edge in edges if edge >= start]
    if len(edges) < 16:
        raise ValueError("too few gate cycles to read the frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def error_pct(model, reference):
    if reference <= 0:
        raise ValueError("transistor amplitude is not positive")
    return 100.0 * abs(model - reference) / reference


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command[:2])} failed ({log_name}, exit {result.returncode})")
    return output


def ngspice(deck, folder, header, netlist):
    name = os.path.splitext(os.path.basename(deck))[0]
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    output = run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise RuntimeError(f"{name}: {errors[0]}")
    seconds = [float(match.group(1)) for match in map(ANALYSIS_TIME.match, output.splitlines()) if match]
    if not seconds:
        raise RuntimeError(f"{name}: ngspice reported no analysis time")
    ANALYSIS_SECONDS.append(seconds[-1])
    return read_readings(output)


def test_ratio(core):
    return core["i0_test"] / core["i0"]


def model_parameters(core, elements, threshold, noise):
    i0, i0_test, idd, idd_test = core["i0"], core["i0_test"], core["idd"], core["idd_test"]
    gm_test = -core["y_sg_test"].real
    per_core = (idd - idd_test) / (i0 - i0_test)
    return {
        "RM_OHM": RM_OHM,
        "I0_A": i0,
        "TEST_RATIO": test_ratio(core),
        "N_UT_V": i0 / elements["gm"],
        "N_UT_TEST_V": i0_test / gm_test,
        "CG_F": elements["cg"],
        "C1_F": elements["c1"],
        "C2_F": elements["c2"],
        "CGD_F": elements["cgd"],
        "CSD_F": elements["csd"],
        "CD_F": elements["cd"],
        "GG_S": elements["gg"],
        "GS_S": elements["gs"],
        "GD_S": elements["gd"],
        "GDS_S": elements["gds"],
        "SLICER_THRESHOLD_V": threshold,
        "DET_COUPLING": core["det_coupling"],
        "DET_N_UT_V": core["det_id"] / core["det_gm"],
        "IDD_BASE_A": idd - per_core * i0,
        "IDD_PER_CORE": per_core,
        "TEMPERATURE_K": noise["temperature_k"],
        "NOISE_FACTOR": noise["noise_factor"],
        "FLICKER_CORNER_HZ": noise["flicker_corner_hz"],
    }


# printed names and scales of the model's parameters
PRINTED = [
    ("RM_OHM", "rm_ohm", 1.0),
    ("I0_A", "i0_ua", 1e6),
    ("TEST_RATIO", "test_ratio", 1.0),
    ("N_UT_V", "n_ut_mv", 1e3),
    ("N_UT_TEST_V", "n_ut_test_mv", 1e3),
    ("CG_F", "cg_pf", 1e12),
    ("C1_F", "c1_pf", 1e12),
    ("C2_F", "c2_pf", 1e12),
    ("CGD_F", "cgd_ff", 1e15),
    ("CSD_F", "csd_ff", 1e15),
    ("CD_F", "cd_pf", 1e12),
    ("GG_S", "gg_us", 1e6),
    ("GS_S", "gs_us", 1e6),
    ("GD_S", "gd_us", 1e6),
    ("GDS_S", "gds_us", 1e6),
    ("SLICER_THRESHOLD_V", "slicer_threshold_mv", 1e3),
    ("DET_COUPLING", "det_coupling", 1.0),
    ("DET_N_UT_V", "det_n_ut_mv", 1e3),
    ("IDD_BASE_A", "idd_base_ua", 1e6),
    ("IDD_PER_CORE", "idd_per_core", 1.0),
    ("TEMPERATURE_K", "temperature_k", 1.0),
    ("NOISE_FACTOR", "noise_factor", 1.0),
    ("FLICKER_CORNER_HZ", "flicker_corner_hz", 1.0),
]


def run_model(source, top, parameters, folder, options=()):
    overrides = ", ".join(f".{name}({value:.8g})" for name, value in parameters.items())
    run(["iverilog", "-g2012", "-s", top, "-o", top + ".vvp", f"-DCORNER_PARAMETERS={overrides}",
         *options, os.path.join(ROOT, source), os.path.join(ROOT, "model", "picxo_model.sv")],
        folder, top + "_iverilog.log")
    output = run(["vvp", "-n", top + ".vvp"], folder, top + ".log")
    for line in output.splitlines():
        if line.startswith(top + ":"):
            print(line, file=sys.stderr)
    return read_readings(output)


def temperature_k():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + KELVIN_OFFSET
    except (KeyError, ValueError):
        raise ValueError("SIGNOFF_TEMP is not set to a number") from None


def block_parameters(folder, header, netlist):
    # operating points, admittances and noise of the core, then the slicer's threshold
    core = ngspice("benches/model_core.sp", folder, header, netlist)
    names = ["i0", "i0_test", "idd", "idd_test", "det_id", "det_gm", "det_coupling",
             "xg_noise_16m", "y_sg_test", "xg_dc"]
    admittance_names = [f"y_{row}{column}" for row in "gsd" for column in "gsd"]
    need(core, names + admittance_names, "model_core")
    elements = core_elements(core, 2.0 * math.pi * AC_HZ)

    frequencies, densities = clock_edges.read_wave(os.path.join(folder, "core_noise.txt"))
    corner_hz, white = flicker_corner(frequencies, densities)
    kelvin = temperature_k()
    noise = {"temperature_k": kelvin, "flicker_corner_hz": corner_hz,
             "noise_factor": noise_factor(core["xg_noise_16m"], kelvin)}

    ngspice("benches/model_slicer.sp", folder, header, netlist)
    level = float(os.environ.get("SIGNOFF_VDD", "0")) / 2.0
    if level <= 0:
        raise ValueError("SIGNOFF_VDD is not set")
    clock = clock_edges.read_wave(os.path.join(folder, "slicer_clk.txt"))
    gate = clock_edges.read_wave(os.path.join(folder, "slicer_xg.txt"))
    threshold = slicer_threshold(clock, gate, level, AC_HZ, RAMP_START_S)

    parameters = model_parameters(core, elements, threshold, noise)
    for name, printed, scale in PRINTED:
        print(f"{printed} = {parameters[name] * scale:.6g}")
    print(f"r_divider = {(elements['c1'] + elements['c2']) / elements['c2']:.6g}")
    print(f"xg_dc_v = {core['xg_dc']:.6g}")
    print(f"xg_noise_16m_nv = {1e9 * core['xg_noise_16m']:.6g}")
    print(f"noise_factor_db = {10.0 * math.log10(noise['noise_factor']):.4g}")
    print(f"noise_white_pa = {1e12 * white:.6g}")
    print(f"noise_1k_pa = {1e12 * density_at(frequencies, densities, 1e3):.6g}")
    return parameters


def compare(parameters, folder, header, netlist):
    # whole circuit with the Q 1,000 crystal started near its amplitude, then the model
    # at the kick's own frequency
    ngspice("benches/model_kick.sp", folder, header, netlist)
    gate = clock_edges.read_wave(os.path.join(folder, "kick_xg.txt"))
    core = clock_edges.read_wave(os.path.join(folder, "kick_core.txt"))
    peaks = cycle_peaks(*gate, KICK_FIT_START_S)
    settled, tau, scatter = settled_amplitude(peaks)
    transistor_mv = 1e3 * settled
    end = gate[0][-1]
    last = [value for time, value in peaks if time >= end - KICK_FINAL_S]
    before = [value for time, value in peaks if end - 2 * KICK_FINAL_S <= time < end - KICK_FINAL_S]
    if not last or not before:
        raise ValueError("the kick's last two windows hold no whole gate cycles")
    last_mv = 1e3 * sum(last) / len(last)
    drift_pct = 100.0 * (sum(last) / len(last) / (sum(before) / len(before)) - 1.0)
    kick_hz = running_frequency(*gate, KICK_FIT_START_S)

    model = run_model("benches/model_tb.sv", "model_tb", parameters, folder,
                      [f"-Pmodel_tb.KICK_HZ={kick_hz:.8g}"])
    model_mv, model_drift, part_drift = need(
        model, ["model_amp_mv", "model_drift_pct", "part_drift_pct", "leeson_1k_dbc",
                "thermal_floor_dbc"], "the model")[:3]
    if abs(model_drift) > 0.01 or abs(part_drift) > 0.01:
        raise ValueError("the model's envelope is not steady at the end of its run")
    if model["leeson_1k_dbc"] < model["thermal_floor_dbc"]:
        raise ValueError("the Leeson estimate sits below the thermal floor")

    print(f"kick_hz = {kick_hz:.8g}")
    print(f"i0_osc_ua = {1e6 * mean_over(*core, end - KICK_FINAL_S):.6g}")
    print(f"xg_mean_v = {mean_over(*gate, end - KICK_FINAL_S):.6g}")
    print(f"transistor_last_mv = {last_mv:.6g}")
    print(f"transistor_drift_pct = {drift_pct:.4g}")
    print(f"transistor_tau_us = {tau * 1e6:.4g}")
    print(f"transistor_scatter_mv = {scatter * 1e3:.4g}")
    print(f"transistor_amp_mv = {transistor_mv:.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"amp_error_pct = {error_pct(model_mv, transistor_mv):.4g}")


def start(parameters, folder):
    # start-up from rest with the production crystal, normal and test mode
    figures = run_model("model/startup.sv", "startup", parameters, folder)
    need(figures, ["normal_clock_ms", "test_clock_ms", "test_amp_mv"], "the start-up run")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ratio(folder, header, netlist):
    # the test-mode ratio alone, from the same operating points
    core = ngspice("benches/model_core.sp", folder, header, netlist)
    need(core, ["i0", "i0_test"], "model_core")
    print(f"i0_ua = {1e6 * core['i0']:.6g}")
    print(f"i0_test_ua = {1e6 * core['i0_test']:.6g}")
    print(f"test_ratio = {test_ratio(core):.6g}")


def main(argv):
    if argv not in ([], ["start"], ["ratio"]):
        raise ValueError("usage: model.py [start | ratio]")
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise ValueError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))

    if argv == ["ratio"]:
        ratio(folder, header, netlist)
        print(f"ngspice_seconds = {sum(ANALYSIS_SECONDS):.4g}")
        return 0

    parameters = block_parameters(folder, header, netlist)
    if argv == ["start"]:
        start(parameters, folder)
    else:
        compare(parameters, folder, header, netlist)
    print(f"ngspice_seconds = {sum(ANALYSIS_SECONDS):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
