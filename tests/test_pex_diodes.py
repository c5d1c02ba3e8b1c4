# ==========================================================================
# test_pex_diodes.py  tests of the extracted photocell patch
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "pex_core.spice"
sys.path.insert(0, str(ROOT / "layout"))

from pex_diodes import patch  # noqa: E402


def test_every_diode_once():
    text, count = patch(CASE.read_text())
    lines = text.splitlines()
    assert count == 1
    assert lines[2].endswith("area=49 rs_int=0")
    assert lines[3].count("rs_int") == 1


def test_other_lines_unchanged():
    original = CASE.read_text().splitlines()
    patched, _ = patch(CASE.read_text())
    for before, after in zip(original, patched.splitlines()):
        if "diode" not in before:
            assert before == after


def test_no_diode_fails():
    text = CASE.read_text().replace("diode_pd2nw_05v5", "cap_mim_m3_1").replace("diode_pw2nd_05v5", "cap_mim_m3_1")
    with pytest.raises(ValueError):
        patch(text)


def test_garbled_input_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X2 nb1 vss sky130_fd_pr__diode_pd2nw_05v5\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_diodes.py"), str(garbled),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_diodes.py"), str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
