# ==========================================================================
# test_model_blocks.py  parsing of the model's block benches
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, blocks  # noqa: E402


# --------------------------------------------------------------------------
# Numbers and design files
# --------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("14.7p", 14.7e-12), ("56f", 56e-15), ("187.0n", 187e-9),
                                         ("920e6", 920e6), ("1meg", 1e6), ("2k", 2e3), ("-0.5", -0.5)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p14", "1..2", "abc"])
def test_garbled_numbers_fail(text):
    with pytest.raises(blocks.BenchError):
        blocks.spice_number(text)


def test_design_values():
    match = blocks.match_from_design()
    assert match.inductance == pytest.approx(187e-9)
    assert match.q_inductor == 30
    assert match.c_shunt == pytest.approx(56e-15)
    assert match.frequency == pytest.approx(920e6)
    assert blocks.photocurrent_per_irradiance() == pytest.approx(14.7e-12)


def test_missing_design_value_fails(tmp_path):
    (tmp_path / "x.inc").write_text(".param other = 1\n")
    with pytest.raises(blocks.BenchError):
        blocks.design_param(tmp_path / "x.inc", "lmatch")


# --------------------------------------------------------------------------
# Netlist under test
# --------------------------------------------------------------------------
def test_rectifier_devices_have_their_drain_on_a_node():
    text = (CASES / "model_core.spice").read_text()
    nmos = blocks.rectifier_device(text, "nfet_01v8_lvt")
    assert nmos["pd"] == "6.58" and nmos["ps"] == "3.58"
    assert blocks.rectifier_device(text, "pfet_01v8_lvt")["w"] == "4"
    pair = blocks.isolator_devices(text)
    assert pair["down"]["w"] == "1" and pair["up"]["w"] == "0.42"
    assert blocks.photocell(text, "diode_pw2nd_05v5")["area"] == "49"


def test_missing_devices_fail():
    text = (CASES / "model_core.spice").read_text()
    with pytest.raises(blocks.BenchError):
        blocks.rectifier_device(text.replace("l=0.35", "l=0.5"), "nfet_01v8_lvt")
    with pytest.raises(blocks.BenchError):
        blocks.isolator_devices(text.replace("l=3", "l=4"))
    with pytest.raises(blocks.BenchError):
        blocks.photocell(text, "diode_pd2nw_05v5_nokit")


def test_pin_capacitance_counts_each_pin_to_other_nets():
    text = (CASES / "model_core.spice").read_text()
    assert blocks.parasitic_pin_capacitance(text) == pytest.approx(0.5 * (40e-15 + 20e-15 + 60e-15))


def test_probe_names_follow_the_netlist():
    assert blocks.probe((CASES / "model_core.spice").read_text(), 2, "a") == "xdut.xs2_a"
    assert blocks.probe((ROOT / "cells" / "rect_core.spice").read_text(), 2, "a") == "xdut.xs2.a"


def test_columns_of_a_missing_or_short_file_fail(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.read_columns(tmp_path / "absent.txt", 2)
    (tmp_path / "short.txt").write_text("x y\n1 2\n3 4\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_columns(tmp_path / "short.txt", 3)
    (tmp_path / "garbled.txt").write_text("x y\n1 2\n3 four\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_columns(tmp_path / "garbled.txt", 2)


# --------------------------------------------------------------------------
# Power-good threshold of the control sweep
# --------------------------------------------------------------------------
def test_rising_threshold_skips_lone_points():
    rail = np.round(np.arange(0, 1.5, 0.001), 6)
    flag = np.where(rail >= 0.95, rail, 0.0)
    flag[np.isin(rail, [0.83, 0.9])] = rail[np.isin(rail, [0.83, 0.9])]
    assert blocks.rising_threshold(rail, flag) == pytest.approx(0.95)


def test_rising_threshold_missing_fails():
    rail = np.round(np.arange(0, 1.5, 0.001), 6)
    with pytest.raises(blocks.BenchError):
        blocks.rising_threshold(rail, np.zeros_like(rail))


# --------------------------------------------------------------------------
# Transistor run
# --------------------------------------------------------------------------
def test_transistor_deck_on_an_extracted_core(tmp_path):
    netlist = CASES / "model_core.spice"
    deck = bench.transistor_deck(bench.TRANSISTOR_BENCH, "header.spice", netlist)
    assert deck.startswith("* pce_m15")
    assert ".include header.spice\n.include " + str(netlist) in deck
    assert "xdut.xs1_gn1" in deck and "xdut.xs1.gn1" not in deck
    assert ".subckt isolator" in deck and ".subckt rect_core" not in deck
    assert ".control\nset num_threads=1\n" in deck
    assert deck.rstrip().endswith(".end")


def test_transistor_deck_on_the_schematic_drops_every_cell_it_has(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("".join((ROOT / "cells" / name).read_text() for name in
                               ("rect_core.spice", "rect_stage.spice", "isolator.spice", "pv_bias.spice")))
    deck = bench.transistor_deck(bench.TRANSISTOR_BENCH, "header.spice", netlist)
    assert deck.count(".subckt ") == 1 and ".subckt pull" in deck
    assert "xdut.xs1.gn1" in deck


def test_transistor_figure():
    assert bench.read_pce("pce_pct = 3.8252570773e+01\n") == pytest.approx(38.252570773)
    for log in ("", "pce_pct = 38.2\npce_pct = 38.3\n", "steady state not reached in 30 passes\npce_pct = 38.2\n",
                "pce_pct = nan\n"):
        with pytest.raises(blocks.BenchError):
            bench.read_pce(log)
