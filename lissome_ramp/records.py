# ----------------------------------------------------------------------------
# records.py    long linearity and dynamic-range records from the model
# ----------------------------------------------------------------------------
"""Usage: python3 -m lissome_ramp.records {linearity,dynamic-range} OUTPUT PARAMS...

Each PARAMS is the model_params.json of one corner's model bench run. The
record is printed and written to OUTPUT as a table; linearity also writes
OUTPUT with .csv for its 1000-point residual curves.
"""
import math
import sys
from pathlib import Path

import numpy as np

from .figures import FigureError, fit_residual_pct
from .model import Converter, NoRamp, ParameterError, load_parameters

LINEARITY_POINTS = 1000
SPAN_A = (2e-6, 100e-6)
REFERENCE_A = 20e-6
GATE_TIMES_S = (10e-6, 100e-6, 1e-3, 10e-3)
RANGE_POINTS = 40
FI_TOLERANCE = 0.10


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def linearity(converter, points=LINEARITY_POINTS):
    """Transfer curve over the span, its residual from the best-fit line in %
    of full scale, and the worst f/I deviation from 2 to 20 uA."""
    currents = np.linspace(*SPAN_A, points)
    frequency = converter.transfer(currents)
    _, _, residual = fit_residual_pct(currents, frequency)
    reference = converter.frequency(REFERENCE_A) / REFERENCE_A
    low = currents <= REFERENCE_A
    deviation = 100.0 * np.max(np.abs(frequency[low] / currents[low] / reference - 1.0))
    return currents, frequency, residual, deviation


# ----------------------------------------------------------------------------
# Dynamic range
# ----------------------------------------------------------------------------
def count_noise(count, jitter_fraction, correlated=0.0):
    """rms error of a pulse count over one gate, in counts.

    Quantisation adds 1/sqrt(12). Errors that are new at each period (the
    comparator's noise at each trip, jitter_fraction of a period each) add as a
    random walk, so the last pulse before the gate edge moves by sqrt(N)
    sigma_T. Slow noise that is shared by neighbouring periods (the mirror's
    current noise and the comparator's flicker) moves the rate itself, and
    `correlated` is its error in counts over the gate.
    """
    return np.sqrt(1.0 / 12.0 + count * jitter_fraction ** 2 + correlated ** 2)


def count_terms(converter, currents):
    """Per input: frequency, its slope df/dI, the comparator's jitter vn / s
    as a share of the period, the rate's slope against the ramp-averaged
    output current, df/dIbar = f^2 tr / Ibar, and against the trip level,
    df/dVth = -f^2 / s. None of them depends on the gate time.

    vn over its band is taken as new at each trip. Its flicker share is
    counted again through the gate's window, so the comparator is, if
    anything, counted high."""
    trip_noise = converter.comparator_noise_v
    frequency, gain, fraction, rate_current, rate_level = [], [], [], [], []
    for current in currents:
        step = 1e-3 * current
        period = converter.period(current)
        f = period.frequency_hz
        frequency.append(f)
        gain.append((converter.frequency(current + step) - converter.frequency(current - step)) / (2 * step))
        fraction.append(trip_noise / period.slope_v_per_s / period.period_s)
        rate_current.append(f ** 2 * period.ramp_s / period.mean_current_a)
        rate_level.append(f ** 2 / period.slope_v_per_s)
    return tuple(np.array(column) for column in (frequency, gain, fraction, rate_current, rate_level))


def resolution(converter, currents, terms, gate_time):
    """rms input error of a count over one gate at each input, in A.

    The mirror's output current noise seen through the gate's window,
    sigma_I^2 = integral of S_I(f) sinc^2(pi f Tg) df, moves the count by
    Tg df/dIbar sigma_I; the comparator's flicker through the same window
    moves it by Tg df/dVth sigma_v.
    """
    frequency, gain, fraction, rate_current, rate_level = terms
    flicker = converter.comparator_flicker_gate(gate_time)
    mirror = np.array([converter.gate_current_noise(current, gate_time) for current in currents])
    correlated = gate_time * np.hypot(rate_current * mirror, rate_level * flicker)
    return count_noise(frequency * gate_time, fraction, correlated) / (gain * gate_time)


