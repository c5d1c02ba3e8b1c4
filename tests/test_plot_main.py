# ==========================================================================
# test_plot_main.py  reader of the main bench's waveform file
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_main  # noqa: E402


def test_columns_in_order(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    rows = np.column_stack([time, 1 + time, time, 2 + time, time, 3 + time, time, 4 + time])
    np.savetxt(tmp_path / "waves.txt", rows)
    read = plot_main.read_waves(tmp_path / "waves.txt")
    assert np.allclose(read[0], time)
    assert np.allclose(read[1], 1 + time)
    assert np.allclose(read[2], 2 + time)
    assert np.allclose(read[4], 4 + time)


def test_padding_after_the_stop_is_cut(tmp_path):
    time = np.linspace(0, 1e-6, 6)
    level = np.array([0.0, 0.5, 1.0, 1.2, 0.0, 0.0])
    rows = np.column_stack([time, level, time, level, time, level, time, level])
    np.savetxt(tmp_path / "waves.txt", rows)
    read = plot_main.read_waves(tmp_path / "waves.txt")
    assert len(read[0]) == 4
    assert read[1][-1] == pytest.approx(1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_main.read_waves(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("0 1 2\n0 1\n")
    with pytest.raises(ValueError):
        plot_main.read_waves(tmp_path / "waves.txt")
