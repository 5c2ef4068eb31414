# ----------------------------------------------------------------------------
# test_model.py  known answers and bad input for the converter model
# ----------------------------------------------------------------------------

import copy
import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import converter  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def lossless():
    return converter.load_parameters(CASES / "model_lossless.json")


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("load", [1e-6, 20e-6, 1e-3])
def test_lossless_converter_is_100_pct(lossless, load):
    for vbat in (2.5, 3.3):
        assert converter.efficiency_pct(lossless, vbat, load) == pytest.approx(100.0, abs=1e-9)


def test_losses_add_up(lossless):
    parameters = copy.deepcopy(lossless)
    parameters["batteries"][0]["stage_idle_w"] = 10e-6
    point = converter.operating_point(parameters, 2.5, 90e-6)
    assert point["efficiency_pct"] == pytest.approx(100 * 90e-6 / 100e-6)


def test_pulse_rate_carries_the_load(lossless):
    point = converter.operating_point(lossless, 2.5, 1e-3)
    first, second = point["pulses"]
    charge = (1 - point["s2_share"]) * first.charge_c + point["s2_share"] * second.charge_c
    assert point["pulse_rate_hz"] * charge == pytest.approx(1e-3)


@pytest.mark.parametrize("checks_per_pulse", [0, 1, 2])
def test_idle_checks_between_pulses(lossless, checks_per_pulse):
    point = converter.operating_point(lossless, 2.5, 1e-3)
    first, second = point["pulses"]
    charge = (1 - point["s2_share"]) * first.charge_c + point["s2_share"] * second.charge_c
    check = (converter.IDLE_CHECK_CYCLES + 0.5) * lossless["bench"]["period_s"]
    parameters = copy.deepcopy(lossless)
    parameters["batteries"][0]["fccomp_energy_j"] = 50e-12
    load = charge / ((checks_per_pulse + 0.5) * check)
    point = converter.operating_point(parameters, 2.5, load)
    assert point["losses_w"]["idle_checks"] == pytest.approx(point["pulse_rate_hz"] * checks_per_pulse * 50e-12)


# ----------------------------------------------------------------------------
# One pulse by hand
# ----------------------------------------------------------------------------
# No resistance, 300 ns on 4.7 uH into 1.0 V, VBAT 3.0 V and VFLY 1.6 V:
# S1 drives 0.6 V and S2 0.4 V across the coil.

def hand_parameters(lossless):
    parameters = copy.deepcopy(lossless)
    parameters["batteries"][0]["vbat_v"] = 3.0
    return parameters


@pytest.mark.parametrize("state, drive", [("S1", 0.6), ("S2", 0.4)])
def test_hand_worked_pulse(lossless, state, drive):
    pulse = converter.pulse(hand_parameters(lossless), 3.0, state, vfly=1.6)
    peak = drive * 300e-9 / 4.7e-6
    fall = 4.7e-6 * peak / 1.0
    assert pulse.lx_v == pytest.approx(1.6 if state == "S1" else 1.4)
    assert pulse.peak_a == pytest.approx(peak)
    assert pulse.on_charge_c == pytest.approx(0.5 * peak * 300e-9)
    assert pulse.fall_s == pytest.approx(fall)
    assert pulse.charge_c == pytest.approx(0.5 * peak * (300e-9 + fall))


def test_s1_and_s2_differ_as_their_lx(lossless):
    parameters = hand_parameters(lossless)
    first = converter.pulse(parameters, 3.0, "S1", vfly=1.6)
    second = converter.pulse(parameters, 3.0, "S2", vfly=1.6)
    assert first.peak_a / second.peak_a == pytest.approx(1.5)
    assert converter.s2_share(first, second) == pytest.approx(0.6 / (0.6 + 0.4))


def test_switch_paths_of_each_state(lossless):
    parameters = hand_parameters(lossless)
    entry = parameters["batteries"][0]
    entry |= {"r_m0_ohm": 3.0, "r_m2_ohm": 3.0}
    first = converter.pulse(parameters, 3.0, "S1")
    second = converter.pulse(parameters, 3.0, "S2")
    assert first.conduction_j == 0
    assert second.conduction_j > 0
    assert second.peak_a < first.peak_a


