# ==========================================================================
# bench.py  loss model against the transistors at -15 dBm
# ==========================================================================

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, harvest  # noqa: E402

POWER_DBM = -15
LOAD = 200e3
IRRADIANCE = 1.0
TRANSISTOR_BENCH = ROOT / "benches" / "pce_m15.sp"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BenchError(f"{name} is not set; run through signoff")
    return value


def transistor_deck(bench, header, netlist):
    """The -15 dBm bench with its includes inlined, on the netlist under test.

    A cell file of the deck whose subcircuits the netlist under test already
    defines is dropped. Others (the isolator that the steady-state procedure
    tabulates, beside an extracted core) are kept, and an extracted core's
    inner nodes are reached by their flattened names (xdut.xs1_a for
    xdut.xs1.a).
    """
    netlist_text = Path(netlist).read_text()
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text))
    lines = []
    for line in Path(bench).read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            line = Path(bench.parent / found.group(1)).read_text()
            cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", line))
            if cells and cells <= defined:
                continue
        lines.append(line)
    text = "\n".join(lines)
    if blocks.probe(netlist_text, 1, "a").startswith("xdut.xs1_"):
        text = re.sub(r"\bxdut\.xs(\d)\.(\w+)", r"xdut.xs\1_\2", text)
    title, _, body = text.partition("\n")
    body = body.replace("\n.control\n", "\n.control\nset num_threads=1\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def transistor_pce(folder, header, netlist):
    """PCE of the netlist under test from the project's steady-state procedure."""
    log = blocks.simulate(folder, "pce_m15", transistor_deck(TRANSISTOR_BENCH, header, netlist), timeout=3600)
    return read_pce(log)


def read_pce(log):
    """The one pce_pct of a converged steady-state run."""
    found = re.findall(r"^pce_pct\s*=\s*(\S+)", log, re.MULTILINE)
    if "steady state not reached" in log or len(found) != 1:
        raise blocks.BenchError("the transistor run gave no converged pce_pct")
    value = float(found[0])
    if not math.isfinite(value):
        raise blocks.BenchError(f"the transistor run gave pce_pct = {found[0]}")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    params = blocks.parameters(folder, header, netlist)
    point = harvest.solve(params, POWER_DBM, LOAD, IRRADIANCE)
    print(f"model rail {point.rail:.4f} V, pin amplitude {point.pin_amplitude:.4f} V, "
          f"V_PV {1e3 * point.v_pv_n:.1f} / {1e3 * point.v_pv_p:.1f} mV")
    for name, value in point.losses.items():
        print(f"loss {name:<11} {1e6 * value:8.3f} uW  {100 * value / point.available:6.2f} % of available")
    print(f"model books close to {1e9 * point.balance:.2f} nW")

    model_pce = 100 * point.pce
    pce = transistor_pce(folder, header, netlist)
    print(f"model_pce_pct = {model_pce:.4f}")
    print(f"pce_pct = {pce:.4f}")
    print(f"pce_err_pp = {abs(model_pce - pce):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BenchError, harvest.MissingParameter, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
