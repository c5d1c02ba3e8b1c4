#!/usr/bin/env python3
# ==========================================================================
# datasheet_table.py  datasheet rows from a sign-off run
# ==========================================================================
"""Write the datasheet's table of rows from signoff's spec/table.md files."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIGURATIONS = {
    "sagharvest": "signoff/sagharvest.toml",
    "rect_core": "signoff/rect_core.toml",
}

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# --------------------------------------------------------------------------
# Netlist behind each row
# --------------------------------------------------------------------------

EXTRACTED = "extracted core"
NO_LIMITER = "extracted core, no limiter (rail above 1.9 V, see below)"
LIMITER = "extracted core, schematic limiter"
CHAIN = "extracted core, schematic control blocks"
SCHEMATIC = "schematic"
MODEL = "model against extracted core"

SOURCES = {
    "sagharvest": {
        "pce_m15": EXTRACTED,
        "pce_m15_drift": EXTRACTED,
        "pce_m15_residual": EXTRACTED,
        "pce_m15_ss_hot": EXTRACTED,
        "pce_m15_ss_hot_drift": EXTRACTED,
        "pce_m15_ss_hot_residual": EXTRACTED,
        "rail_m16": NO_LIMITER,
        "rail_m16_drift": EXTRACTED,
        "rail_m16_residual": EXTRACTED,
        "rail_m16_ss_hot": NO_LIMITER,
        "rail_m16_ss_hot_drift": EXTRACTED,
        "rail_m16_ss_hot_residual": EXTRACTED,
        "pce_m5": NO_LIMITER,
        "pce_m5_drift": EXTRACTED,
        "pce_m5_residual": EXTRACTED,
        "pce_m5_ff_cold": NO_LIMITER,
        "pce_m5_ff_cold_drift": EXTRACTED,
        "pce_m5_ff_cold_residual": EXTRACTED,
        "rise_m10": EXTRACTED,
        "rise_m10_ss_hot": EXTRACTED,
        "rise_m10_mismatch": EXTRACTED,
        "s11": EXTRACTED,
        "pce_m20": EXTRACTED,
        "rail_0dbm": LIMITER,
        "rail_0dbm_drift": LIMITER,
        "rail_0dbm_residual": LIMITER,
        "rail_0dbm_balance": LIMITER,
        "function_tt": CHAIN,
        "function": CHAIN,
        "rail_peak": CHAIN,
        "rail_step_peak": CHAIN,
        "pv_units": SCHEMATIC,
        "pv_tt": SCHEMATIC,
        "isolator_offset": SCHEMATIC,
        "isolator_offset_ss_hot": SCHEMATIC,
        "isolator_offset_ff_cold": SCHEMATIC,
        "isolator_tau": SCHEMATIC,
        "isolator_leak": SCHEMATIC,
        "pg_rise": SCHEMATIC,
        "pg_rise_3sigma": SCHEMATIC,
        "pg_hyst": SCHEMATIC,
        "pg_switch": SCHEMATIC,
        "iq": SCHEMATIC,
        "limiter_iq": SCHEMATIC,
        "limiter_pm": SCHEMATIC,
        "ref_start": SCHEMATIC,
        "ref_start_mismatch": SCHEMATIC,
        "ref_slow_vref": SCHEMATIC,
        "ref_slow_ok": SCHEMATIC,
        "ref_dip_recover": SCHEMATIC,
        "clamp_peak": SCHEMATIC,
        "clamp_gating": SCHEMATIC,
        "chain_rail_peak": SCHEMATIC,
        "chain_vref_settle": SCHEMATIC,
        "chain_step_peak": SCHEMATIC,
        "lim_dc_rail": SCHEMATIC,
        "model_pce": MODEL,
    },
    "rect_core": {
        "rise_m10": EXTRACTED,
    },
}

NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
LIMIT = re.compile(rf"^(at least {NUMBER}(, at most {NUMBER})?|at most {NUMBER})$")


class TableError(Exception):
    pass


# --------------------------------------------------------------------------
# Row names from the configurations
# --------------------------------------------------------------------------

def spec_names(config, root):
    """Map each [[spec]] row's about text to its name, following include."""
    path = root / config
    if not path.is_file():
        raise TableError(f"{path}: configuration not found")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)

    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    names = {}
    for include in includes:
        names.update(spec_names(include, root))

    for spec in data.get("spec", []):
        if "name" not in spec or "about" not in spec:
            raise TableError(f"{path}: a [[spec]] row has no name or about")
        if spec["about"] in names:
            raise TableError(f"{path}: two rows share the about text '{spec['about']}'")
        names[spec["about"]] = spec["name"]
    return names


