# ----------------------------------------------------------------------------
# spread.py    full-scale spread over mismatch samples and its terms
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from .extract import ExtractError, falling_edges, line_fit
from .waveform import rising_edges

SPREAD_UA = (100, 50, 20)
CASES = ("", "_bypass")

# top-plate band of the restart line, as in the model's dead time
RESTART_BAND_V = (0.03, 0.12)
# share of each ramp before the trip that the trip lines are fitted over
TRIP_WINDOW = 0.2


class SpreadError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Terms of one run
# ----------------------------------------------------------------------------
def restart(time, top, start, stop):
    """Zero crossing of the line fitted to the top plate over the restart band."""
    mask = (time > start) & (time < stop) & (top >= RESTART_BAND_V[0]) & (top <= RESTART_BAND_V[1])
    slope, offset = line_fit(time, top, mask, "top plate after the reset")
    if slope <= 0:
        raise ExtractError("the top plate does not rise after the reset")
    return -offset / slope


def period_terms(table):
    """Mean terms of the whole periods of one run, between restarts.

    Each period runs from one restart of the top plate to the next. With the
    trip level V on the port at the cmp edge, the I Rz step dV there, the
    top plate's mean slope s from its restart to the edge and the dead time
    td from the edge to the next restart, the period is exactly
    (V - dV) / s + td.
    """
    time, top, ramp = table["time"], table["top"], table["ramp"]
    half = 0.5 * np.max(table["supply"])
    edges = rising_edges(time, table["cmp"], half)
    released = falling_edges(time, table["rst"], half)

    # The run may end inside the last reset or before its restart band, so
    # that trip is dropped; any other trip must restart.
    restarts, falls = [], []
    for index, edge in enumerate(edges):
        last = index + 1 == edges.size
        after = released[released > edge]
        if after.size == 0:
            if last:
                edges = edges[:-1]
                break
            raise ExtractError(f"rst does not fall after trip {index + 1}")
        later = time[-1] if last else edges[index + 1]
        try:
            restarts.append(restart(time, top, after[0], later))
        except ExtractError:
            if last:
                edges = edges[:-1]
                break
            raise
        falls.append(after[0])
    if edges.size < 3:
        raise ExtractError(f"{edges.size} trips with a restart after them, the terms need three")

    rows = []
    for index in range(1, edges.size):
        edge, begun = edges[index], restarts[index - 1]
        window = (time >= edge - TRIP_WINDOW * (edge - begun)) & (time < edge)
        port_slope, port_offset = line_fit(time, ramp, window, "port before the trip")
        top_slope, top_offset = line_fit(time, top, window, "top plate before the trip")
        trip = port_slope * edge + port_offset
        step = trip - (top_slope * edge + top_offset)
        slope = (trip - step) / (edge - begun)
        rows.append((restarts[index] - begun, trip, step, slope, step / top_slope, restarts[index] - edge,
                     falls[index] - edge, restarts[index] - falls[index]))
    period, trip, step, slope, rzc, dead, oneshot, again = np.mean(np.array(rows), axis=0)
    return {
        "period_ns": period * 1e9,
        "trip_mv": trip * 1e3,
        "step_mv": step * 1e3,
        "slope_v_per_us": slope * 1e-6,
        "rzc_ns": rzc * 1e9,
        "dead_ns": dead * 1e9,
        "oneshot_ns": oneshot * 1e9,
        "restart_ns": again * 1e9,
    }