def coil_current(drive, resistance, start, stop, steps=20000):
    """Coil current into R and a fixed drive, by fourth-order Runge-Kutta."""
    step = stop / steps
    current = np.empty(steps + 1)
    current[0] = start

    def slope(value):
        return (drive - resistance * value) / 4.7e-6

    for index in range(steps):
        value = current[index]
        k1 = slope(value)
        k2 = slope(value + 0.5 * step * k1)
        k3 = slope(value + 0.5 * step * k2)
        k4 = slope(value + step * k3)
        current[index + 1] = value + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.linspace(0, stop, steps + 1), current


def test_rise_against_integration():
    peak, charge, square = converter.rl_rise(0.5, 4.5, 4.7e-6, 300e-9)
    time, current = coil_current(0.5, 4.5, 0.0, 300e-9)
    assert peak == pytest.approx(current[-1], rel=1e-6)
    assert charge == pytest.approx(np.trapezoid(current, time), rel=1e-6)
    assert square == pytest.approx(np.trapezoid(current ** 2, time), rel=1e-6)


def test_fall_against_integration():
    time_zero, charge, square = converter.rl_fall(0.03, 1.0, 3.0, 4.7e-6)
    time, current = coil_current(-1.0, 3.0, 0.03, time_zero)
    assert current[-1] == pytest.approx(0.0, abs=1e-8)
    assert charge == pytest.approx(np.trapezoid(current, time), rel=1e-6)
    assert square == pytest.approx(np.trapezoid(current ** 2, time), rel=1e-6)


def test_residue_from_turnoff_delay(lossless):
    parameters = hand_parameters(lossless)
    parameters["batteries"][0]["turnoff_delay_s1_s"] = 10e-9
    pulse = converter.pulse(parameters, 3.0, "S1")
    residue = -1.0 / 4.7e-6 * 10e-9
    assert pulse.residue_a == pytest.approx(residue)
    assert pulse.residue_j == pytest.approx(0.5 * 4.7e-6 * residue ** 2)


# ----------------------------------------------------------------------------
# Worst of two battery voltages
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lossy", [0, 1])
def test_worst_battery_in_both_orders(lossless, lossy):
    parameters = copy.deepcopy(lossless)
    parameters["batteries"][lossy]["stage_idle_w"] = 5e-6
    parameters["batteries"][1 - lossy]["stage_idle_w"] = 1e-6
    worst, vbat = converter.worst_efficiency_pct(parameters, 20e-6, [2.5, 3.3])
    assert vbat == parameters["batteries"][lossy]["vbat_v"]
    assert worst == pytest.approx(100 * 20e-6 / 25e-6)


@pytest.mark.parametrize("larger", ["S1", "S2"])
def test_vfly_step_takes_the_larger_state(lossless, larger):
    parameters = hand_parameters(lossless)
    parameters["batteries"][0]["r_m0_ohm" if larger == "S1" else "r_m1_ohm"] = 5.0
    pulses = {state: converter.pulse(parameters, 3.0, state) for state in ("S1", "S2")}
    step = 100 * pulses[larger].on_charge_c / 100e-9 / 1.5
    assert converter.flying_balance(parameters, 3.0)["vfly_step_pct"] == pytest.approx(step)


# ----------------------------------------------------------------------------
# Bad parameter files
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(converter.ParameterError, match="no such parameter file"):
        converter.load_parameters(tmp_path / "none.json")


def test_garbled_file():
    with pytest.raises(converter.ParameterError, match="not a readable parameter file"):
        converter.load_parameters(CASES / "model_garbled.json")


def test_missing_parameter():
    with pytest.raises(converter.ParameterError, match="r_m2_ohm"):
        converter.load_parameters(CASES / "model_missing_key.json")


@pytest.mark.parametrize("value", ["1.5", None, float("nan"), True])
def test_parameter_not_a_number(tmp_path, value):
    data = json.loads((CASES / "model_lossless.json").read_text())
    data["common"]["regcomp_energy_j"] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(converter.ParameterError, match="regcomp_energy_j"):
        converter.load_parameters(path)


def test_battery_not_characterised(lossless):
    with pytest.raises(converter.ParameterError, match="VBAT = 2.9 V"):
        converter.efficiency_pct(lossless, 2.9, 1e-3)


def test_command_line_fails_on_a_bad_file(capsys):
    assert converter.main([str(CASES / "model_garbled.json")]) == 1
    assert "not a readable parameter file" in capsys.readouterr().err
