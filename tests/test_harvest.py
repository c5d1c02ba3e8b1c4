# ==========================================================================
# test_harvest.py  known answers of the loss model's arithmetic
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import harvest  # noqa: E402

GATES = np.round(np.arange(-1.2, 1.8001, 0.01), 6)
DRAINS = np.round(np.arange(-2.5, 2.5001, 0.01), 6)
THERMAL = 0.025


# --------------------------------------------------------------------------
# Synthetic parts
# --------------------------------------------------------------------------
def switch(conductance, forward_sign, leak=0.0):
    """An ideal rectifying switch: forward current in one drain direction, a fixed reverse conductance."""
    drain = DRAINS[None, :].repeat(GATES.size, axis=0)
    forward = np.where(forward_sign * drain > 0, conductance * drain, 0.0)
    reverse = np.where(forward_sign * drain < 0, leak * drain, 0.0)
    return harvest.DeviceTable(GATES, DRAINS, forward + reverse)


def odd_curve(scale=1e-12):
    voltage = np.round(np.arange(-0.8, 0.8001, 0.002), 6)
    return harvest.CurveTable(voltage, scale * np.sinh(voltage / 0.05))


def diode(saturation=1e-15):
    voltage = np.round(np.arange(-0.3, 0.8001, 0.001), 6)
    return harvest.CurveTable(voltage, saturation * np.expm1(voltage / THERMAL))


def coupling(alpha=1.0, beta=0.8, capacitance=100e-15, frequency=920e6):
    rails = np.array([0.0, 4.0])
    full = lambda value: np.full((harvest.STAGES, rails.size), value)
    y = 1j * 2 * np.pi * frequency * capacitance * np.ones(rails.size)
    return harvest.Coupling(rails, full(alpha), full(beta), full(beta), y)


def parameters(leak=0.0, alpha=1.0, q_inductor=math.inf, conductance=1e-3):
    """NMOS conducts from vin into node a (drain below source), PMOS from node a to vout."""
    return harvest.Parameters(
        nmos=switch(conductance, -1, leak), pmos=switch(conductance, +1, leak),
        isolator=odd_curve(), photocell_n=diode(), photocell_p=diode(),
        photocurrent_per_irradiance=14.7e-12, coupling=coupling(alpha),
        match=harvest.Match(inductance=187e-9, q_inductor=q_inductor, c_shunt=56e-15))


def drive(amplitude=0.3):
    return harvest.StageDrive(amplitude, 0.8 * amplitude, 0.8 * amplitude, 0.25, -0.2)


# --------------------------------------------------------------------------
# One stage
# --------------------------------------------------------------------------
def test_loss_free_stage_doubles_its_swing():
    params = parameters(conductance=1.0)
    v_stage, current = harvest.stage_curve(params, drive(0.3))
    assert current[0] > 0.1
    _, half = harvest.stage_balance(params, drive(0.3), [0.59, 0.61])
    assert half[0] > 1e-5
    assert half[1] == pytest.approx(0.0, abs=1e-12)


def test_loss_free_stage_converts_all_its_input():
    params = parameters(conductance=1.0)
    stage = drive(0.3)
    v_stage = 0.598
    v_mid, half = harvest.stage_balance(params, stage, v_stage)
    output = v_stage * 2 * half[0]
    taken = harvest.node_power(params, stage, v_stage, v_mid[0])
    assert output > 0
    assert taken == pytest.approx(output, rel=0.01)
    assert harvest.conduction_loss(params, stage, v_stage, v_mid[0]) < 0.01 * output


def test_stage_books_close_with_losses():
    params = parameters(leak=2e-6, conductance=2e-5)
    stage = drive(0.3)
    v_stage = 0.4
    v_mid, half = harvest.stage_balance(params, stage, v_stage)
    losses = (harvest.conduction_loss(params, stage, v_stage, v_mid[0])
              + harvest.reverse_leakage_loss(params, stage, v_stage, v_mid[0])
              + harvest.bias_path_loss(params, stage))
    taken = harvest.node_power(params, stage, v_stage, v_mid[0])
    assert taken == pytest.approx(v_stage * 2 * half[0] + losses, rel=1e-3)


def test_reverse_leakage_doubles_with_its_conductance():
    stage = drive(0.3)
    v_stage = 0.4
    single = parameters(leak=1e-6, conductance=2e-5)
    double = parameters(leak=2e-6, conductance=2e-5)
    v_mid = harvest.stage_balance(single, stage, v_stage)[0][0]
    one = harvest.reverse_leakage_loss(single, stage, v_stage, v_mid)
    two = harvest.reverse_leakage_loss(double, stage, v_stage, v_mid)
    assert one > 0
    assert two / one == pytest.approx(2.0, rel=1e-6)


def test_more_reverse_leakage_lowers_pce():
    low = harvest.solve(parameters(leak=1e-7, q_inductor=30, conductance=5e-5), -15, 200e3, 1.0)
    high = harvest.solve(parameters(leak=2e-7, q_inductor=30, conductance=5e-5), -15, 200e3, 1.0)
    assert high.losses["reverse"] > 1.5 * low.losses["reverse"]
    assert high.pce < low.pce