def input_resolution(converter, currents, gate_time):
    return resolution(converter, currents, count_terms(converter, currents), gate_time)


def lowest_tracking_input(converter, tolerance=FI_TOLERANCE, points=400):
    """Smallest input from which f/I stays within tolerance of its 20 uA value
    all the way up to 20 uA; None if even 20 uA's neighbours miss it."""
    floor = converter.params["ramp_input_a"][0]
    currents = np.geomspace(floor, REFERENCE_A, points)
    reference = converter.frequency(REFERENCE_A) / REFERENCE_A
    inside = np.array([_tracks(converter, current, reference, tolerance) for current in currents])
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return currents[0] if outside.size == 0 else currents[outside[-1] + 1]


def _tracks(converter, current, reference, tolerance):
    try:
        return abs(converter.frequency(current) / current / reference - 1.0) <= tolerance
    except NoRamp:
        return False


def dynamic_range(converter):
    currents = np.geomspace(*SPAN_A, RANGE_POINTS)
    terms = count_terms(converter, currents)
    full_scale = converter.frequency(SPAN_A[1])
    rows = []
    for gate in GATE_TIMES_S:
        worst = np.max(resolution(converter, currents, terms, gate))
        rows.append((gate, full_scale * gate, worst,
                     20.0 * np.log10((SPAN_A[1] - SPAN_A[0]) / worst)))
    return rows


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
GENERATED = "# Generated by lissome_ramp.records ({}) from the model bench's parameter files; model figures"


def write_linearity(converters, output):
    lines = [GENERATED.format("make linearity"), f"# {LINEARITY_POINTS} points from 2 to 100 uA", "corner          full_scale_mhz  nl_pct   fi_dev_2_20u_pct"]
    curves = []
    for corner, converter in converters:
        currents, frequency, residual, deviation = linearity(converter)
        lines.append(f"{corner:<15} {frequency[-1] / 1e6:>14.4f}  {np.max(np.abs(residual)):>6.3f}   {deviation:>6.3f}")
        curves.append((corner, currents, residual))
    text = "\n".join(lines) + "\n"
    output.write_text(text)
    with open(output.with_suffix(".csv"), "w") as table:
        table.write("input_ua," + ",".join(f"residual_{corner}_pct" for corner, _, _ in curves) + "\n")
        for index, current in enumerate(curves[0][1]):
            table.write(f"{current * 1e6:.5f}," + ",".join(f"{curve[2][index]:.5f}" for curve in curves) + "\n")
    return text


def write_dynamic_range(converters, output):
    lines = [GENERATED.format("make dynamic-range"),
             "# resolution: worst rms input error of one gate's count: quantisation, the comparator's noise as",
             "# independent trips, and the mirror's current noise and the comparator's flicker through the gate's",
             "# sinc^2 window from 1 Hz (.noise densities)",
             "# lowest_fi10_ua: smallest input from which f/I stays within 10% of its 20 uA value",
             "corner          gate_s    fs_count    resolution_na  range_db  lowest_fi10_ua"]
    for corner, converter in converters:
        lowest = lowest_tracking_input(converter)
        lowest_text = "none" if lowest is None else f"{lowest * 1e6:.3f}"
        for gate, count, worst, decibels in dynamic_range(converter):
            lines.append(f"{corner:<15} {gate:<9.0e} {count:>10.0f}  {worst * 1e9:>13.3f}  {decibels:>8.2f}  {lowest_text:>14}")
    text = "\n".join(lines) + "\n"
    output.write_text(text)
    return text


RECORDS = {"linearity": write_linearity, "dynamic-range": write_dynamic_range}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] not in RECORDS:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    output = Path(argv[1])
    try:
        converters = []
        for path in argv[2:]:
            params = load_parameters(path)
            converters.append((params["corner"], Converter(params)))
        output.parent.mkdir(parents=True, exist_ok=True)
        print(RECORDS[argv[0]](converters, output), end="")
    except (ParameterError, FigureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
