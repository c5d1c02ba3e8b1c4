#!/usr/bin/env python3
# ==========================================================================
# kit_tables.py  gm/ID and on-resistance tables from the kit
# ==========================================================================

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# --------------------------------------------------------------------------
# Devices, lengths and corners
# --------------------------------------------------------------------------

DEVICES = [
    # name                  polarity  lengths (um)
    ("nfet_01v8_lvt",       "n",      (0.15, 0.35, 0.5, 1.0, 4.0)),
    ("pfet_01v8_lvt",       "p",      (0.35, 0.5, 1.0, 4.0)),
    ("nfet_01v8",           "n",      (0.15, 0.35, 0.5, 1.0, 4.0)),
    ("pfet_01v8",           "p",      (0.15, 0.35, 0.5, 1.0, 4.0)),
]

WIDTH_UM = 1.0

CORNERS = {
    # name  section  temperature (C)
    "tt":   ("tt",   27.0),
    "ss":   ("ss",    0.0),
    "ff":   ("ff",   70.0),
}

VGS_STOP   = 1.8
VGS_STEP   = 0.01
VDS_GMID   = (0.1, 0.6)
VDS_RON    = 0.01
QUANTITIES = ("id", "gm", "gds", "cgg")

# Threshold by constant current, 100 nA per square
VTH_CURRENT_PER_SQUARE = 100e-9

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

RUN_TIMEOUT_S = 110


class TableError(Exception):
    """A simulation output that is missing, garbled or incomplete."""


# --------------------------------------------------------------------------
# Names shared by the deck and the parser
# --------------------------------------------------------------------------

def length_tag(length):
    return f"{length:.2f}".replace(".", "p")


def instance_name(device, length):
    return f"x{device}_l{length_tag(length)}"


def vector_name(device, length, quantity):
    return f"@m.{instance_name(device, length)}.msky130_fd_pr__{device}[{quantity}]"


