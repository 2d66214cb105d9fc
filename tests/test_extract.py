# ----------------------------------------------------------------------------
# test_extract.py    parameter extraction on synthetic ramps
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lissome_ramp import extract
from lissome_ramp.extract import ExtractError

SUPPLY = 1.4
HALF = 0.7
TRIP = 0.399
EDGE = 1e-9


def edge(time, at, rising=True):
    """A linear 0-to-supply edge centred on `at`, EDGE wide."""
    value = np.clip((time - at) / EDGE + 0.5, 0.0, 1.0) * SUPPLY
    return value if rising else SUPPLY - value


def loop(slope, delay, restart_mv=-2.0, step=0.1e-9):
    """Ramp from 0.37 V through two trips, with the ramp's line after the
    reset crossing 0 V at a known time. Returns waveforms and the answers."""
    first = (TRIP - 0.37) / slope + delay
    released = first + 5e-9
    restart = released - restart_mv * 1e-3 / slope
    second = restart + TRIP / slope + delay
    time = np.arange(0.0, second + 20e-9, step)

    ramp = np.where(time < first, 0.37 + slope * time, restart_mv * 1e-3)
    ramp = np.where(time >= released, slope * (time - restart), ramp)
    ramp = np.where(time >= second, TRIP + slope * delay, ramp)

    cmp = np.maximum(edge(time, first) * (time < first + 2e-9), edge(time, second))
    rst = np.where((time >= first + 0.5e-9) & (time < released), SUPPLY, 0.0)
    answers = {"delay": delay, "dead": restart - first, "slope": slope}
    return time, ramp, cmp, rst, answers


@pytest.mark.parametrize("slope, delay", [(2e6, 6.5e-9), (0.08e6, 12e-9), (4e6, 3e-9)])
def test_delay_and_slope_on_a_known_ramp(slope, delay):
    time, ramp, cmp, _, answers = loop(slope, delay)
    measured, measured_slope = extract.comparator_delay(time, ramp, cmp, HALF, TRIP)
    assert measured == pytest.approx(answers["delay"], abs=1e-12)
    assert measured_slope == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("slope, restart_mv", [(2e6, -2.0), (0.2e6, -2.0), (2e6, 1.5)])
def test_dead_time_counts_the_restart_offset(slope, restart_mv):
    time, ramp, cmp, rst, answers = loop(slope, 6e-9, restart_mv)
    dead, fitted = extract.dead_time(time, ramp, cmp, rst, HALF)
    assert dead == pytest.approx(answers["dead"], abs=1e-12)
    assert fitted == pytest.approx(slope, rel=1e-6)


def test_dead_time_sign_follows_the_offset():
    time, ramp, cmp, rst, _ = loop(2e6, 6e-9, -2.0)
    low, _ = extract.dead_time(time, ramp, cmp, rst, HALF)
    time, ramp, cmp, rst, _ = loop(2e6, 6e-9, 2.0)
    high, _ = extract.dead_time(time, ramp, cmp, rst, HALF)
    # a ramp restarting 2 mV under ground loses 1 ns at 2 V/us; 2 mV over gains 1 ns
    assert low - high == pytest.approx(2e-9, abs=1e-12)


def test_trip_level_survives_a_reset_between_two_samples():
    # the ramp drops in one 0.5 ns sample right after cmp rises
    slope, fired = 0.02e6, 1.45e-6
    time = np.arange(0.0, 1.6e-6, 0.5e-9)
    ramp = np.where(time <= fired + 0.2e-9, 0.37 + slope * time, 0.0)
    cmp = edge(time, fired)
    level = extract.trip_level(time, ramp, cmp, HALF, 50e-9)
    assert level == pytest.approx(0.37 + slope * fired, abs=1e-9)


def test_no_trip_fails():
    time = np.linspace(0.0, 1e-6, 100)
    with pytest.raises(ExtractError, match="never rises"):
        extract.trip_level(time, 0.37 + 0 * time, 0 * time, HALF, 50e-9)


def test_one_trip_gives_no_delay():
    time, ramp, cmp, _, _ = loop(2e6, 6e-9)
    cut = time < time[-1] - 30e-9 - TRIP / 2e6
    with pytest.raises(ExtractError, match="rises 1 times"):
        extract.comparator_delay(time[cut], ramp[cut], cmp[cut], HALF, TRIP)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("1meg", 1e6), ("2.5E-11", 2.5e-11), ("-3m", -3e-3), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert extract.si_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "2uu", "1.2.3"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ExtractError, match="not a number"):
        extract.si_number(text)


