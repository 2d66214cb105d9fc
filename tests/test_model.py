# ----------------------------------------------------------------------------
# test_model.py    model against ramps with known answers
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lissome_ramp.model import (LOW_FREQUENCY_HZ, RECORD_LOW_FREQUENCY_HZ, Converter, ParameterError,
                                check_parameters, load_parameters, save_parameters)

CAP = 25e-12
TRIP = 0.4
LEVELS = np.linspace(0.0, 0.44, 45)
INPUTS = np.linspace(1e-6, 110e-6, 110)
FREQUENCY = np.geomspace(1.0, 1e9, 91)
COMPARATOR_FREQUENCY = np.geomspace(1.0, 1e10, 101)
BAND = 80e6


def white_comparator(rms, band=BAND):
    """A flat input density whose integral from LOW_FREQUENCY_HZ to band is rms^2."""
    return np.full(COMPARATOR_FREQUENCY.size, rms / math.sqrt(band - LOW_FREQUENCY_HZ))


def ideal(gain=1.0, offset=0.0, delay=0.0, dead=0.0, level_gain=0.0, density=0.0, comparator=1e-15,
          rz=0.0, top=CAP):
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
        "rz_ohm":               rz,
        "top_capacitance_f":    top,
        "noise_input_a":        np.array([2e-6, 100e-6]),
        "noise_frequency_hz":   FREQUENCY,
        "mirror_noise_a_rthz":  np.full((2, FREQUENCY.size), density),
        "comparator_frequency_hz":  COMPARATOR_FREQUENCY,
        "comparator_input_v_rthz":  white_comparator(comparator),
        "comparator_band_hz":   BAND,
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
    ("comparator_band_hz", float("nan"), "not finite"),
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


# ----------------------------------------------------------------------------
# Rz
# ----------------------------------------------------------------------------
def test_rz_c_is_taken_once_from_the_raw_dead_time():
    # T = C Vth / I + tc + td - Rz Ctop, with Ctop the array behind Rz
    model = converter(delay=6e-9, dead=5.5e-9, rz=500.0, top=24.5e-12)
    for current in (2e-6, 50e-6, 100e-6):
        period = model.period(current)
        assert period.rz_c_s == pytest.approx(500.0 * 24.5e-12)
        assert period.period_s == pytest.approx(CAP * TRIP / current + 6e-9 + 5.5e-9 - 500.0 * 24.5e-12, rel=1e-9)


def test_zero_rz_leaves_the_period_alone():
    assert converter(dead=5e-9, rz=0.0).frequency(50e-6) == pytest.approx(1 / (CAP * TRIP / 50e-6 + 5e-9), rel=1e-9)


# ----------------------------------------------------------------------------
# Range checks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("key, value, message", [
    ("capacitance_f", 0.0, "capacitance_f: every value must be positive"),
    ("capacitance_f", -25e-12, "capacitance_f: every value must be positive"),
    ("capacitance_f", float("nan"), "capacitance_f: holds a value that is not finite"),
    ("top_capacitance_f", 0.0, "top_capacitance_f: every value must be positive"),
    ("top_capacitance_f", 30e-12, "top_capacitance_f: the array behind Rz exceeds"),
    ("rz_ohm", -500.0, "rz_ohm: a resistance cannot be negative"),
    ("rz_ohm", float("nan"), "rz_ohm: holds a value that is not finite"),
    ("rz_ohm", 1e6, "rz_ohm: Rz C is not shorter than a period"),
    ("dead_time_s", [6e-6, 5e-9], "dead_time_s: .* not shorter than a period"),
    ("dead_time_s", [-6e-6, 5e-9], "dead_time_s: .* not shorter than a period"),
    ("delay_s", [-1e-9, 5e-9], "delay_s: a comparator delay cannot be negative"),
    ("comparator_band_hz", 50.0, "comparator_band_hz: must lie above"),
    ("comparator_band_hz", 2e10, "comparator_band_hz: must lie above"),
])
def test_out_of_range_value_fails(key, value, message):
    params = ideal()
    if key == "capacitance_f":
        params[key] = params[key].copy()
        params[key][3, 5] = value
    else:
        params[key] = value
    with pytest.raises(ParameterError, match=message):
        check_parameters(params)


def test_dead_time_just_under_a_period_passes():
    # C Vth / 2 uA is 5 us
    params = ideal()
    params["dead_time_s"] = np.array([4.9e-6, 5e-9])
    check_parameters(params)


