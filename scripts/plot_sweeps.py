#!/usr/bin/env python3
# ==========================================================================
# plot_sweeps.py  model curves of make sweeps
# ==========================================================================
"""Plot the loss model's sweeps at every corner, with the transistor points.

Reads the CSV files that model/sweeps.py writes in each corner's run folder
under build/sweeps and writes small PNGs. doc/plots/pce_power.png,
pce_irradiance.png, charge_1uf.png and loss_breakdown.png are made by this
script.
"""

import argparse
import csv
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
STYLE = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
LOSSES = ("conduction", "reverse", "bias_path", "inductor", "parasitic", "mismatch", "limiter")


def read_table(folder, corner, name):
    """Rows of one corner's CSV, as dictionaries; a missing or empty file fails."""
    paths = sorted(Path(folder, corner).glob(f"**/{name}.csv"))
    if len(paths) != 1:
        raise FileNotFoundError(f"{folder}/{corner}: found {len(paths)} files {name}.csv, expected one")
    with open(paths[0], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{paths[0]} holds no rows")
    return rows


def column(rows, name, where=None):
    chosen = [row for row in rows if where is None or all(row[key] == value for key, value in where.items())]
    if not chosen:
        raise ValueError(f"no rows with {where}")
    return [float(row[name]) if row[name] != "" else float("nan") for row in chosen]


def finish(figure, note, path, plt, margin=0.03):
    """Name the run along the bottom and write a small PNG."""
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, margin, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--run", default="make sweeps")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = {corner: read_table(args.folder, corner, "power") for corner in CORNERS}
    light = {corner: read_table(args.folder, corner, "irradiance") for corner in CORNERS}
    charge = {corner: read_table(args.folder, corner, "charge") for corner in CORNERS}
    transistor = read_table(args.folder, "tt", "transistor")
    args.out.mkdir(parents=True, exist_ok=True)
    note = f"{args.run}; model with parameters from the extracted core's block benches"

    # PCE against input power
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    near = {"load_ohm": "200000", "irradiance": "1.0"}
    for corner in CORNERS:
        rows = power[corner]
        inside = [row for row in rows if row["load_ohm"] == "200000" and row["core_within_tables"] == "1"]
        top.plot(column(inside, "p_dbm"), column(inside, "core_pce_pct"), color=STYLE[corner], label=f"core {corner}")
        top.plot(column(rows, "p_dbm", near), column(rows, "ip_pce_pct", near), "--", color=STYLE[corner],
                 label=f"with limiter {corner}")
        bottom.plot(column(inside, "p_dbm"), column(inside, "core_rail_v"), color=STYLE[corner])
        bottom.plot(column(rows, "p_dbm", near), column(rows, "ip_rail_v", near), "--", color=STYLE[corner])
    measured = [row for row in transistor if row["pce_pct"] != ""]
    top.plot(column(measured, "p_dbm"), column(measured, "pce_pct"), "ko", label="transistors tt (extracted)")
    for row in measured:
        top.annotate(f"{float(row['error_pp']):+.1f} pp", (float(row["p_dbm"]), float(row["pce_pct"])),
                     textcoords="offset points", xytext=(4, -12), fontsize=7)
    bottom.plot(column(measured, "p_dbm"), column(measured, "rail_v"), "ko")
    top.set_ylabel("PCE (%)")
    bottom.set_ylabel("rail (V)")
    bottom.set_xlabel("available input power (dBm)")
    top.set_title("PCE into 200 kOhm, 1 W/m2", fontsize=10)
    top.legend(fontsize=7, ncol=2)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    finish(figure, note, args.out / "pce_power.png", plt, margin=0.02)

    # PCE against irradiance
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        axis.plot(column(light[corner], "irradiance"), column(light[corner], "pce_pct"), "o-", color=STYLE[corner], label=corner)
    axis.set_xlabel("irradiance (W/m2)")
    axis.set_ylabel("PCE (%)")
    axis.set_title("PCE at -15 dBm into 200 kOhm, core", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, note, args.out / "pce_irradiance.png", plt)

    # Storage capacitor charge
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        for p_dbm, dash in (("-15", "-"), ("-20", "--")):
            time = column(charge[corner], "time_s", {"p_dbm": p_dbm})
            axis.plot([1e3 * t for t in time], column(charge[corner], "rail_v", {"p_dbm": p_dbm}), dash,
                      color=STYLE[corner], label=f"{p_dbm} dBm {corner}")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("rail (V)")
    axis.set_title("1 uF from 0 V to the power-good threshold, 1 W/m2", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    finish(figure, note, args.out / "charge_1uf.png", plt)

    # Loss breakdown at tt, 47 kOhm and 3 W/m2, with the limiter
    rows = [row for row in power["tt"] if row["load_ohm"] == "47000"]
    p_dbm = column(rows, "p_dbm")
    available = [1e3 * 10 ** (p / 10) for p in p_dbm]
    shares = [[100 * value / total for value, total in zip(column(rows, f"ip_{name}_uw"), available)] for name in LOSSES]
    output = column(rows, "ip_pce_pct")
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.stackplot(p_dbm, [output] + shares, labels=["load"] + list(LOSSES), alpha=0.85)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("share of available power (%)")
    axis.set_ylim(0, 100)
    axis.set_title("Where the power goes, 47 kOhm, 3 W/m2, tt, with limiter", fontsize=10)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    finish(figure, note, args.out / "loss_breakdown.png", plt)


if __name__ == "__main__":
    main()