def sweep_file(kind, vds):
    return f"{kind}_vds{int(round(vds * 1000))}mv.txt"


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def junction(width):
    side = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={side:.4g} as={side:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def write_deck(folder, corner, library):
    section, temperature = CORNERS[corner]
    lines = [
        f"* kit_tables {corner}: unit-width devices, VGS sweeps",
        f".lib {library} {section}",
        f".temp {temperature}",
        "",
        "vgate  gate   0  0",
        f"vdrain drain  0  {VDS_GMID[0]}",
        "egatep gatep  0  gate  0 -1",
        "edrainp drainp 0 drain 0 -1",
        "",
    ]
    for device, polarity, lengths in DEVICES:
        drain, gate = ("drain", "gate") if polarity == "n" else ("drainp", "gatep")
        for length in lengths:
            lines.append(
                f"{instance_name(device, length)} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                f"w={WIDTH_UM} l={length} {junction(WIDTH_UM)}"
            )

    vectors = [
        vector_name(device, length, quantity)
        for device, _, lengths in DEVICES
        for length in lengths
        for quantity in QUANTITIES
    ]
    sweep = f"dc vgate 0 {VGS_STOP} {VGS_STEP}"
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    for vds in VDS_GMID:
        lines += [f"alter vdrain dc = {vds}", sweep, f"wrdata {sweep_file('gmid', vds)} " + " ".join(vectors)]
    lines += [f"alter vdrain dc = {VDS_RON}", sweep, f"wrdata {sweep_file('ron', VDS_RON)} " + " ".join(vectors)]
    lines += ["quit", ".endc", ".end", ""]

    deck = folder / "kit_tables.sp"
    deck.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return deck


def run_corner(corner, work, library):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    deck = write_deck(folder, corner, library)
    log = folder / "ngspice.log"
    try:
        with log.open("w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S,
            )
    except subprocess.TimeoutExpired:
        raise TableError(f"{corner}: ngspice timed out after {RUN_TIMEOUT_S} s")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise TableError(f"{corner}: ngspice exited with {result.returncode}, see {log}")
    for marker in ("error", "could not find a valid modelname", "singular matrix"):
        if marker in text.lower():
            raise TableError(f"{corner}: ngspice log reports '{marker}', see {log}")
    return folder


# --------------------------------------------------------------------------
# Parser
# --------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two data rows")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise TableError(f"{path}: sweep is not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(columns, name, source="input"):
    key = name.lower()
    if key not in columns:
        raise TableError(f"{source}: no column {name}")
    return columns[key]


def device_table(columns, device, length, width=WIDTH_UM, source="input"):
    """Rows of one device: VGS magnitude, ID/W, gm/ID, gds, cgg/W and fT."""
    vgs = np.abs(next(iter(columns.values())))
    drain = np.abs(column(columns, vector_name(device, length, "id"), source))
    gm = np.abs(column(columns, vector_name(device, length, "gm"), source))
    gds = np.abs(column(columns, vector_name(device, length, "gds"), source))
    cgg = np.abs(column(columns, vector_name(device, length, "cgg"), source))
    if np.any(drain <= 0) or np.any(cgg <= 0):
        raise TableError(f"{source}: {device} l={length} has a zero current or gate capacitance")
    return {
        "vgs": vgs,
        "id_per_w": drain / width,
        "gm_id": gm / drain,
        "gds": gds,
        "cgg_per_w": cgg / width,
        "ft": gm / (2 * math.pi * cgg),
    }


def ron_table(columns, device, length, vds=VDS_RON, width=WIDTH_UM, source="input"):
    vgs = np.abs(next(iter(columns.values())))
    drain = np.abs(column(columns, vector_name(device, length, "id"), source))
    if np.any(drain <= 0):
        raise TableError(f"{source}: {device} l={length} has a zero current")
    return {"vgs": vgs, "ron_w": vds / drain * width}


def threshold(table, length, width=WIDTH_UM):
    """Gate voltage where ID reaches 100 nA per square, interpolated in log(ID)."""
    target = VTH_CURRENT_PER_SQUARE * width / length
    current = table["id_per_w"] * width
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise TableError(f"threshold current {target:.3g} A is not crossed inside the sweep")
    k = above[0]
    low, high = math.log(current[k - 1]), math.log(current[k])
    fraction = (math.log(target) - low) / (high - low)
    return table["vgs"][k - 1] + fraction * (table["vgs"][k] - table["vgs"][k - 1])


def slope_factor(table, temperature):
    """Weak-inversion slope n from the peak of gm/ID."""
    thermal = BOLTZMANN * (temperature + 273.15) / CHARGE
    return 1.0 / (thermal * float(np.max(table["gm_id"])))


# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

GMID_HEADER = ["device", "l_um", "vds_v", "vgs_v", "id_per_w_a_um", "gm_id_per_v",
               "gds_s", "cgg_per_w_f_um", "ft_hz"]
RON_HEADER  = ["device", "l_um", "vds_v", "vgs_v", "ron_w_ohm_um"]


def corner_tables(corner, folder):
    _, temperature = CORNERS[corner]
    gmid_rows, ron_rows, summary = [], [], []
    sweeps = {vds: read_wrdata(folder / sweep_file("gmid", vds)) for vds in VDS_GMID}
    ron_sweep = read_wrdata(folder / sweep_file("ron", VDS_RON))

    for device, _, lengths in DEVICES:
        for length in lengths:
            thresholds = {}
            for vds, columns in sweeps.items():
                table = device_table(columns, device, length, source=f"{corner} vds={vds}")
                thresholds[vds] = threshold(table, length)
                if vds == VDS_GMID[-1]:
                    slope = slope_factor(table, temperature)
                for k in range(len(table["vgs"])):
                    gmid_rows.append([device, length, vds, f"{table['vgs'][k]:.3f}",
                                      f"{table['id_per_w'][k]:.5e}", f"{table['gm_id'][k]:.4f}",
                                      f"{table['gds'][k]:.5e}", f"{table['cgg_per_w'][k]:.5e}",
                                      f"{table['ft'][k]:.5e}"])
            table = ron_table(ron_sweep, device, length, source=f"{corner} ron")
            for k in range(len(table["vgs"])):
                ron_rows.append([device, length, VDS_RON, f"{table['vgs'][k]:.3f}",
                                 f"{table['ron_w'][k]:.5e}"])
            summary.append((device, length, thresholds[VDS_GMID[0]], thresholds[VDS_GMID[-1]], slope))
    return gmid_rows, ron_rows, summary


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_summary(path, summaries):
    lines = [
        "Threshold by constant current (100 nA x W/L) and weak-inversion slope n",
        f"Unit width {WIDTH_UM} um, |VDS| {VDS_GMID[0]} V and {VDS_GMID[-1]} V, n from peak gm/ID at "
        f"|VDS| {VDS_GMID[-1]} V",
        "",
        f"{'corner':<7} {'device':<15} {'l_um':>5} {'vth_lin_v':>10} {'vth_sat_v':>10} {'n':>6}",
    ]
    for corner, rows in summaries.items():
        section, temperature = CORNERS[corner]
        for device, length, vth_linear, vth_saturated, slope in rows:
            lines.append(f"{corner:<7} {device:<15} {length:>5.2f} {vth_linear:>10.3f} "
                         f"{vth_saturated:>10.3f} {slope:>6.3f}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID and on-resistance tables from the kit")
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--corners", default="tt,ss,ff")
    arguments = parser.parse_args(argv)

    corners = [name for name in arguments.corners.split(",") if name]
    for name in corners:
        if name not in CORNERS:
            parser.error(f"unknown corner {name}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("kit_tables: PDK_ROOT is not set", file=sys.stderr)
        return 2
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        print(f"kit_tables: {library} not found", file=sys.stderr)
        return 2

    out = arguments.out.resolve()
    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)

    # One ngspice thread a run, at most three runs at once
    with ThreadPoolExecutor(max_workers=min(3, len(corners))) as pool:
        futures = {name: pool.submit(run_corner, name, work, library) for name in corners}
    failures = []
    summaries = {}
    for name, future in futures.items():
        try:
            folder = future.result()
            gmid_rows, ron_rows, summary = corner_tables(name, folder)
        except TableError as error:
            failures.append(str(error))
            continue
        write_csv(out / f"gmid_{name}.csv", GMID_HEADER, gmid_rows)
        write_csv(out / f"ron_{name}.csv", RON_HEADER, ron_rows)
        summaries[name] = summary

    if failures:
        for message in failures:
            print(f"kit_tables: {message}", file=sys.stderr)
        return 1
    write_summary(out / "summary.txt", summaries)
    print(f"kit_tables: {len(corners)} corners written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
