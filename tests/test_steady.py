# ==========================================================================
# test_steady.py  known-answer tests of the steady-state procedure
# ==========================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = 1 / 920e6
AVAILABLE = 1e-3 * 10 ** (-15 / 10)


def simulate(tmp_path, deck):
    """Run a deck of tests/cases with its includes made absolute; return ngspice's output."""
    deck = deck.replace("../../benches/", f"{ROOT}/benches/")
    deck = re.sub(r"(?m)^\.include (steady_\w+\.spice)$", lambda found: f".include {CASES / found.group(1)}", deck)
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    return done.stdout + done.stderr


def run(tmp_path, case="steady_known.sp", **params):
    """Run the procedure on a synthetic core; return the log, its figures and each gate's last offset and shift."""
    overrides = "".join(f".param {name} = {value}\n" for name, value in params.items())
    deck = (CASES / case).read_text() + overrides
    log = simulate(tmp_path, deck)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    gates = {gate: (float(offset), float(shift)) for gate, offset, shift in re.findall(r"(?m)^gate (\w+) offset (\S+) shift (\S+)$", log)}
    return log, figures, gates


def mean_square(start, stop, slope):
    """Mean of (1 + slope t)^2 from start to stop."""
    return ((1 + slope * stop) ** 3 - (1 + slope * start) ** 3) / (3 * slope * (stop - start))


# --------------------------------------------------------------------------
# Gates that never reach their equilibrium: the cap, worst first and last
# --------------------------------------------------------------------------

def test_capped_worst_first(tmp_path):
    log, found, gates = run(tmp_path, gate_off1=0.04, gate_off2=0.02, gate_off3=0.01, gate_off4=0.03, passes_max=2)
    assert "steady state not reached in 2 passes" in log
    assert found["steady_passes"] == 2
    assert found["gate_residual_mv"] == pytest.approx(40, abs=0.5)
    assert found["bias_residual_mv"] == pytest.approx(40, abs=0.5)
    for figure in ("pce_pct", "vrail_v", "drift_pct", "pv_residual_mv"):
        assert figure not in found

    # an NMOS gate above its bias must move down, a PMOS gate below its bias up
    assert gates["s1gn1"][1] == pytest.approx(-0.04, abs=5e-4)
    assert gates["s1gp1"][1] == pytest.approx(0.04, abs=5e-4)
    assert gates["s3gn2"][1] == pytest.approx(-0.01, abs=5e-4)


def test_capped_worst_last(tmp_path):
    log, found, gates = run(tmp_path, gate_off1=0.01, gate_off2=0.02, gate_off3=0.03, gate_off4=0.04, passes_max=2)
    assert found["gate_residual_mv"] == pytest.approx(40, abs=0.5)
    assert gates["s4gp2"][1] == pytest.approx(0.04, abs=5e-4)
    assert "pce_pct" not in found


# --------------------------------------------------------------------------
# Released runs: rail figures and photocell residuals, worst first and last
# --------------------------------------------------------------------------

def test_released_figures(tmp_path):
    slope = 1e3
    log, found, _ = run(tmp_path, gate_off1=0, gate_off2=0, gate_off3=0, gate_off4=0, rail_slope=slope, extra_n1="5p", extra_p4="3p")
    start = found["release_us"] * 1e-6 + 0.2e-6
    early = 1 + slope * (start - 1e-6 - 5 * PERIOD)
    late = 1 + slope * (start - 5 * PERIOD)
    assert found["drift_pct"] == pytest.approx(100 * (late - early) / late, rel=2e-3)
    assert found["vrail_v"] == pytest.approx(1 + slope * (start + 100 * PERIOD), rel=1e-5)
    assert found["pce_pct"] == pytest.approx(100 * mean_square(start, start + 200 * PERIOD, slope) / 200e3 / AVAILABLE, rel=1e-4)
    assert found["gate_residual_mv"] == pytest.approx(0, abs=0.5)
    assert found["pv_residual_mv"] == pytest.approx(50, abs=0.5)
    assert found["bias_residual_mv"] == pytest.approx(50, abs=0.5)


def test_released_worst_cell_last(tmp_path):
    _, found, _ = run(tmp_path, gate_off1=0, gate_off2=0, gate_off3=0, gate_off4=0, extra_n1="2p", extra_p4="3p")
    assert found["pv_residual_mv"] == pytest.approx(30, abs=0.5)
    assert found["bias_residual_mv"] == pytest.approx(30, abs=0.5)


# --------------------------------------------------------------------------
# Free gates: the same equilibrium from a start 30 mV off
# --------------------------------------------------------------------------

def equilibrium_shift(amplitude, above, below):
    """Shift of a sine-driven gate at which the isolator of the synthetic core carries no DC."""
    points = 20000
    bessel = lambda x: sum(math.exp(x * math.cos(2 * math.pi * k / points)) for k in range(points)) / points
    return math.log(bessel(amplitude / below) / bessel(amplitude / above)) / (1 / above + 1 / below)


def test_start_offset_lands_on_same_answer(tmp_path):
    expected = equilibrium_shift(0.1, 0.03, 0.05)
    assert expected == pytest.approx(-0.0194, abs=2e-4)
    landed = {}
    for start in (0, 0.03):
        folder = tmp_path / f"start{start}"
        folder.mkdir()
        log, found, gates = run(folder, case="steady_gates.sp", gate_start=start)
        assert "pce_pct" in found, log[-2000:]
        assert found["gate_residual_mv"] < 2
        assert len(gates) == 16
        landed[start] = {gate: offset for gate, (offset, _) in gates.items()}
    for gate, offset in landed[0.03].items():
        assert offset == pytest.approx(expected, abs=1e-3)
        assert offset == pytest.approx(landed[0][gate], abs=1e-3)


# --------------------------------------------------------------------------
# Missing input
# --------------------------------------------------------------------------

def test_missing_load_fails(tmp_path):
    log = simulate(tmp_path, (CASES / "steady_known.sp").read_text().replace(".param rload   = 200k\n", ""))
    assert re.search(r"(?i)error|undefined", log)
    assert not re.search(r"(?m)^pce_pct = \S+$", log)
