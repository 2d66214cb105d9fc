# ----------------------------------------------------------------------------
# test_waveform.py    edge times and tables against known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lissome_ramp.waveform import WaveformError, frequency, read_table, rising_edges, window_mean

CASES = Path(__file__).parent / "cases"


def pulse_train(period, width, start, stop, step):
    time = np.arange(0, stop, step)
    phase = np.mod(time - start, period)
    value = np.where((time >= start) & (phase < width), 1.4, 0.0)
    return time, value


def test_rising_edges_of_a_pulse_train():
    time, value = pulse_train(100e-9, 20e-9, 30e-9, 1e-6, 0.1e-9)
    edges = rising_edges(time, value, 0.7)
    assert edges.size == 10
    # rising, not falling: the first edge is at the start, not 20 ns after it
    assert edges[0] == pytest.approx(30e-9, abs=0.1e-9)
    assert frequency(edges) == pytest.approx(10e6, rel=1e-3)


def test_edges_interpolate_between_samples():
    edges = rising_edges([0, 1, 2, 3], [0, 0.2, 1.0, 1.0], 0.6)
    assert edges == pytest.approx([1.5])


def test_frequency_of_unequal_periods_is_their_mean():
    assert frequency([0, 1, 4]) == pytest.approx(0.5)
    assert frequency([0, 3, 4]) == pytest.approx(0.5)


def test_frequency_needs_two_edges():
    with pytest.raises(WaveformError):
        frequency([1e-6])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert window_mean(time, 2 * time, 2, 6) == pytest.approx(8.0)
    with pytest.raises(WaveformError):
        window_mean(time, time, 5, 11)


def test_read_table_case():
    table = read_table(CASES / "table_good.dat", ("time", "fout", "iin"))
    assert table["time"][-1] == pytest.approx(3e-9)
    assert table["fout"][2] == pytest.approx(1.4)
    assert table["iin"][0] == pytest.approx(5e-5)


@pytest.mark.parametrize(
    "name, message",
    [
        ("table_garbled.dat", "not a number"),
        ("table_short_row.dat", "fields"),
        ("table_no_header.dat", "no column"),
        ("table_backwards.dat", "backwards"),
        ("absent.dat", "missing"),
    ],
)
def test_read_table_rejects_bad_input(name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / name, ("time", "fout", "iin"))


def test_read_table_rejects_an_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_table(tmp_path / "empty.dat", ("time",))