# --------------------------------------------------------------------------
# Gate bias
# --------------------------------------------------------------------------
def test_gate_offset_of_an_exponential_isolator():
    voltage = np.round(np.arange(-0.8, 0.8001, 0.001), 6)
    isolator = harvest.CurveTable(voltage, np.expm1(voltage / 0.05))
    swing = 0.1
    assert harvest.gate_offset(isolator, swing) == pytest.approx(-0.05 * math.log(i0(swing / 0.05)), abs=2e-4)


def test_gate_offset_of_an_odd_isolator_is_zero():
    assert harvest.gate_offset(odd_curve(), 0.2) == pytest.approx(0.0, abs=1e-5)


def test_photocell_voltage_of_an_ideal_diode():
    photocurrent = 14.7e-12
    expected = THERMAL * math.log(1 + photocurrent / 1e-15)
    assert harvest.photocell_voltage(diode(), photocurrent) == pytest.approx(expected, abs=1e-4)
    assert harvest.photocell_voltage(diode(), 0.0) == 0.0


# --------------------------------------------------------------------------
# L-match
# --------------------------------------------------------------------------
def matched(resistance=15e3, q_inductor=math.inf):
    """An L-section that matches 100 ohm to a resistance across the pins."""
    omega = 2 * math.pi * 920e6
    q = math.sqrt(resistance / 100 - 1)
    return harvest.Match(inductance=q * 100 / omega, q_inductor=q_inductor, c_shunt=q / (omega * resistance))


def test_lossless_match_delivers_all_available_power():
    match = matched()
    available = 31.6e-6
    v_open = math.sqrt(8 * 100 * available)
    inductor, reflected = harvest.match_losses(match, available, v_open, 1 / 15e3)
    assert inductor == pytest.approx(0.0, abs=1e-15)
    assert reflected == pytest.approx(0.0, abs=1e-9 * available)
    pins = abs(harvest.pin_voltage(match, v_open, 1 / 15e3))
    assert pins ** 2 / 2 / 15e3 == pytest.approx(available, rel=1e-6)


def test_inductor_loss_follows_its_q():
    available = 31.6e-6
    v_open = math.sqrt(8 * 100 * available)
    loss = {}
    for q_inductor in (30, 60):
        match = matched(q_inductor=q_inductor)
        loss[q_inductor], _ = harvest.match_losses(match, available, v_open, 1 / 15e3)
    # matched reactances leave R_s + R_L + R_s in the loop
    for q_inductor, value in loss.items():
        series = math.sqrt(149) * 100 / q_inductor
        assert value / available == pytest.approx(4 * 100 * series / (200 + series) ** 2, rel=1e-6)
    assert loss[60] < loss[30] < 2 * loss[60]


def test_parasitics_cost_nothing_without_a_divider():
    match = matched(q_inductor=30)
    assert harvest.parasitic_loss(match, 5e-6, 20e-6, np.ones(4)) == pytest.approx(0.0, abs=1e-12)
    assert harvest.parasitic_loss(match, 5e-6, 20e-6, 0.9 * np.ones(4)) > 0


# --------------------------------------------------------------------------
# Whole front end
# --------------------------------------------------------------------------
def test_solved_books_close():
    point = harvest.solve(parameters(leak=1e-7, q_inductor=30, alpha=0.9, conductance=5e-5), -15, 200e3, 1.0)
    assert point.rail > 0.1
    assert abs(point.balance) < 1e-3 * point.available
    assert 0 < point.pce < 1


# --------------------------------------------------------------------------
# Missing or unusable parameters
# --------------------------------------------------------------------------
def test_missing_parameter_fails():
    values = {"nmos": switch(1e-3, -1), "pmos": switch(1e-3, 1), "isolator": odd_curve(),
              "photocell_n": diode(), "photocell_p": diode(), "photocurrent_per_irradiance": 14.7e-12,
              "coupling": coupling(), "match": matched()}
    assert harvest.Parameters.from_dict(values).match is values["match"]
    for name in values:
        partial = dict(values)
        del partial[name]
        with pytest.raises(harvest.MissingParameter, match=name):
            harvest.Parameters.from_dict(partial)


def test_garbled_tables_fail():
    with pytest.raises(harvest.MissingParameter):
        harvest.DeviceTable(GATES, DRAINS, np.full((GATES.size, DRAINS.size), np.nan))
    with pytest.raises(harvest.MissingParameter):
        harvest.DeviceTable(GATES, DRAINS, np.zeros((3, 3)))
    with pytest.raises(harvest.MissingParameter):
        harvest.CurveTable([0.0, 0.1], [1.0])
    with pytest.raises(harvest.MissingParameter):
        harvest.Coupling(np.array([0.0, 4.0]), np.zeros((4, 2)), np.ones((4, 2)), np.ones((4, 2)), np.ones(2))
    with pytest.raises(harvest.MissingParameter):
        harvest.photocell_voltage(diode(), 1.0)
