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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python -m wimshunt.plot FUNCTION_DATA IMAGE", file=sys.stderr)
        sys.exit(2)
    try:
        plot_function(*sys.argv[1:])
    except measure.MeasureError as error:
        print(f"plot error: {error}", file=sys.stderr)
        sys.exit(1)