def table(level, pin, out):
    return {"pin": np.asarray(pin), "iout": np.asarray(out), "level": np.full(len(pin), level)}


def test_current_table_shares_one_input_grid():
    low = table(0.0, [1e-6, 2e-6, 3e-6], [0.9e-6, 1.9e-6, 2.9e-6])
    high = table(0.2, [1.005e-6, 2.005e-6, 3.005e-6], [1.0e-6, 2.0e-6, 3.0e-6])
    levels, grid, rows = extract.current_table([high, low])
    assert list(levels) == [0.0, 0.2]
    assert list(grid) == [1e-6, 2e-6, 3e-6]
    assert rows[1][1] == pytest.approx(1.995e-6, rel=1e-9)
    assert rows[0][1] == pytest.approx(1.9e-6)


def test_current_table_with_one_level_fails():
    with pytest.raises(ExtractError, match="two ramp levels"):
        extract.current_table([table(0.1, [1e-6, 2e-6], [1e-6, 2e-6])])


def test_current_table_short_sweep_fails():
    full = table(0.0, [1e-6, 2e-6, 3e-6], [1e-6, 2e-6, 3e-6])
    short = table(0.2, [1e-6, 2e-6], [1e-6, 2e-6])
    with pytest.raises(ExtractError, match="does not cover"):
        extract.current_table([full, short])


RZ = 500.0


def cap_line(current, level, frequency, top, port, rz=RZ, conductance=0.0):
    """One ramp_cap.txt line for a port capacitance and an array behind Rz,
    1 V on the port, from the circuit's own admittances."""
    omega = 2 * np.pi * frequency
    vtop = 1.0 / (1.0 + 1j * omega * rz * top)
    iport = conductance + 1j * omega * port + 1j * omega * top * vtop
    fields = (iport.real, iport.imag, vtop.real, vtop.imag)
    return f"{current:g} {level:g} {frequency:g} " + " ".join(f"{value:.12e}" for value in fields) + "\n"


def test_capacitance_table_splits_port_and_top_plate(tmp_path):
    # near 1/tr, w Rz Ctop reaches 0.8, where the port's admittance alone
    # reads 60% of C, and a mirror conductance must not count as capacitance
    path = tmp_path / "ramp_cap.txt"
    lines = [cap_line(2e-6, 0.0, 2e5, 24.8e-12, 0.45e-12), cap_line(2e-6, 0.2, 2e5, 24.7e-12, 0.40e-12),
             cap_line(1e-4, 0.0, 1e7, 24.8e-12, 0.50e-12, conductance=5e-6),
             cap_line(1e-4, 0.2, 1e7, 24.7e-12, 0.48e-12, conductance=5e-6)]
    path.write_text("".join(lines))
    levels, inputs, caps, tops = extract.capacitance_table(path, RZ)
    assert list(levels) == [0.0, 0.2]
    assert list(inputs) == [2e-6, 1e-4]
    assert caps[0][0] == pytest.approx(25.25e-12, rel=1e-9)
    assert caps[1][1] == pytest.approx(25.18e-12, rel=1e-9)
    assert tops[1][1] == pytest.approx(24.7e-12, rel=1e-9)
    assert tops[0][1] == pytest.approx(24.8e-12, rel=1e-9)


def test_capacitance_table_without_rz_in_the_cell(tmp_path):
    # Rz of 1 mOhm: the top plate follows the port, C is the whole admittance
    path = tmp_path / "ramp_cap.txt"
    path.write_text("".join(cap_line(current, level, 1e5, 25e-12, 0.5e-12, rz=1e-3)
                            for current in (2e-6, 5e-5) for level in (0.0, 0.2)))
    _, _, caps, _ = extract.capacitance_table(path, 1e-3)
    assert caps == pytest.approx(np.full((2, 2), 25.5e-12), rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("2e-06 0 1e5 0 1.6e-5 1 -0.004\n2e-06 0.2 1e5 0 1.6e-5\n", "expected input, level, frequency"),
    ("2e-06 0 1e5 0 1.6e-5 1 -0.004\n2e-06 0.2 1e5 0 x 1 -0.004\n", "not a number"),
    ("2e-06 0 1e5 0 -1.6e-5 1 0.004\n", "not positive"),
    ("2e-06 0 0 0 1.6e-5 1 -0.004\n", "frequency 0.0 is not positive"),
])
def test_garbled_capacitance_table_fails(tmp_path, text, message):
    path = tmp_path / "ramp_cap.txt"
    path.write_text(text)
    with pytest.raises(ExtractError, match=message):
        extract.capacitance_table(path, RZ)


