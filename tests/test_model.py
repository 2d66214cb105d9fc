# ----------------------------------------------------------------------------
# test_model.py    model against ramps with known answers
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from lissome_ramp.model import (LOW_FREQUENCY_HZ, Converter, ParameterError, check_parameters,
                                load_parameters, save_parameters)

CAP = 25e-12
TRIP = 0.4
LEVELS = np.linspace(0.0, 0.44, 45)
INPUTS = np.linspace(1e-6, 110e-6, 110)
FREQUENCY = np.geomspace(10.0, 1e9, 81)


def ideal(gain=1.0, offset=0.0, delay=0.0, dead=0.0, level_gain=0.0, density=0.0, comparator=1e-15):
    """Parameters of an ideal ramp: Iout = (gain I + offset)(1 + level_gain V)."""
    current = (gain * INPUTS[None, :] + offset) * (1.0 + level_gain * LEVELS[:, None])
    return {
        "corner":               "ideal",
        "trip_level_v":         TRIP,
        "ramp_level_v":         LEVELS,
        "ramp_input_a":         INPUTS,
        "ramp_current_a":       current,
        "cap_level_v":          LEVELS,
        "cap_input_a":          INPUTS,
        "capacitance_f":        np.full((LEVELS.size, INPUTS.size), CAP),
        "delay_slope_v_per_s":  np.array([1e4, 1e7]),
        "delay_s":              np.array([delay, delay]),
        "dead_current_a":       np.array([2e-6, 100e-6]),
        "dead_time_s":          np.array([dead, dead]),
        "noise_input_a":        np.array([2e-6, 100e-6]),
        "noise_frequency_hz":   FREQUENCY,
        "mirror_noise_a_rthz":  np.full((2, FREQUENCY.size), density),
        "comparator_noise_v":   comparator,
    }


def converter(**kwargs):
    return Converter(check_parameters(ideal(**kwargs)))


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("current", [2e-6, 13.7e-6, 50e-6, 100e-6])
def test_unit_gain_gives_charge_balance(current):
    assert converter().frequency(current) == pytest.approx(current / (CAP * TRIP), rel=1e-9)


def test_gain_offset_delay_and_dead_time_closed_form():
    model = converter(gain=0.97, offset=0.4e-6, delay=6e-9, dead=5e-9)
    for current in (2e-6, 50e-6, 100e-6):
        expected = 1.0 / (CAP * TRIP / (0.97 * current + 0.4e-6) + 6e-9 + 5e-9)
        assert model.frequency(current) == pytest.approx(expected, rel=1e-9)


def test_offset_sign_and_gain_factor_are_caught():
    plus = converter(offset=1e-6).frequency(10e-6)
    minus = converter(offset=-1e-6).frequency(10e-6)
    assert plus == pytest.approx(11e-6 / (CAP * TRIP), rel=1e-9)
    assert minus == pytest.approx(9e-6 / (CAP * TRIP), rel=1e-9)
    assert converter(gain=2.0).frequency(10e-6) == pytest.approx(2 * 10e-6 / (CAP * TRIP), rel=1e-9)


def test_level_dependent_current_integrates_over_the_ramp():
    # C dV / dt = I (1 + a V) gives tr = C ln(1 + a Vth) / (a I)
    slope = 0.5
    period = converter(level_gain=slope).period(20e-6)
    assert period.ramp_s == pytest.approx(CAP * math.log(1 + slope * TRIP) / (slope * 20e-6), rel=1e-6)
    assert period.slope_v_per_s == pytest.approx(20e-6 * (1 + slope * TRIP) / CAP, rel=1e-9)


def test_delay_is_read_at_the_trip_slope():
    params = ideal()
    params["delay_slope_v_per_s"] = np.array([0.1e6, 1e6, 10e6])
    params["delay_s"] = np.array([30e-9, 10e-9, 2e-9])
    model = Converter(check_parameters(params))
    # 10 uA into 25 pF is 0.4 V/us, between the first two points in log slope
    fraction = math.log(0.4e6 / 0.1e6) / math.log(10)
    expected = 30e-9 + fraction * (10e-9 - 30e-9)
    assert model.period(10e-6).delay_s == pytest.approx(expected, rel=1e-9)