# ----------------------------------------------------------------------------
# Figures over samples
# ----------------------------------------------------------------------------
def read_log(path):
    """Figures of one run's post.log, each line `name = number`."""
    if not path.is_file():
        raise SpreadError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SpreadError(f"{path}:{number}: not a figure: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpreadError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise SpreadError(f"{path}:{number}: not finite")
        figures[match.group(1)] = value
    if not figures:
        raise SpreadError(f"{path}: no figures")
    return figures


def read_figures(folder):
    """Figures of every run under a bench's folder of a signoff sim, keyed by
    run name (the corner, with its sample or its --at values)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no run folder")
    runs = {run.name: read_log(run / "post.log") for run in sorted(folder.iterdir()) if run.is_dir()}
    if not runs:
        raise SpreadError(f"{folder}: no runs")
    return runs


def by_corner(runs):
    """Runs grouped by corner, each corner's samples in sample order."""
    corners = {}
    for name, figures in runs.items():
        match = re.fullmatch(r"(.+)_sample_(\d+)", name)
        if not match:
            raise SpreadError(f"run {name} is not a mismatch sample")
        corners.setdefault(match.group(1), []).append((int(match.group(2)), figures))
    return {corner: [figures for _, figures in sorted(samples)] for corner, samples in corners.items()}


def column(samples, name):
    values = []
    for index, figures in enumerate(samples, start=1):
        if name not in figures:
            raise SpreadError(f"sample {index} has no figure {name}")
        values.append(figures[name])
    return np.array(values)


def statistics(values):
    """Mean, sigma in % of the mean, least and largest value."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SpreadError(f"{values.size} samples, a sigma needs two")
    mean = np.mean(values)
    return mean, 100.0 * np.std(values, ddof=1) / mean, np.min(values), np.max(values)


def attribution(samples, current, case=""):
    """Each term's part of the period's spread at one input, in % of the mean period.

    Returns (name, sigma in %, share of the period's variance) for the
    mirror (ramp slope), the comparator (trip level), Rz (I Rz step), the
    one-shot and the switch's restart, and what is left. The shares are
    covariances with the period, so they add up to one.
    """
    def get(name):
        return column(samples, f"{name}_{current}u{case}")

    # mV over V/us gives ns
    period, trip, step, inverse = get("period_ns"), get("trip_mv"), get("step_mv"), 1.0 / get("slope_v_per_us")
    parts = {
        "mirror": (np.mean(trip) - np.mean(step)) * (inverse - np.mean(inverse)),
        "comparator": np.mean(inverse) * (trip - np.mean(trip)),
        "rz": -np.mean(inverse) * (step - np.mean(step)),
        "oneshot": get("oneshot_ns") - np.mean(get("oneshot_ns")),
        "restart": get("restart_ns") - np.mean(get("restart_ns")),
    }
    change = period - np.mean(period)
    parts["rest"] = change - sum(parts.values())
    variance = np.var(change, ddof=1)
    if variance <= 0:
        raise SpreadError(f"the period at {current} uA does not vary over the samples")
    scale = 100.0 / np.mean(period)
    return [(name, scale * np.std(part, ddof=1), np.cov(part, change)[0, 1] / variance)
            for name, part in parts.items()]


def summary(folder, attribute=False):
    corners = by_corner(read_figures(folder))
    print(f"{'corner':<10} {'input':>6} {'case':<7} {'samples':>7} {'mean, MHz':>10} {'sigma, %':>9} "
          f"{'least, MHz':>11} {'largest, MHz':>13}")
    for corner, samples in corners.items():
        for case in CASES:
            for current in SPREAD_UA:
                mean, sigma, least, largest = statistics(column(samples, f"f_{current}u{case}_mhz"))
                label = "bypass" if case else "rz"
                print(f"{corner:<10} {current:>4}uA {label:<7} {len(samples):>7} {mean:>10.4f} {sigma:>9.3f} "
                      f"{least:>11.4f} {largest:>13.4f}")
    if not attribute:
        return
    print()
    print(f"{'corner':<10} {'input':>6} {'case':<7} {'term':<11} {'sigma, % of T':>14} {'share':>7}")
    for corner, samples in corners.items():
        for case in CASES:
            for current in SPREAD_UA:
                label = "bypass" if case else "rz"
                for name, sigma, share in attribution(samples, current, case):
                    print(f"{corner:<10} {current:>4}uA {label:<7} {name:<11} {sigma:>14.3f} {share:>7.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    attribute = "--terms" in argv
    paths = [arg for arg in argv if arg != "--terms"]
    if len(paths) != 1:
        print("usage: python3 -m lissome_ramp.spread [--terms] RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        summary(paths[0], attribute)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
