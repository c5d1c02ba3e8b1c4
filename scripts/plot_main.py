#!/usr/bin/env python3
# ==========================================================================
# plot_main.py  whole-chain start-up plot from the main bench
# ==========================================================================
"""Plot rail, switched rail, pg and ref_ok of one main run.

Reads the main_waves.txt that benches/main.sp writes in its run folder and
writes a small PNG. doc/plots/main_tt.png is made by this script.
"""

import argparse
from pathlib import Path

import numpy as np


def read_waves(path):
    """Columns time, vrail, vsw, pg, ref_ok from ngspice wrdata (time repeated before each vector).

    The bench stops at its event, and linearize pads the rest of the print grid
    with exact zeros, so the data ends at the first such row after the start.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError(f"{path}: expected 8 columns of wrdata, found {data.shape}")
    values = data[:, 1::2]
    padded = np.flatnonzero((data[:, 0] > 0) & np.all(values == 0.0, axis=1))
    if padded.size:
        data = data[: padded[0]]
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waves", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/plots/main_tt.png"))
    parser.add_argument("--title", default="main, tt, schematic")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, vrail, vsw, pg, ref_ok = read_waves(args.waves)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=110)
    for values, label in ((vrail, "vrail"), (vsw, "vsw"), (pg, "pg"), (ref_ok, "ref_ok")):
        axis.plot(time * 1e6, values, label=label, linewidth=1.2)
    axis.axhline(1.1, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("time from start of run (us)")
    axis.set_ylabel("V")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
