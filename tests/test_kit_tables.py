# ==========================================================================
# test_kit_tables.py  parser tests for the kit tables script
# ==========================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kit_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"
WEAK_INVERSION = CASES / "kit_tables_weak_inversion.txt"

# The case file holds ID = 1 nA x exp(VGS / (n UT)) with n = 1.5 at 27 C
SLOPE = 1.5
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19
GM_ID = 1.0 / (SLOPE * THERMAL)


# --------------------------------------------------------------------------
# Known answer
# --------------------------------------------------------------------------

def test_gm_id_of_weak_inversion_case():
    columns = kit_tables.read_wrdata(WEAK_INVERSION)
    table = kit_tables.device_table(columns, "nfet_01v8_lvt", 1.0)
    assert np.allclose(table["gm_id"], GM_ID, rtol=1e-4)
    assert GM_ID == pytest.approx(25.775, abs=0.01)
    assert table["id_per_w"][0] == pytest.approx(1e-9 * math.exp(0.1 / (SLOPE * THERMAL)), rel=1e-6)
    assert table["ft"][0] == pytest.approx(3.39303638e-07 / (2 * math.pi * 2e-15), rel=1e-6)


def test_pfet_with_negative_current_keeps_positive_gm_id():
    columns = kit_tables.read_wrdata(WEAK_INVERSION)
    table = kit_tables.device_table(columns, "pfet_01v8_lvt", 0.35)
    assert np.allclose(table["gm_id"], GM_ID, rtol=1e-4)
    assert np.all(table["id_per_w"] > 0)


def test_threshold_and_slope_of_weak_inversion_case():
    columns = kit_tables.read_wrdata(WEAK_INVERSION)
    table = kit_tables.device_table(columns, "nfet_01v8_lvt", 1.0)
    assert kit_tables.threshold(table, 1.0) == pytest.approx(SLOPE * THERMAL * math.log(100), abs=1e-4)
    assert kit_tables.slope_factor(table, 27.0) == pytest.approx(SLOPE, rel=1e-3)

    short = kit_tables.device_table(columns, "pfet_01v8_lvt", 0.35)
    assert kit_tables.threshold(short, 0.35) == pytest.approx(
        SLOPE * THERMAL * math.log(100 / 0.35), abs=1e-4)


def test_on_resistance_of_weak_inversion_case():
    columns = kit_tables.read_wrdata(WEAK_INVERSION)
    table = kit_tables.ron_table(columns, "nfet_01v8_lvt", 1.0, vds=0.01)
    assert table["ron_w"][-1] == pytest.approx(0.01 / 2.28125082e-06, rel=1e-6)


# --------------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(kit_tables.TableError):
        kit_tables.read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails():
    columns = kit_tables.read_wrdata(WEAK_INVERSION)
    with pytest.raises(kit_tables.TableError):
        kit_tables.device_table(columns, "nfet_01v8", 1.0)


def test_missing_corner_output_fails(tmp_path):
    shutil.copy(WEAK_INVERSION, tmp_path / kit_tables.sweep_file("gmid", 0.1))
    with pytest.raises(kit_tables.TableError):
        kit_tables.corner_tables("tt", tmp_path)


def test_garbled_number_fails(tmp_path):
    lines = WEAK_INVERSION.read_text().splitlines()
    lines[3] = lines[3].replace("e-08", "e-0#", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(kit_tables.TableError):
        kit_tables.read_wrdata(garbled)


def test_truncated_row_fails(tmp_path):
    lines = WEAK_INVERSION.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2])
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines) + "\n")
    with pytest.raises(kit_tables.TableError):
        kit_tables.read_wrdata(truncated)


def test_non_finite_value_fails(tmp_path):
    lines = WEAK_INVERSION.read_text().splitlines()
    fields = lines[2].split()
    fields[2] = "nan"
    lines[2] = " ".join(fields)
    broken = tmp_path / "nan.txt"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(kit_tables.TableError):
        kit_tables.read_wrdata(broken)
