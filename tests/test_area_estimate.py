# ==========================================================================
# test_area_estimate.py  control-block area from device areas
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "area"
sys.path.insert(0, str(ROOT / "scripts"))

import area_estimate  # noqa: E402


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_unit_mos():
    areas = area_estimate.block_areas(CASES / "unit.spice")
    assert areas == {"mos": pytest.approx(1.0), "resistor": 0.0, "mim": 0.0}


def test_each_kind_and_factor():
    areas = area_estimate.block_areas(CASES / "mixed.spice")
    assert areas["mos"] == pytest.approx(1.0)
    assert areas["resistor"] == pytest.approx(35.0)
    assert areas["mim"] == pytest.approx(100.0)
    expected = area_estimate.DEVICE_FACTOR * 36.0 + area_estimate.MIM_FACTOR * 100.0
    assert area_estimate.estimate(areas) == pytest.approx(expected)


def test_fingers_share_the_width():
    areas = area_estimate.block_areas(CASES / "fingers.spice")
    assert areas["mos"] == pytest.approx(80.0)
    assert areas["resistor"] == pytest.approx(350.0)


def test_report_lines():
    lines = area_estimate.report(CASES, ["unit", "fingers"]).splitlines()
    assert "layout factor" in lines[0] and "estimate" in lines[0]
    assert lines[2].split() == ["unit", "1.0", "0.0", "0.0", f"{area_estimate.DEVICE_FACTOR:.0f}"]
    total = area_estimate.DEVICE_FACTOR * (1.0 + 80.0 + 350.0)
    assert lines[-1].split() == ["total", "81.0", "350.0", "0.0", f"{total:.0f}"]


def test_subcircuit_instances_add_nothing():
    areas = area_estimate.block_areas(CASES / "wrapper.spice", ["unit"])
    assert areas == {"mos": pytest.approx(1.0), "resistor": 0.0, "mim": 0.0}
    lines = area_estimate.report(CASES, ["wrapper", "unit"]).splitlines()
    assert lines[-1].split()[:2] == ["total", "2.0"]


# --------------------------------------------------------------------------
# Both orders
# --------------------------------------------------------------------------

def test_order_of_devices():
    forward = area_estimate.block_areas(CASES / "mixed.spice")
    reverse = area_estimate.block_areas(CASES / "mixed_reversed.spice")
    assert forward == pytest.approx(reverse)


def test_order_of_blocks():
    forward = area_estimate.report(CASES, ["unit", "fingers"]).splitlines()
    reverse = area_estimate.report(CASES, ["fingers", "unit"]).splitlines()
    assert forward[-1] == reverse[-1]
    assert forward[2] == reverse[3]


# --------------------------------------------------------------------------
# Missing or garbled input
# --------------------------------------------------------------------------

def test_missing_file():
    with pytest.raises(area_estimate.NetlistError, match="file not found"):
        area_estimate.block_areas(CASES / "absent.spice")


@pytest.mark.parametrize("case, message", [
    ("no_length.spice", "without w and l"),
    ("bad_value.spice", "not a number"),
    ("wrong_kit.spice", "no single kit model"),
    ("other_device.spice", "no area rule"),
    ("bare_mos.spice", "cannot parse"),
    ("undefined_call.spice", "no single kit model"),
    ("wrapper.spice", "no single kit model"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(area_estimate.NetlistError, match=message):
        area_estimate.block_areas(CASES / case)


def test_command_exits_non_zero():
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "area_estimate.py"), "--cells", str(CASES), "unit", "absent"],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "file not found" in result.stderr
