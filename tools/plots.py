# Generates the datasheet's plots in doc/ from the runs that `make plots` leaves under build/plots.
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pulser as model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

SWEEPS = {
    "vh": ("VH (V)", np.linspace(9.0, 10.0, 21)),
    "vdd5": ("VDD5 (V)", np.linspace(4.5, 5.5, 21)),
    "temp": ("temperature (C)", np.linspace(0.0, 70.0, 21)),
}
FIGURES = {
    "delay_ns": "delay (ns)",
    "width_distortion_ns": "width distortion (ns)",
    "rise_ns": "rise 10-90% (ns)",
    "fall_ns": "fall 90-10% (ns)",
}


def waveform(path, columns):
    """Columns of an ngspice wrdata file: time, then each vector (wrdata repeats time before each)."""
    if not path.is_file():
        raise SystemExit(f"missing {path}: run make plots")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SystemExit(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def run_folder(build, bench, corner):
    return build / f"{bench}_{corner}" / "spec" / bench / corner


def transistor_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"missing {log}: run make plots")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    try:
        return {name: found[f"transistor_{name}"] for name in FIGURES}
    except KeyError as missing:
        raise SystemExit(f"{log} has no {missing}") from None


def pulse_plot(build, out):
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for corner in ("tt", "ss_hot", "ff_cold"):
        time, (trig, output) = waveform(run_folder(build, "pulse", corner) / "pulse.txt", 2)
        ax.plot(time * 1e9, output, color=COLOURS[corner], label=f"out, {corner}")
    ax.plot(time * 1e9, trig * 5, color="grey", linestyle=":", label="trig (x5), tt")
    ax.set_xlim(40, 110)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("Output pulse into 41 pF || 5 kOhm, extracted core")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out / "pulse.png", dpi=90)
    plt.close(fig)


def burst_plot(build, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True)
    for corner in ("tt", "ss_hot"):
        time, (rail, output) = waveform(run_folder(build, "burst", corner) / "burst.txt", 2)
        top.plot(time * 1e6, rail, color=COLOURS[corner], linewidth=0.8, label=corner)
        bottom.plot(time * 1e6, output, color=COLOURS[corner], linewidth=0.5, label=corner)
    top.axhline(4.0, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("VH - vfl (V)")
    top.set_title("Floating rail through 64 pulses at 15 MHz, extracted core")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("out (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "burst_rail.png", dpi=90)
    plt.close(fig)


def model_plot(build, out):
    parameters, transistors = {}, {}
    for corner in CORNERS:
        folder = run_folder(build, "model", corner)
        parameters[corner] = model.load(folder / "parameters.json")
        transistors[corner] = transistor_figures(folder)

    fig, axes = plt.subplots(len(FIGURES), len(SWEEPS), figsize=(10, 11), sharex="col")
    for column, (variable, (label, values)) in enumerate(SWEEPS.items()):
        for corner, p in parameters.items():
            curves = {name: [] for name in FIGURES}
            for value in values:
                figures = model.figures(p, {**p.point, variable: value})
                for name in FIGURES:
                    curves[name].append(figures[name])
            for row, name in enumerate(FIGURES):
                ax = axes[row, column]
                ax.plot(values, curves[name], color=COLOURS[corner], label=f"model, {corner}")
                ax.plot(p.point[variable], transistors[corner][name], "o", color=COLOURS[corner],
                        label=f"transistors, {corner}")
        for row, name in enumerate(FIGURES):
            axes[row, column].grid(alpha=0.3)
            axes[row, 0].set_ylabel(FIGURES[name])
        axes[-1, column].set_xlabel(label)
    handles, labels = axes[0, 0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=5, fontsize=8)
    fig.suptitle("Model (lines, each corner's own fit) and extracted core (dots)")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out / "model_curves.png", dpi=80)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    pulse_plot(args.build, args.out)
    burst_plot(args.build, args.out)
    model_plot(args.build, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
