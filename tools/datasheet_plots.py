# Draws the datasheet's curves from the runs of `make curves` and the model's start-up
# record; every PNG it writes is generated.

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_low_supply"]
STYLE = {"tt": "k-", "ss_cold": "b--", "ff_hot": "r-.", "ff_hot_low_supply": "m:"}


def run_folder(curves, bench, corner):
    folder = curves / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"datasheet_plots: no run folder {folder}")
    return folder


def columns(path, count):
    """wrdata writes x y pairs for each vector; keep x once and each y."""
    if not path.is_file():
        sys.exit(f"datasheet_plots: missing {path}")
    x, ys = [], [[] for _ in range(count)]
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            sys.exit(f"datasheet_plots: {path} has a line of {len(fields)} fields")
        x.append(float(fields[0]))
        for k in range(count):
            ys[k].append(float(fields[2 * k + 1]))
    return x, ys


def printed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", log.read_text(), re.M)
    if not match:
        sys.exit(f"datasheet_plots: {log} prints no {name}")
    return float(match.group(1))


def figure(height=2.6):
    fig, axis = plt.subplots(figsize=(4.6, height), dpi=110)
    axis.grid(True, lw=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_rneg(curves, out):
    fig, axis = figure()
    for corner in CORNERS:
        x, (rneg,) = columns(run_folder(curves, "rneg_sweep", corner) / "rneg_sweep.txt", 1)
        axis.plot([f / 1e6 for f in x], rneg, STYLE[corner], lw=1, label=corner)
    axis.axhline(300, color="grey", lw=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("Rneg (ohm)")
    axis.legend(fontsize=7)
    save(fig, out / "picxo_rneg.png")


def plot_loop(curves, out):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(4.6, 3.6), dpi=110, sharex=True)
    for corner in CORNERS:
        x, (t_db, t_deg) = columns(run_folder(curves, "loop_curve", corner) / "loop_curve.txt", 2)
        gain.semilogx(x, t_db, STYLE[corner], lw=1, label=corner)
        phase.semilogx(x, t_deg, STYLE[corner], lw=1)
    gain.axhline(0, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, lw=0.3)
    save(fig, out / "picxo_loop.png")


def plot_noise(curves, out):
    fig, axis = figure()
    for corner in CORNERS:
        folder = run_folder(curves, "noise_curve", corner)
        x, (closed,) = columns(folder / "noise_closed.txt", 1)
        _, (opened,) = columns(folder / "noise_opened.txt", 1)
        axis.loglog(x, [1e12 * v for v in closed], STYLE[corner], lw=1, label=f"{corner} closed")
        axis.loglog(x, [1e12 * v for v in opened], STYLE[corner], lw=0.6, alpha=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("core current noise (pA/rtHz)")
    axis.set_title("thick: loop closed, thin: loop opened", fontsize=8)
    axis.legend(fontsize=6)
    save(fig, out / "picxo_noise.png")


def plot_detector(curves, out):
    fig, axis = figure()
    amplitudes = [0, 100, 200, 400, 600]
    for corner in CORNERS:
        log = run_folder(curves, "detector", corner) / "run.log"
        readings = [printed(log, f"det_read_{a}mv") for a in amplitudes]
        # the bench drives xg through 2 kohm and 2 pF, so plot what reached xg
        at_xg = [0.0] + [printed(log, f"xg_amp_{a}mv") for a in amplitudes[1:]]
        axis.plot(at_xg, readings, STYLE[corner] + "o", ms=3, lw=1, label=corner)
    axis.set_xlabel("peak amplitude at xg (mV)")
    axis.set_ylabel("amp - amp_ref (mV)")
    axis.legend(fontsize=7)
    save(fig, out / "picxo_detector.png")


def plot_startup(curves, out):
    """Model runs: time (ms), peak gate amplitude (mV) in normal and in test mode."""
    colours = {"tt": "k", "ss_cold": "b", "ff_hot": "r", "ff_hot_low_supply": "m"}
    fig, axis = figure(3.0)
    for corner in CORNERS:
        record = run_folder(curves, "model_start", corner) / "startup.dat"
        if not record.is_file():
            sys.exit(f"datasheet_plots: missing model record {record}")
        time, normal, test = [], [], []
        for line in record.read_text().split("\n"):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 3:
                sys.exit(f"datasheet_plots: {record} has a line of {len(fields)} fields")
            time.append(float(fields[0]))
            normal.append(max(float(fields[1]), 1e-4))
            test.append(max(float(fields[2]), 1e-4))
        axis.semilogy(time, normal, colours[corner] + "-", lw=1, label=f"{corner} normal")
        axis.semilogy(time, test, colours[corner] + "--", lw=1, label=f"{corner} test")
    axis.axvline(16.384, color="g", lw=0.6, label="self-test wait ends")
    axis.set_ylim(1e-3, 1e3)
    axis.set_xlabel("time from power-up (ms)")
    axis.set_ylabel("peak gate amplitude (mV)")
    axis.legend(fontsize=5, ncol=2)
    save(fig, out / "picxo_startup.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curves", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args()

    plot_rneg(args.curves, args.out)
    plot_loop(args.curves, args.out)
    plot_noise(args.curves, args.out)
    plot_detector(args.curves, args.out)
    plot_startup(args.curves, args.out)


if __name__ == "__main__":
    main()
