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
RAMP_START_S = 8.0e-6
FIT_START_S = 8.0e-6

READING = re.compile(r"^([A-Za-z_]\w*) = (\S+?)(?:,(\S+))?$")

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
    return read_readings(output)


def model_parameters(core, elements, threshold):
    i0, i0_test, idd, idd_test = core["i0"], core["i0_test"], core["idd"], core["idd_test"]
    gm_test = -core["y_sg_test"].real
    per_core = (idd - idd_test) / (i0 - i0_test)
    return {
        "RM_OHM": RM_OHM,
        "I0_A": i0,
        "TEST_RATIO": i0_test / i0,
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
        "NOISE_1K_A": core["noise_1k"],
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
    ("NOISE_1K_A", "noise_1k_pa", 1e12),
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


def block_parameters(folder, header, netlist):
    # operating points, admittances and noise of the core, then the slicer's threshold
    core = ngspice("benches/model_core.sp", folder, header, netlist)
    names = ["i0", "i0_test", "idd", "idd_test", "det_id", "det_gm", "det_coupling",
             "noise_1k", "y_sg_test", "xg_dc"]
    admittance_names = [f"y_{row}{column}" for row in "gsd" for column in "gsd"]
    need(core, names + admittance_names, "model_core")
    elements = core_elements(core, 2.0 * math.pi * AC_HZ)

    ngspice("benches/model_slicer.sp", folder, header, netlist)
    level = float(os.environ.get("SIGNOFF_VDD", "0")) / 2.0
    if level <= 0:
        raise ValueError("SIGNOFF_VDD is not set")
    clock = clock_edges.read_wave(os.path.join(folder, "slicer_clk.txt"))
    gate = clock_edges.read_wave(os.path.join(folder, "slicer_xg.txt"))
    threshold = slicer_threshold(clock, gate, level, AC_HZ, RAMP_START_S)

    parameters = model_parameters(core, elements, threshold)
    for name, printed, scale in PRINTED:
        print(f"{printed} = {parameters[name] * scale:.6g}")
    print(f"r_divider = {(elements['c1'] + elements['c2']) / elements['c2']:.6g}")
    print(f"xg_dc_v = {core['xg_dc']:.6g}")
    return parameters


def compare(parameters, folder, header, netlist):
    # whole circuit with the Q 1,000 crystal started near its amplitude, then the model
    # at the kick's own frequency
    kick = ngspice("benches/model_kick.sp", folder, header, netlist)
    last_mv, drift_pct, kick_hz = need(kick, ["vg_peak_mv", "vg_drift_pct", "kick_hz"], "model_kick")
    peaks = cycle_peaks(*clock_edges.read_wave(os.path.join(folder, "kick_xg.txt")), FIT_START_S)
    settled, tau, scatter = settled_amplitude(peaks)
    transistor_mv = 1e3 * settled

    model = run_model("benches/model_tb.sv", "model_tb", parameters, folder,
                      [f"-Pmodel_tb.KICK_HZ={kick_hz:.8g}"])
    model_mv, model_drift, part_drift = need(
        model, ["model_amp_mv", "model_drift_pct", "part_drift_pct", "leeson_1k_dbc"], "the model")[:3]
    if abs(model_drift) > 0.01 or abs(part_drift) > 0.01:
        raise ValueError("the model's envelope is not steady at the end of its run")

    for name in ("kick_hz", "i0_osc_ua", "det_read_mv", "xg_mean_v"):
        if name in kick:
            print(f"{name} = {kick[name]:.6g}")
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


def main(argv):
    if argv not in ([], ["start"]):
        raise ValueError("usage: model.py [start]")
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise ValueError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))

    parameters = block_parameters(folder, header, netlist)
    if argv == ["start"]:
        start(parameters, folder)
    else:
        compare(parameters, folder, header, netlist)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