def test_dead_time_is_exact_for_a_restart_offset():
    # td = a + q / I is linear in 1 / I, inside the table and under it
    params = ideal()
    currents = np.array([5e-6, 20e-6, 100e-6])
    params["dead_current_a"] = currents
    params["dead_time_s"] = 5e-9 + 50e-15 / currents
    model = Converter(check_parameters(params))
    for current in (2e-6, 10e-6, 70e-6):
        assert model.dead_time(current) == pytest.approx(5e-9 + 50e-15 / current, rel=1e-9)


def test_input_outside_the_block_runs_fails():
    with pytest.raises(ParameterError, match="outside"):
        converter().frequency(200e-6)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------
def test_white_current_noise_gives_known_jitter():
    # sigma_Q^2 = S tr / 2 for a one-sided white density S
    density = 2e-12
    model = converter(density=density)
    period = model.period(10e-6)
    sigma_q = math.sqrt(density ** 2 * period.ramp_s / 2)
    expected = 100 * sigma_q / 10e-6 / period.period_s
    assert model.jitter_pct(10e-6) == pytest.approx(expected, rel=0.01)
    assert converter(density=2 * density).jitter_pct(10e-6) == pytest.approx(2 * expected, rel=0.01)


def test_comparator_noise_over_slope():
    model = converter(comparator=300e-6)
    slope = 10e-6 / CAP
    assert model.jitter(10e-6) == pytest.approx(300e-6 / slope, rel=1e-6)


def test_low_frequency_limit_bounds_flicker_noise():
    density = np.sqrt(1e-22 / FREQUENCY)
    params = ideal()
    params["mirror_noise_a_rthz"] = np.vstack((density, density))
    model = Converter(check_parameters(params))
    assert model.jitter(10e-6, low_frequency=LOW_FREQUENCY_HZ) < model.jitter(10e-6, low_frequency=1.0)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.json"
    save_parameters(ideal(offset=1e-7), path)
    assert Converter(load_parameters(path)).frequency(50e-6) == pytest.approx(converter(offset=1e-7).frequency(50e-6))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        load_parameters(tmp_path / "model_params.json")


def test_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text("trip_level_v = 0.4\n")
    with pytest.raises(ParameterError, match="not JSON"):
        load_parameters(path)


@pytest.mark.parametrize("key", ["trip_level_v", "dead_time_s", "mirror_noise_a_rthz", "corner"])
def test_missing_key_fails(tmp_path, key):
    path = tmp_path / "model_params.json"
    save_parameters(ideal(), path)
    raw = json.loads(path.read_text())
    del raw[key]
    path.write_text(json.dumps(raw))
    with pytest.raises(ParameterError, match=f"missing key {key}"):
        load_parameters(path)


@pytest.mark.parametrize("key, value, message", [
    ("trip_level_v", "0.4 V", "not a number"),
    ("trip_level_v", None, "not a number"),
    ("trip_level_v", True, "not a number"),
    ("trip_level_v", -0.4, "positive"),
    ("delay_s", [1e-9, "fast"], "not a number"),
    ("delay_s", [1e-9], "values for 2 points"),
    ("dead_current_a", [1e-4, 2e-6], "ascending"),
    ("capacitance_f", [[25e-12]], "shape"),
    ("comparator_noise_v", float("nan"), "not finite"),
])
def test_garbled_value_fails(tmp_path, key, value, message):
    path = tmp_path / "model_params.json"
    save_parameters(ideal(), path)
    raw = json.loads(path.read_text())
    raw[key] = value
    path.write_text(json.dumps(raw))
    with pytest.raises(ParameterError, match=message):
        load_parameters(path)


def test_unknown_key_fails():
    params = ideal()
    params["trip_levl_v"] = 0.4
    with pytest.raises(ParameterError, match="unknown key"):
        check_parameters(params)
