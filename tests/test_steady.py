# ==========================================================================
# test_steady.py  known-answer tests of the steady-state figures
# ==========================================================================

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
    deck = deck.replace("../../benches/", f"{ROOT}/benches/").replace("steady_core.spice", str(CASES / "steady_core.spice"))
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def run(tmp_path, **params):
    """Run the steady-state procedure on the synthetic core; return the log and its figures."""
    overrides = "".join(f".param {name} = {value}\n" for name, value in params.items())
    deck = (CASES / "steady_known.sp").read_text().replace(".include ../../benches/steady.inc", overrides + ".include ../../benches/steady.inc")
    log = simulate(tmp_path, deck)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return log, figures


def shifts(log):
    return {gate: float(value) for gate, value in re.findall(r"(?m)^gate (\w+) shift (\S+)$", log)}


# --------------------------------------------------------------------------
# Known answers, worst case first
# --------------------------------------------------------------------------

def test_worst_first(tmp_path):
    log, found = run(tmp_path, gate_off1=0.04, gate_off2=0.02, gate_off3=0.01, gate_off4=0.03, extra_n1="5p")
    assert found["pce_pct"] == pytest.approx(100 * 1.0 / 200e3 / AVAILABLE, rel=1e-4)
    assert found["vrail_v"] == pytest.approx(1.0, rel=1e-6)
    assert found["drift_pct"] == pytest.approx(0, abs=1e-6)
    assert found["gate_residual_mv"] == pytest.approx(40, abs=0.5)
    assert found["pv_residual_mv"] == pytest.approx(50, abs=0.5)
    assert found["bias_residual_mv"] == pytest.approx(50, abs=0.5)

    # a gate above its bias must move down, a PMOS gate below its bias up
    last = shifts(log)
    assert last["1gn1"] == pytest.approx(-0.04, abs=5e-4)
    assert last["1gp1"] == pytest.approx(0.04, abs=5e-4)
    assert last["3gn2"] == pytest.approx(-0.01, abs=5e-4)


# --------------------------------------------------------------------------
# Known answers, worst case last, drifting rail
# --------------------------------------------------------------------------

def test_worst_last_and_drift(tmp_path):
    slope = 1e4
    log, found = run(tmp_path, gate_off1=0.01, gate_off2=0.02, gate_off3=0.03, gate_off4=0.04, extra_p4="3p", rail_slope=slope)
    settle, stop = 2e-6, 2e-6 + 200 * PERIOD
    early = 1 + slope * (settle - 1e-6 - 5 * PERIOD)
    late = 1 + slope * (settle - 5 * PERIOD)
    assert found["drift_pct"] == pytest.approx(100 * (late - early) / late, rel=1e-3)
    mean_square = ((1 + slope * stop) ** 3 - (1 + slope * settle) ** 3) / (3 * slope * (stop - settle))
    assert found["pce_pct"] == pytest.approx(100 * mean_square / 200e3 / AVAILABLE, rel=1e-3)
    assert found["gate_residual_mv"] == pytest.approx(40, abs=0.5)
    assert found["pv_residual_mv"] == pytest.approx(30, abs=0.5)
    assert found["bias_residual_mv"] == pytest.approx(40, abs=0.5)
    assert shifts(log)["4gp2"] == pytest.approx(0.04, abs=5e-4)


# --------------------------------------------------------------------------
# Missing input
# --------------------------------------------------------------------------

def test_missing_load_fails(tmp_path):
    log = simulate(tmp_path, (CASES / "steady_known.sp").read_text().replace(".param rload   = 200k\n", ""))
    assert re.search(r"(?i)error|undefined", log)
    assert not re.search(r"(?m)^pce_pct = \S+$", log)
