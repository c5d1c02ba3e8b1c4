# ==========================================================================
# test_lim_loop.py  known-answer tests of lim_loop's loop-gain procedure
# ==========================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "lim_loop_known.sp"
BENCH = ROOT / "benches" / "lim_loop.sp"

STANDIN = dict(gshunt=1e-3, gdrive=10e-9, rdrive=100e9, cdrive=10e-12, clead=10e-12, cgate=1e-12, rctl=1.0, cctl=1e-15)
NORTON = dict(rlaw=264e3, ilaw=21e-6, alaw=0.235)


def control_section():
    """The bench's own control section, as signoff runs it."""
    text = BENCH.read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, "benches/lim_loop.sp has no control section"
    return found.group(0)


def run(tmp_path, case=None, **params):
    """Run the bench's control section on the linear stand-in; return the log and its figures."""
    overrides = "".join(f".param {name} = {value}\n" for name, value in params.items())
    deck = (case or CASE.read_text()) + overrides + control_section() + "\n.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return log, figures


# --------------------------------------------------------------------------
# Closed form
# --------------------------------------------------------------------------

def loop_gain(freq, rnorton, crail, gshunt, gdrive, rdrive, cdrive, clead, cgate, rctl, cctl):
    """Return ratio of the stand-in broken at the shunt's gate, from the rail and gate nodal equations."""
    s = 2j * np.pi * freq
    y_control = s * cctl / (1 + s * rctl * cctl)
    y_rail = 1 / rnorton + s * crail + s * clead
    y_gate = 1 / rdrive + s * (cdrive + cgate + clead) + y_control
    coupling = s * clead
    det = y_rail * y_gate - coupling * (coupling + gdrive)
    gate_per_shunt_current = -(coupling + gdrive) / det
    return -gshunt / (1 + s * rctl * cctl) * gate_per_shunt_current


def grid_points():
    """The bench's grid: 14 shunt currents and 17 rail capacitances."""
    for k in range(14):
        current = 1e-3 if k == 13 else 5e-8 * 10 ** (k / 3)
        rnorton = NORTON["rlaw"] * (NORTON["ilaw"] / (current + 110e-9)) ** NORTON["alaw"]
        for m in range(17):
            crail = 1e-6 if m == 16 else 5e-12 * 10 ** (m / 3)
            yield current, rnorton, crail


def expected_worst(**standin):
    """Worst phase margin over every unity crossing of the grid, with its point, and the lowest DC gain."""
    freq = np.logspace(-5, 9, 14001)
    worst = (math.inf, None, None)
    lowest_dc = math.inf
    for current, rnorton, crail in grid_points():
        gain = loop_gain(freq, rnorton, crail, **standin)
        lowest_dc = min(lowest_dc, gain[0].real)
        magnitude = np.abs(gain)
        for index in np.nonzero((magnitude[:-1] - 1) * (magnitude[1:] - 1) < 0)[0]:
            low, high = freq[index], freq[index + 1]
            for _ in range(60):
                middle = math.sqrt(low * high)
                above = abs(loop_gain(middle, rnorton, crail, **standin)) > 1
                low, high = (middle, high) if above == (magnitude[index] > 1) else (low, middle)
            margin = 180 + math.degrees(np.angle(loop_gain(low, rnorton, crail, **standin)))
            if margin < worst[0]:
                worst = (margin, current, crail)
    return worst, lowest_dc


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

# The slow gate RC moves the worst point from the largest rail capacitance
# to the smallest, so the search is checked in both orders.
@pytest.mark.parametrize("change", [{}, {"gdrive": 20e-9}, {"rctl": 1e6, "cctl": 1e-12}])
def test_worst_margin_matches_closed_form(tmp_path, change):
    standin = dict(STANDIN, **change)
    (margin, current, crail), lowest_dc = expected_worst(**standin)
    log, found = run(tmp_path, **change)
    assert found["pm_deg"] == pytest.approx(margin, abs=1.5)
    assert found["pm_crail_pf"] == pytest.approx(crail * 1e12, rel=1e-3)
    assert found["pm_ishunt_ua"] == pytest.approx(current * 1e6, rel=0.02)
    assert found["loop_dc_min"] == pytest.approx(lowest_dc, rel=0.05)
    assert found["bad_points"] == 0
    assert found["op_runs"] == 56
    assert found["ac_runs"] == 238


def test_closed_form_cases_differ():
    """A factor of 2 in the drive moves the worst margin by more than the tolerance above, and the
    gate RC puts the worst point at the other end of the rail capacitances."""
    weak, _ = expected_worst(**STANDIN)
    strong, _ = expected_worst(**dict(STANDIN, gdrive=20e-9))
    slow_gate, _ = expected_worst(**dict(STANDIN, rctl=1e6, cctl=1e-12))
    assert weak[0] - strong[0] > 5
    assert weak[2] == pytest.approx(1e-6)
    assert slow_gate[2] == pytest.approx(5e-12)


# --------------------------------------------------------------------------
# Cases that must leave pm_deg unprinted
# --------------------------------------------------------------------------

def test_positive_feedback_gives_no_margin(tmp_path):
    log, found = run(tmp_path, gdrive=-10e-9)
    assert "pm_deg" not in found
    assert found["loop_dc_min"] < 0
    assert "loop gain at DC not positive" in log


def test_rail_off_the_limit_gives_no_margin(tmp_path):
    log, found = run(tmp_path, vlimit=2.5)
    assert "pm_deg" not in found
    assert found["bad_points"] > 0
    assert "off the regulating rail" in log


def test_missing_probe_gives_no_margin(tmp_path):
    case = CASE.read_text().replace("vprobe   gatedi", "vmissing gatedi")
    log, found = run(tmp_path, case=case)
    assert "pm_deg" not in found
    assert found["ac_runs"] == 0
