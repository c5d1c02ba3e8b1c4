#!/usr/bin/env python3
# ==========================================================================
# area_estimate.py  control-block area from device areas
# ==========================================================================
"""Estimate the area of the undrawn control blocks from their device areas."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = ["ref_beta", "divider", "limiter", "clamp_detect", "pgcomp", "loadsw"]

# Diffusion, contacts and spacing around MOS and poly resistor bodies
DEVICE_FACTOR = 2.5

# Plate spacing and bottom-plate enclosure around a MIM capacitor
MIM_FACTOR = 1.2

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_x?high_po(_\w+)?$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_1$")


class NetlistError(Exception):
    pass


# --------------------------------------------------------------------------
# Netlist lines
# --------------------------------------------------------------------------

def logical_lines(path):
    """Lines with continuations joined, comments and blanks dropped."""
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line above")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def parameters(tokens, where):
    values = {}
    for token in tokens:
        key, sign, value = token.partition("=")
        if not sign or not key:
            raise NetlistError(f"{where}: cannot parse '{token}'")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"{where}: {key}={value} is not a number") from None
    return values


# --------------------------------------------------------------------------
# Device areas
# --------------------------------------------------------------------------

def device_area(line, where):
    """Kind and drawn-body area in um² of one kit device instance."""
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"{where}: no single kit model in '{line}'")
    model = tokens[models[0]]
    if MOS.match(model):
        kind = "mos"
    elif RESISTOR.match(model):
        kind = "resistor"
    elif MIM.match(model):
        kind = "mim"
    else:
        raise NetlistError(f"{where}: no area rule for {model}")

    values = parameters(tokens[models[0] + 1:], where)
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{where}: {model} without w and l")
    count = values.get("m", 1.0) * values.get("mult", 1.0)
    if values["w"] <= 0 or values["l"] <= 0 or count <= 0:
        raise NetlistError(f"{where}: {model} has a size that is not positive")

    # The kit's w is the total width over every finger, as in BSIM4, so nf
    # divides it and does not add area.
    return kind, values["w"] * values["l"] * count


def subcircuits(path):
    """Names of the subcircuits that one cell file defines."""
    return {line.split()[1].lower() for _, line in logical_lines(path)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def block_areas(path, others=()):
    """Device area by kind for one cell file, in um².

    An instance of a subcircuit defined in this file or named in others adds
    nothing here, because its devices are counted where it is defined.
    """
    areas = {"mos": 0.0, "resistor": 0.0, "mim": 0.0}
    defined = subcircuits(path) | {name.lower() for name in others}
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head in (".subckt", ".ends"):
            continue
        if head.startswith("x") and tokens[-1].lower() in defined:
            continue
        if head.startswith("x"):
            kind, area = device_area(line, where)
            areas[kind] += area
        elif head.startswith("c") and len(line.split()) == 4:
            continue  # estimated wire load, no drawn area
        else:
            raise NetlistError(f"{where}: cannot parse '{line}'")
    return areas


def estimate(areas):
    return DEVICE_FACTOR * (areas["mos"] + areas["resistor"]) + MIM_FACTOR * areas["mim"]


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def report(cells, blocks):
    others = set()
    for block in blocks:
        others |= subcircuits(cells / f"{block}.spice")
    rows = [(block, block_areas(cells / f"{block}.spice", others)) for block in blocks]
    lines = [
        f"layout factor {DEVICE_FACTOR:g} on MOS and resistors, {MIM_FACTOR:g} on MIM; "
        "estimate from device areas, in um2",
        f"{'block':<10} {'MOS':>10} {'resistor':>10} {'MIM':>10} {'estimate':>10}",
    ]
    total = {"mos": 0.0, "resistor": 0.0, "mim": 0.0}
    for block, areas in rows:
        for kind in total:
            total[kind] += areas[kind]
        lines.append(
            f"{block:<10} {areas['mos']:>10.1f} {areas['resistor']:>10.1f} "
            f"{areas['mim']:>10.1f} {estimate(areas):>10.0f}"
        )
    lines.append(
        f"{'total':<10} {total['mos']:>10.1f} {total['resistor']:>10.1f} "
        f"{total['mim']:>10.1f} {estimate(total):>10.0f}"
    )
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=BLOCKS)
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    args = parser.parse_args()

    try:
        print(report(args.cells, args.blocks))
    except NetlistError as error:
        sys.exit(f"area_estimate: {error}")


if __name__ == "__main__":
    main()
