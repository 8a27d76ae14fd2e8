import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(table, picture):
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError(f"{table}: expected cycle, transistor and model columns")
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    axes.plot(data[:, 0], data[:, 1], "o-", markersize=3, label="transistors")
    axes.plot(data[:, 0], data[:, 2], "s--", markersize=3, label="model")
    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.axvspan(28, 32, color="0.9")
    axes.set_xlabel("reference cycle from LOCKED")
    axes.set_ylabel("phase error from lock (ps)")
    axes.legend(frameon=False)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py PHASE_TABLE PICTURE")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