def test_capacitance_table_with_a_hole_fails(tmp_path):
    path = tmp_path / "ramp_cap.txt"
    path.write_text(cap_line(2e-6, 0.0, 2e5, 25e-12, 0.4e-12) + cap_line(2e-6, 0.2, 2e5, 25e-12, 0.4e-12)
                    + cap_line(5e-5, 0.0, 5e6, 25e-12, 0.4e-12))
    with pytest.raises(ExtractError, match="no capacitance"):
        extract.capacitance_table(path, RZ)


def test_capacitance_table_needs_a_positive_rz(tmp_path):
    path = tmp_path / "ramp_cap.txt"
    path.write_text(cap_line(2e-6, 0.0, 2e5, 25e-12, 0.4e-12))
    with pytest.raises(ExtractError, match="positive Rz"):
        extract.capacitance_table(path, 0.0)


def test_missing_capacitance_table_fails(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extract.capacitance_table(tmp_path / "ramp_cap.txt", RZ)


def test_named_values(tmp_path):
    path = tmp_path / "integrator_rz.txt"
    path.write_text("rz_ohm 503.237\nron_ohm 11.6\n")
    assert extract.named_values(path, ("rz_ohm",)) == {"rz_ohm": pytest.approx(503.237)}
    with pytest.raises(ExtractError, match="no roff_ohm"):
        extract.named_values(path, ("rz_ohm", "roff_ohm"))
    path.write_text("rz_ohm 503 ohm\n")
    with pytest.raises(ExtractError, match="a name and a number"):
        extract.named_values(path, ("rz_ohm",))
    path.write_text("rz_ohm nan\n")
    with pytest.raises(ExtractError, match="not a number"):
        extract.named_values(path, ("rz_ohm",))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_white_input_noise_rms():
    frequency = np.geomspace(10.0, 1e9, 81)
    gain = 4.0
    output = np.full_like(frequency, 40e-9)
    rms = extract.input_noise_rms(frequency, output, output / gain, 100.0)
    assert rms == pytest.approx(40e-9 * np.sqrt(1e9 - 100.0) / gain, rel=1e-9)


def test_resistor_share_skips_sub_terms():
    header = ["frequency", "onoise_spectrum", "onoise_r.xmir.x8.x0.rbody", "onoise_r.xmir.x8.x0.rbody_thermal",
              "onoise.m.xmir.x3.msky130_fd_pr__pfet_01v8"]
    row = [1e6, 5e-12, 3e-12, 3e-12, 4e-12]
    assert extract.resistor_noise_share(header, row, "onoise_r.xmir.") == pytest.approx(9 / 25)


def test_silent_resistors_are_reported_as_zero_and_absent_ones_fail():
    header = ["frequency", "onoise_spectrum", "onoise_r.xmir.x8.x0.rbody"]
    assert extract.resistor_noise_share(header, [1e6, 5e-12, 0.0], "onoise_r.xmir.") == 0.0
    with pytest.raises(ExtractError, match="no resistor noise sources"):
        extract.resistor_noise_share(header, [1e6, 5e-12, 0.0], "onoise_r.xcmp.")


# ----------------------------------------------------------------------------
# Comparator band
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pole", [3e6, 83e6, 1.7e9])
def test_follow_band_of_a_single_pole(pole):
    frequency = np.geomspace(1.0, 1e10, 101)
    gain = 3.9 / np.sqrt(1 + (frequency / pole) ** 2)
    density = np.full_like(frequency, 2e-8)
    band = extract.follow_band(frequency, gain * density, density)
    # log interpolation over a tenth of a decade
    assert band == pytest.approx(pole, rel=0.01)


def test_follow_band_needs_a_falling_gain():
    frequency = np.geomspace(1.0, 1e10, 101)
    density = np.full_like(frequency, 2e-8)
    with pytest.raises(ExtractError, match="never falls"):
        extract.follow_band(frequency, 3.9 * density, density)
