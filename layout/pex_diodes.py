#!/usr/bin/env python3
# ==========================================================================
# pex_diodes.py  extracted core netlist with photocell series resistance off
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

DIODE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__diode_\w+", re.IGNORECASE)


def patch(text):
    """Append rs_int=0 to every kit junction diode instance; return text and count.

    Magic writes no rs_int, and the kit's default of under a nano-ohm made
    rise_m10 twelve times slower and moved its figure, so every extracted
    diode gets the schematic's rs_int=0.
    """
    if ".subckt" not in text.lower():
        raise ValueError("no subcircuit in the netlist")
    lines = []
    count = 0
    for line in text.splitlines():
        if DIODE.match(line) and "rs_int" not in line:
            line = line.rstrip() + " rs_int=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("no junction diode in the netlist")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description="Set rs_int=0 on the extracted photocells.")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        text, count = patch(Path(args.netlist).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"pex_diodes: {error}")
    Path(args.out).write_text(text)
    print(f"pex_diodes: {count} diodes in {args.out}")


if __name__ == "__main__":
    main()