@pytest.mark.parametrize("name, key", [("model_params_garbled.json", "dead_time_s"),
                                       ("model_params_out_of_range.json", "rz_ohm")])
def test_project_parameter_files_fail_naming_the_key(name, key):
    path = Path(__file__).parent / "cases" / name
    with pytest.raises(ParameterError, match=rf"{name}: {key}: "):
        load_parameters(path)


def test_project_parameter_files_differ_from_a_good_one_in_one_key():
    # the cases are a valid file with one value spoilt
    for name, key, good in (("model_params_garbled.json", "dead_time_s", [5e-9, 5e-9]),
                            ("model_params_out_of_range.json", "rz_ohm", 500.0)):
        raw = json.loads((Path(__file__).parent / "cases" / name).read_text())
        raw[key] = good
        check_parameters(raw)


# ----------------------------------------------------------------------------
# Noise integrals
# ----------------------------------------------------------------------------
def test_one_sided_white_density_through_a_gate():
    # a one-sided white S over a gate Tg averages to S / (2 Tg), the two-sided
    # S / 2 times the gate's noise bandwidth 1 / Tg; from 1 Hz the window
    # misses the first hertz of it
    density = 3e-12
    model = converter(density=density)
    for gate in (10e-6, 1e-3):
        expected = density ** 2 * (1 / (2 * gate) - RECORD_LOW_FREQUENCY_HZ)
        assert model.gate_current_noise(50e-6, gate) ** 2 == pytest.approx(expected, rel=2e-3)


def test_white_noise_through_the_gate_is_the_random_walk_of_its_ramps():
    # with no dead time, N ramps of sigma_Q^2 = S tr / 2 each give the same
    # count error as the gate's window on the rate
    density = 3e-12
    model = converter(density=density)
    current, gate = 20e-6, 1e-3
    period = model.period(current)
    count = gate / period.period_s
    walk = math.sqrt(count) * model.mirror_jitter(period, low_frequency=RECORD_LOW_FREQUENCY_HZ) / period.period_s
    rate = period.frequency_hz ** 2 * period.ramp_s / period.mean_current_a
    window = gate * rate * model.gate_current_noise(current, gate)
    assert window == pytest.approx(walk, rel=5e-3)


def test_flicker_noise_through_the_gate_matches_a_direct_integral():
    # S = K / f, through sinc^2(pi f Tg) from 1 Hz, against quad
    from scipy.integrate import quad
    k = 1e-20
    params = ideal()
    params["mirror_noise_a_rthz"] = np.vstack([np.sqrt(k / FREQUENCY)] * 2)
    model = Converter(check_parameters(params))
    for gate in (10e-6, 10e-3):
        def integrand(x):
            # x = ln f
            f = math.exp(x)
            return k * np.sinc(f * gate) ** 2
        expected, _ = quad(integrand, 0.0, math.log(1e9), limit=2000)
        assert model.gate_current_noise(10e-6, gate) ** 2 == pytest.approx(expected, rel=0.01)


def test_comparator_noise_is_the_band_integral_of_its_density():
    # a one-sided white 20 nV/sqrt(Hz) from 100 Hz to the band
    params = ideal()
    params["comparator_input_v_rthz"] = np.full(COMPARATOR_FREQUENCY.size, 20e-9)
    model = Converter(check_parameters(params))
    assert model.comparator_noise_v == pytest.approx(20e-9 * math.sqrt(BAND - LOW_FREQUENCY_HZ), rel=1e-6)
    assert model.comparator_floor == pytest.approx((20e-9) ** 2, rel=1e-9)
    assert model.comparator_flicker_gate(1e-3) == pytest.approx(0.0, abs=1e-12)


def test_comparator_flicker_is_its_excess_through_the_gate():
    # 100 nV/sqrt(Hz) to 100 Hz over a 20 nV floor; a 10 us gate passes it whole
    params = ideal()
    excess = np.where(COMPARATOR_FREQUENCY <= 100.0, 100e-9, 0.0)
    params["comparator_input_v_rthz"] = np.sqrt(excess ** 2 + (20e-9) ** 2)
    model = Converter(check_parameters(params))
    # log-log interpolation makes the step's edge between 100 and 125.9 Hz
    low = (100e-9) ** 2 * (100.0 - RECORD_LOW_FREQUENCY_HZ)
    assert low < model.comparator_flicker_gate(10e-6) ** 2 < low * 1.3
