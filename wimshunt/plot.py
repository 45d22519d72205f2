import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wimshunt import measure  # noqa: E402


def plot_function(data_path, image_path):
    data = measure.read_wrdata(data_path, measure.TRANSIENT_COLUMNS + ["v(clk)"])
    t = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    shunt = data["v(shp)"] - data["v(shn)"]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    axes[0].plot(t * 1e6, differential, linewidth=0.8, label="OUTP - OUTN")
    axes[0].plot(t * 1e6, 20 * shunt, linewidth=0.6, alpha=0.7, label="20 x shunt voltage")
    instants = measure.rising_edges(t, data["v(clk)"], max(data["v(clk)"]) / 2)
    axes[0].plot(instants * 1e6, np.interp(instants, t, differential), ".", markersize=3, color="black",
                 label="converter samples, rising CLK edges")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=8)
    axes[0].grid(alpha=0.3)
    axes[1].plot(t * 1e6, data["ph1"], linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("ph1 (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].grid(alpha=0.3)
    figure.suptitle("wimshunt function bench, typical corner, N = 20", fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)


# DATASHEET CURVES
def plot_gain(values_path, image_path):
    """Gain of the dc bench against the common mode at each corner, from a check's values."""
    from wimshunt import datasheet

    found = datasheet.read_values(values_path).get("gain")
    if not found:
        raise measure.MeasureError(f"{values_path}: no gain row")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in ("slow_cold", "tt", "fast_hot"):
        points = sorted((float(where.split("vcm=")[1].split()[0]), value) for where, value in found
                        if where.split()[0] == corner and "vcm=" in where and "sample" not in where)
        if not points:
            raise measure.MeasureError(f"{values_path}: no gain at {corner}")
        axis.plot(*zip(*points), marker="o", label=corner)
    axis.axhspan(19.8, 20.2, color="tab:green", alpha=0.08, label="limit")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("gain (V/V)")
    axis.set_ylim(19.75, 20.25)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)
    plt.close(figure)


def plot_startup(data_path, image_path):
    """Differential output and ph1 of a start-up run."""
    data = measure.read_wrdata(data_path, measure.TRANSIENT_COLUMNS)
    t = data["time"]
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True, height_ratios=[3, 1])
    axes[0].plot(t * 1e6, data["v(outp)"] - data["v(outn)"], linewidth=0.8, label="OUTP - OUTN")
    axes[0].axhline(20 * measure.STEP_VOLTS, color="black", linewidth=0.6, linestyle="--", label="20 x 40 mV")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="lower right")
    axes[0].grid(alpha=0.3)
    axes[1].plot(t * 1e6, data["ph1"], linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("ph1 (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)
    plt.close(figure)


def plot_noise(runs_folder, image_path):
    """Input-referred density of every run of make noise-density."""
    figure, axis = plt.subplots(figsize=(5, 3.2))
    found = 0
    for root, _, files in sorted(os.walk(runs_folder)):
        if "noise_density.data" not in files:
            continue
        data = measure.read_wrdata(os.path.join(root, "noise_density.data"), ["inoise_spectrum"])
        axis.loglog(data["time"], data["inoise_spectrum"] * 1e9, linewidth=0.9, label=os.path.basename(root))
        found += 1
    if not found:
        raise measure.MeasureError(f"no noise_density.data under {runs_folder}")
    axis.axhline(90, color="black", linewidth=0.6, linestyle="--", label="limit at 50 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)
    plt.close(figure)


# MODEL SWEEPS
SWEEP_LABELS = {"line": "spectral line", "sinc3": "after sinc3 decimation", "sinc1": "after period mean (sinc1)"}


def read_sweeps(runs_folder):
    """Rows of every sweeps.csv under the run folders of make sweeps, with the run's name."""
    rows = []
    for root, _, files in sorted(os.walk(runs_folder)):
        if "sweeps.csv" not in files:
            continue
        with open(os.path.join(root, "sweeps.csv")) as handle:
            header = handle.readline().strip().split(",")
            for line in handle:
                fields = line.strip().split(",")
                if len(fields) != len(header):
                    raise measure.MeasureError(f"{root}/sweeps.csv: unreadable line")
                row = {name: (value if name == "bench" else float(value)) for name, value in zip(header, fields)}
                row["run"] = os.path.basename(root)
                rows.append(row)
    if not rows:
        raise measure.MeasureError(f"no sweeps.csv under {runs_folder}")
    return rows


def plot_sweeps(rows, bench, image_path):
    ratios = sorted({row["ratio"] for row in rows})
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(ratios)))
    for axis, (label, title) in zip(axes, SWEEP_LABELS.items()):
        for colour, ratio in zip(colours, ratios):
            chosen = [row for row in rows if row["bench"] == bench and row["ratio"] == ratio]
            frequencies = sorted({row["frequency"] for row in chosen})
            worst = [min(row[f"{label}_db"] for row in chosen if row["frequency"] == f) for f in frequencies]
            axis.semilogx(frequencies, worst, marker=".", linewidth=0.9, color=colour, label=f"N = {ratio:g}")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("tone frequency (Hz)")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel(f"{bench.upper()} (dB), worst case")
    axes[2].legend(fontsize=7, ncol=2)
    figure.suptitle(f"wimshunt model, {bench.upper()} against frequency at every N, worst over corners, "
                    "samples and common modes", fontsize=9)
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)
    plt.close(figure)


def sweep_table(rows, stamp):
    """Markdown table: worst rejection at each N over 20 Hz to 20 kHz and at 20 kHz."""
    lines = [f"Generated by `make sweeps` ({stamp}) from the model runs listed below; do not edit.", ""]
    runs = sorted({row["run"] for row in rows})
    lines.append("Runs: " + ", ".join(runs) + ".")
    lines.append("")
    lines.append("| N | CMRR line, worst / at 20 kHz (dB) | CMRR sinc3 | CMRR sinc1 | PSRR line | PSRR sinc3 | PSRR sinc1 |")
    lines.append("|---|---|---|---|---|---|---|")
    for ratio in sorted({row["ratio"] for row in rows}):
        cells = [f"{ratio:g}"]
        for bench in ("cmrr", "psrr"):
            chosen = [row for row in rows if row["bench"] == bench and row["ratio"] == ratio]
            for label in ("line", "sinc3", "sinc1"):
                worst = min(row[f"{label}_db"] for row in chosen)
                top = min(row[f"{label}_db"] for row in chosen if row["frequency"] == max(r["frequency"] for r in chosen))
                cells.append(f"{worst:.1f} / {top:.1f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) == 3 and argv[0] == "function":
        plot_function(argv[1], argv[2])
    elif len(argv) == 3 and argv[0] == "gain":
        plot_gain(argv[1], argv[2])
    elif len(argv) == 3 and argv[0] == "noise":
        plot_noise(argv[1], argv[2])
    elif len(argv) == 3 and argv[0] == "startup":
        plot_startup(argv[1], argv[2])
    elif len(argv) == 4 and argv[0] == "sweeps":
        rows = read_sweeps(argv[1])
        for bench in ("cmrr", "psrr"):
            plot_sweeps(rows, bench, os.path.join(argv[2], f"model_{bench}.png"))
        with open(os.path.join(argv[2], "model_sweeps.md"), "w") as handle:
            handle.write(sweep_table(rows, argv[3]))
    else:
        raise measure.MeasureError("usage: python -m wimshunt.plot function|startup DATA IMAGE | gain VALUES IMAGE | noise RUNS IMAGE"
                                   " | sweeps RUNS DOC STAMP")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"plot error: {error}", file=sys.stderr)
        sys.exit(1)
