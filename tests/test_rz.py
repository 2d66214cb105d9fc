# ----------------------------------------------------------------------------
# test_rz.py    Rz's I Rz step: dead time on port and top plate, and the period
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lissome_ramp import extract
from lissome_ramp.model import Converter, check_parameters
from lissome_ramp.waveform import rising_edges
from test_extract import HALF, SUPPLY, edge
from test_model import CAP, TRIP, ideal

RZ = 500.0


def loop_with_rz(current, delay, dead, step=0.1e-9):
    """The converter's loop on a C of CAP behind Rz: the top plate ramps at
    I / C from a restart `dead` after each cmp edge, the port stands I Rz
    over it while the array charges, and cmp rises `delay` after the port
    crosses TRIP. Returns the waveforms and the answers."""
    slope = current / CAP
    lift = current * RZ
    # first trip from 0.37 V on the port, then one whole period
    first = (TRIP - 0.37) / slope + delay
    restart = first + dead
    released = restart - 1e-9
    second = restart + (TRIP - lift) / slope + delay
    time = np.arange(0.0, second + 20e-9, step)

    top = np.where(time < first, 0.37 - lift + slope * time, -0.3e-3)
    top = np.where(time >= restart, slope * (time - restart), top)
    top = np.where(time >= second, TRIP - lift + slope * delay, top)
    # the array takes no current while the switch holds it, so the port
    # drops to the top plate then, and lifts by I Rz as it charges
    charging = (time < first) | ((time >= released) & (time < second))
    port = top + np.where(charging, lift, current * 10.0)

    cmp = np.maximum(edge(time, first) * (time < first + 2e-9), edge(time, second))
    rst = np.where((time >= first + 0.5e-9) & (time < released), SUPPLY, 0.0)
    answers = {"dead": restart - first, "period": second - first, "rz_c": RZ * CAP}
    return time, port, top, cmp, rst, answers


@pytest.mark.parametrize("current", [2e-6, 10e-6, 50e-6])
def test_port_dead_time_carries_rz_c_and_top_plate_does_not(current):
    time, port, top, cmp, rst, answers = loop_with_rz(current, 6.5e-9, 5.5e-9)
    raw, _ = extract.dead_time(time, top, cmp, rst, HALF)
    at_port, _ = extract.dead_time(time, port, cmp, rst, HALF)
    assert raw == pytest.approx(answers["dead"], abs=0.1e-9)
    assert at_port == pytest.approx(answers["dead"] - answers["rz_c"], abs=0.1e-9)


def test_port_step_inside_the_fit_band_spoils_the_port_reading():
    # at 100 uA the port restarts at I Rz = 50 mV, inside the 30 to 120 mV
    # band of the restart line, so only the top plate reads the dead time
    time, port, top, cmp, rst, answers = loop_with_rz(100e-6, 6.5e-9, 5.5e-9)
    raw, _ = extract.dead_time(time, top, cmp, rst, HALF)
    at_port, _ = extract.dead_time(time, port, cmp, rst, HALF)
    assert raw == pytest.approx(answers["dead"], abs=0.1e-9)
    assert abs(at_port - (answers["dead"] - answers["rz_c"])) > 0.1e-9


@pytest.mark.parametrize("current", [2e-6, 10e-6, 50e-6, 100e-6])
def test_model_period_from_the_raw_dead_time_and_rz(current):
    delay, dead = 6.5e-9, 5.5e-9
    time, port, top, cmp, rst, answers = loop_with_rz(current, delay, dead)
    raw, _ = extract.dead_time(time, top, cmp, rst, HALF)
    measured_delay, _ = extract.comparator_delay(time, port, cmp, HALF, TRIP)
    params = ideal(delay=measured_delay, dead=raw, rz=RZ, top=CAP)
    period = Converter(check_parameters(params)).period(current)
    edges = rising_edges(time, cmp, HALF)
    assert edges[1] - edges[0] == pytest.approx(answers["period"], abs=1e-12)
    assert period.period_s == pytest.approx(answers["period"], rel=1e-3)


def test_port_dead_time_with_rz_in_the_model_counts_rz_c_twice():
    # the mistake the model must not make: the port's dead time already holds -Rz C
    current = 50e-6
    time, port, top, cmp, rst, answers = loop_with_rz(current, 6.5e-9, 5.5e-9)
    at_port, _ = extract.dead_time(time, port, cmp, rst, HALF)
    twice = Converter(check_parameters(ideal(delay=6.5e-9, dead=at_port, rz=RZ, top=CAP))).period(current)
    assert twice.period_s - answers["period"] == pytest.approx(-RZ * CAP, abs=0.2e-9)