# --------------------------------------------------------------------------
# signoff's table.md
# --------------------------------------------------------------------------

def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def parse_table(path):
    """Rows of one table.md as dicts keyed by the header's words."""
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    if split_cells(lines[0]) != HEADER:
        raise TableError(f"{path}:1: header is not {' | '.join(HEADER)}")
    if split_cells(lines[1]) != ["---"] * len(HEADER):
        raise TableError(f"{path}:2: no separator line below the header")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(HEADER):
            raise TableError(f"{path}:{number}: cannot parse '{line}'")
        row = dict(zip(HEADER, cells))
        if not row["Row"] or not row["Status"]:
            raise TableError(f"{path}:{number}: row text or status is empty")
        if not LIMIT.match(row["Limit"]):
            raise TableError(f"{path}:{number}: cannot parse limit '{row['Limit']}'")
        if row["Worst"]:
            if not re.fullmatch(NUMBER, row["Worst"]):
                raise TableError(f"{path}:{number}: worst '{row['Worst']}' is not a number")
            if not row["Where"] or not row["Unit"]:
                raise TableError(f"{path}:{number}: worst figure without its corner or unit")
        elif "not measured" not in row["Status"]:
            raise TableError(f"{path}:{number}: no worst figure, yet status '{row['Status']}'")
        row["line"] = number
        rows.append(row)
    return rows


def read_rows(run_folder, configurations=CONFIGURATIONS, root=ROOT, sources=SOURCES):
    """Every row of every configuration in a run folder, named and sourced."""
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise TableError(f"{run_folder}: run folder not found")

    tables = {}
    for configuration, config in configurations.items():
        path = run_folder / configuration / "spec" / "table.md"
        names = spec_names(config, root)
        rows = parse_table(path)
        for row in rows:
            name = names.get(row["Row"])
            if name is None:
                raise TableError(f"{path}:{row['line']}: no row of {config} reads '{row['Row']}'")
            source = sources.get(configuration, {}).get(name)
            if source is None:
                raise TableError(f"{path}:{row['line']}: no source is known for {configuration}:{name}")
            row["name"] = name
            row["source"] = source
        tables[configuration] = (config, rows)
    return tables


# --------------------------------------------------------------------------
# RST
# --------------------------------------------------------------------------

def escape(text):
    return re.sub(r"([\\|*`_])", r"\\\1", text)


def cell(first, text):
    marker = "   * - " if first else "     - "
    return f"{marker}{text}" if text else marker.rstrip()


def count(rows):
    return "1 row" if len(rows) == 1 else f"{len(rows)} rows"


def render(tables, run_folder, run=None):
    origin = f"{run_folder} ({run})" if run else f"{run_folder}"
    lines = [
        f".. Generated by scripts/datasheet_table.py from the sign-off run folder {origin}.",
        ".. Edits here are lost when the script is run again.",
        "",
    ]
    for configuration, (config, rows) in tables.items():
        lines += [
            f"The rows of {config} follow in the order of its table ({count(rows)}).",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "   :widths: 14 34 12 12 10 12 16",
            "",
        ]
        header = ["Row", "Condition", "Limit", "Worst", "Where", "Status", "Source"]
        lines += [cell(index == 0, text) for index, text in enumerate(header)]
        for row in rows:
            worst = f"{row['Worst']} {row['Unit']}" if row["Worst"] else ""
            limit = f"{row['Limit']} {row['Unit']}"
            texts = [
                f"``{row['name']}``",
                escape(row["Row"]),
                escape(limit),
                escape(worst),
                escape(row["Where"]),
                escape(row["Status"]),
                escape(row["source"]),
            ]
            lines += [cell(index == 0, text) for index, text in enumerate(texts)]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="folder holding one sub-folder a configuration")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_rows.rst")
    parser.add_argument("--run", help="name of the run, for the generated file's first line")
    args = parser.parse_args()

    try:
        tables = read_rows(args.run_folder)
    except (TableError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_table: {error}")

    args.out.write_text(render(tables, args.run_folder, args.run))
    count = sum(len(rows) for _, rows in tables.values())
    print(f"{args.out}: {count} rows from {args.run_folder}")


if __name__ == "__main__":
    main()
