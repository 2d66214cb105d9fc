# ----------------------------------------------------------------------------
# test_records.py    linearity and dynamic-range records on ideal ramps
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from lissome_ramp import records
from lissome_ramp.model import Converter, check_parameters
from test_model import CAP, COMPARATOR_FREQUENCY, FREQUENCY, TRIP, ideal

INPUTS = np.linspace(0.1e-6, 110e-6, 1100)


def model(offset=0.0, comparator=1e-15, dead=0.0, mirror=None, comparator_density=None):
    params = ideal(offset=offset, comparator=comparator, dead=dead)
    params["ramp_input_a"] = INPUTS
    params["cap_input_a"] = INPUTS
    levels = params["ramp_level_v"]
    params["ramp_current_a"] = np.tile(INPUTS + offset, (levels.size, 1))
    params["capacitance_f"] = np.full((levels.size, INPUTS.size), CAP)
    if mirror is not None:
        params["mirror_noise_a_rthz"] = np.vstack([mirror, mirror])
    if comparator_density is not None:
        params["comparator_input_v_rthz"] = comparator_density
    return Converter(check_parameters(params))


def test_ideal_ramp_is_linear():
    _, frequency, residual, deviation = records.linearity(model(), points=200)
    assert np.max(np.abs(residual)) < 1e-9
    assert deviation < 1e-9
    assert frequency[-1] == pytest.approx(100e-6 / (CAP * TRIP), rel=1e-9)


def test_dead_time_bow_matches_its_estimate():
    # a fixed dead time leaves a residual near (I Td / Q) / 6 of full scale
    dead = 7e-9
    _, _, residual, _ = records.linearity(model(dead=dead), points=400)
    estimate = 100 * (100e-6 * dead / (CAP * TRIP)) / 6
    assert np.max(np.abs(residual)) == pytest.approx(estimate, rel=0.25)


def test_lowest_tracking_input_for_a_known_offset():
    # f/I = (1 + I0 / I) / (C Vth) is 10% over its 20 uA value at
    # I = I0 / (1.1 (1 + I0 / 20 uA) - 1)
    offset = 0.1e-6
    expected = offset / (1.1 * (1 + offset / 20e-6) - 1)
    assert records.lowest_tracking_input(model(offset=offset), points=2000) == pytest.approx(expected, rel=0.01)


def test_negative_offset_tracks_from_the_other_side():
    offset = -0.1e-6
    expected = -offset / (1 - 0.9 * (1 + offset / 20e-6))
    assert records.lowest_tracking_input(model(offset=offset), points=2000) == pytest.approx(expected, rel=0.01)


def test_quantisation_alone_sets_the_resolution():
    converter = model()
    gate = 1e-3
    resolution = records.input_resolution(converter, np.array([10e-6, 50e-6]), gate)
    expected = math.sqrt(1 / 12) * CAP * TRIP / gate
    assert resolution == pytest.approx([expected, expected], rel=1e-3)


def test_count_noise_adds_the_random_walk():
    assert records.count_noise(0, 0.01) == pytest.approx(math.sqrt(1 / 12))
    assert records.count_noise(10000, 0.01) == pytest.approx(math.sqrt(1 / 12 + 1.0))


def test_worst_resolution_is_taken_in_either_order():
    # comparator noise over slope weighs most at the lowest input
    converter = model(comparator=1e-3)
    currents = np.array([2e-6, 100e-6])
    forward = records.input_resolution(converter, currents, 1e-3)
    backward = records.input_resolution(converter, currents[::-1], 1e-3)
    assert forward[0] != pytest.approx(forward[1], rel=0.01)
    assert max(forward) == max(backward)
    rows = records.dynamic_range(converter)
    worst = max(records.input_resolution(converter, np.geomspace(*records.SPAN_A, records.RANGE_POINTS), 10e-6))
    assert rows[0][2] == pytest.approx(worst)


def test_missing_parameter_file_fails(tmp_path, capsys):
    status = records.main(["linearity", str(tmp_path / "out.txt"), str(tmp_path / "model_params.json")])
    assert status == 1
    assert "no parameter file" in capsys.readouterr().err


def test_count_noise_adds_the_correlated_rate_error():
    assert records.count_noise(10000, 0.01, 2.0) == pytest.approx(math.sqrt(1 / 12 + 1.0 + 4.0))


def test_flicker_of_the_mirror_is_taken_through_the_gate():
    # unit gain and no delays: the rate error in input terms is the mirror's
    # current noise averaged over the gate, so 1/f noise sets a floor that
    # falls only with the log of the gate time
    k = 1e-20
    converter = model(mirror=np.sqrt(k / FREQUENCY))
    current = np.array([50e-6])
    for gate in (1e-4, 1e-2):
        quantisation = math.sqrt(1 / 12) * CAP * TRIP / gate
        expected = math.hypot(quantisation, converter.gate_current_noise(50e-6, gate))
        assert records.input_resolution(converter, current, gate)[0] == pytest.approx(expected, rel=1e-3)
    # integral of sin^2(x) / x^3 from e up is ln(1 / e) + 3/2 - gamma - ln 2
    # for small e, here e = pi Tg f_low
    constant = 1.5 - 0.5772157 - math.log(2)
    for gate in (1e-4, 1e-2):
        expected = k * (math.log(1 / (math.pi * gate * 1.0)) + constant)
        assert converter.gate_current_noise(50e-6, gate) ** 2 == pytest.approx(expected, rel=0.01)


def test_white_mirror_noise_falls_as_the_square_root_of_the_gate():
    density = 3e-12
    converter = model(mirror=np.full(FREQUENCY.size, density))
    current = np.array([50e-6])
    short = records.input_resolution(converter, current, 1e-3)[0] ** 2 - (math.sqrt(1 / 12) * CAP * TRIP / 1e-3) ** 2
    long = records.input_resolution(converter, current, 1e-2)[0] ** 2 - (math.sqrt(1 / 12) * CAP * TRIP / 1e-2) ** 2
    assert short == pytest.approx(density ** 2 / 2e-3, rel=0.01)
    assert long == pytest.approx(density ** 2 / 2e-2, rel=0.02)


def test_comparator_flicker_moves_the_rate_by_its_share_of_the_trip_level():
    # a slow threshold error v changes f by v / Vth, an input error of I v / Vth
    floor = 20e-9
    excess = np.where(COMPARATOR_FREQUENCY <= 10.0, 10e-6, 0.0)
    converter = model(comparator_density=np.sqrt(excess ** 2 + floor ** 2))
    flicker = converter.comparator_flicker_gate(1e-2)
    assert flicker > 0
    current = np.array([100e-6])
    gate = 1e-2
    count = 100e-6 / (CAP * TRIP) * gate
    walk = math.sqrt(count) * converter.comparator_noise_v / (100e-6 / CAP) * 100e-6 / (CAP * TRIP)
    quantisation = math.hypot(math.sqrt(1 / 12), walk) * CAP * TRIP / gate
    expected = math.hypot(quantisation, 100e-6 * flicker / TRIP)
    assert records.input_resolution(converter, current, gate)[0] == pytest.approx(expected, rel=1e-3)
