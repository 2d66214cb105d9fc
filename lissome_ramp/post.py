# ----------------------------------------------------------------------------
# post.py    figures of the converter benches from their tables
# ----------------------------------------------------------------------------
"""Reads the tables that a converter bench wrote and prints its figures.

Usage: python3 -m lissome_ramp.post BENCH [DIRECTORY]

DIRECTORY defaults to $SIGNOFF_DIR. Each figure is printed as `name = number`.
"""
import os
import sys
from pathlib import Path

import numpy as np

from .counter import CounterError, report as conv_counter
from .extract import ExtractError
from .figures import FigureError, dead_time_s, fi_deviation_pct, nonlinearity_pct, supply_shift_pct
from .spread import CASES, SPREAD_UA, period_terms
from .waveform import WaveformError, frequency, read_table, rising_edges, window_mean

# conv_sweep: 15 inputs evenly spaced for the best-fit line, then the f/I
# reference at 20 uA
LINE_UA = tuple(range(2, 101, 7))
SWEEP_UA = LINE_UA + (20,)
MID_UA = tuple(current + 3.5 for current in LINE_UA[:-1])
LOW_UA = (2, 5, 10, 20)
SUPPLY_V = (1.3, 1.4, 1.5)

# start-up window: 1 us supply ramp, then 3 us of counting
RAMP_END_S = 1e-6
COUNT_S = 3e-6


class BenchError(RuntimeError):
    pass


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _edges(table):
    level = 0.5 * np.max(table["supply"])
    return rising_edges(table["time"], table["fout"], level)


def period_spread_pct(edges):
    """Largest difference between successive periods, in % of the first."""
    periods = np.diff(edges)
    if periods.size < 2:
        return 0.0
    return 100.0 * np.max(np.abs(periods[1:] / periods[0] - 1))


POINT_COLUMNS = ("time", "fout", "iin", "supply")


def sweep_point(path):
    """Pulse count, frequency, mean pin current and period spread of one point."""
    return point_figures(read_table(path, POINT_COLUMNS))


def point_figures(table):
    edges = _edges(table)
    if edges.size < 2:
        return edges.size, float("nan"), float("nan"), float("nan")
    current = window_mean(table["time"], table["iin"], edges[0], edges[-1])
    return edges.size, frequency(edges), current, period_spread_pct(edges)


def current_sweep(directory, points, stem):
    """Prints the pulse count and the figures of each point of a current sweep."""
    rows = [sweep_point(directory / f"{stem}_{index}.dat") for index, _ in enumerate(points, start=1)]
    counts, frequencies, currents, spreads = (np.array(column) for column in zip(*rows))
    _print("cycles_min", counts.min())
    for nominal, freq, current in zip(points, frequencies, currents):
        _print(f"f_{nominal}u_mhz", freq / 1e6)
        _print(f"iin_{nominal}u_ua", current * 1e6)

    # the spread flags an unsettled start or a reset taken in too coarse steps
    if np.any(np.isfinite(spreads)):
        _print("period_spread_pct", np.nanmax(spreads))
    if counts.min() < 2:
        raise BenchError(f"a point gave {counts.min()} pulses; no frequency at every input")
    return frequencies, currents


def conv_sweep(directory):
    frequencies, currents = current_sweep(directory, SWEEP_UA, "sweep")
    line = slice(0, len(LINE_UA))
    _print("f_fs_mhz", frequencies[np.argmax(currents)] / 1e6)
    _print("nl_pct", nonlinearity_pct(currents[line], frequencies[line]))
    _print("fi_dev_pct", fi_deviation_pct(currents, frequencies))
    _print("dead_eff_ns", dead_time_s(currents, frequencies) * 1e9)


def conv_full_scale(directory):
    """Full-scale frequency of the converter at 100 uA alone."""
    frequencies, _ = current_sweep(directory, (100,), "full_scale")
    _print("f_fs_mhz", frequencies[0] / 1e6)


def grid_check(sweep_directory, mid_directory):
    """Nonlinearity on conv_sweep's grid and on the grid with its midpoints
    added, from a conv_sweep and a conv_sweep_mid run at one corner."""
    line = slice(0, len(LINE_UA))
    coarse, coarse_currents = current_sweep(sweep_directory, SWEEP_UA, "sweep")
    mid, mid_currents = current_sweep(mid_directory, MID_UA, "mid")
    coarse, coarse_currents = coarse[line], coarse_currents[line]
    currents = np.concatenate((coarse_currents, mid_currents))
    frequencies = np.concatenate((coarse, mid))
    order = np.argsort(currents)
    coarse_nl = nonlinearity_pct(coarse_currents, coarse)
    fine_nl = nonlinearity_pct(currents[order], frequencies[order])
    _print("nl_coarse_pct", coarse_nl)
    _print("nl_fine_pct", fine_nl)
    _print("nl_grid_change_pct", fine_nl - coarse_nl)


def conv_low(directory):
    frequencies, currents = current_sweep(directory, LOW_UA, "low")
    _print("fi_dev_pct", fi_deviation_pct(currents, frequencies))


def conv_spread(directory):
    """f at each input with Rz and with Rz bypassed, and the period's terms."""
    index = 0
    for case in CASES:
        for nominal in SPREAD_UA:
            index += 1
            table = read_table(directory / f"spread_{index}.dat", POINT_COLUMNS + ("ramp", "top", "cmp", "rst"))
            count, freq, _, _ = point_figures(table)
            if count < 2:
                raise BenchError(f"{nominal} uA{case.replace('_', ' ')} gave {count} pulses")
            _print(f"f_{nominal}u{case}_mhz", freq / 1e6)
            for name, value in period_terms(table).items():
                _print(f"{name}_{nominal}u{case}", value)


def conv_supply(directory):
    supplies, frequencies = [], []
    for index, _ in enumerate(SUPPLY_V, start=1):
        table = read_table(directory / f"supply_{index}.dat", ("time", "fout", "iin", "supply"))
        edges = _edges(table)
        if edges.size < 2:
            raise BenchError(f"supply point {index} gave {edges.size} pulses")
        supplies.append(window_mean(table["time"], table["supply"], edges[0], edges[-1]))
        frequencies.append(frequency(edges))
    for nominal, freq in zip(SUPPLY_V, frequencies):
        _print(f"f_{int(round(nominal * 10))}v_mhz", freq / 1e6)
    _print("f_shift_pct", supply_shift_pct(np.round(supplies, 3), frequencies))


def conv_power(directory):
    table = read_table(directory / "power.dat", ("time", "fout", "iin", "supply", "idd"))
    edges = _edges(table)
    if edges.size < 2:
        raise BenchError(f"{edges.size} pulses; supply current needs whole periods")
    supply_current = window_mean(table["time"], table["idd"], edges[0], edges[-1])
    input_current = window_mean(table["time"], table["iin"], edges[0], edges[-1])
    _print("iin_ua", input_current * 1e6)
    _print("idd_total_ua", supply_current * 1e6)
    _print("idd_ua", (supply_current - input_current) * 1e6)


def conv_start(directory):
    counts = []
    for case in ("zero", "supply"):
        table = read_table(directory / f"start_{case}.dat", ("time", "fout", "supply"))
        edges = _edges(table)
        inside = (edges > RAMP_END_S) & (edges <= RAMP_END_S + COUNT_S)
        counts.append(int(np.count_nonzero(inside)))
        _print(f"start_{case}_cycles", counts[-1])
    _print("start_cycles", min(counts))


BENCHES = {
    "conv_sweep": conv_sweep,
    "conv_full_scale": conv_full_scale,
    "conv_low": conv_low,
    "conv_spread": conv_spread,
    "conv_supply": conv_supply,
    "conv_power": conv_power,
    "conv_start": conv_start,
    "conv_counter": conv_counter,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "grid":
        if len(argv) != 3:
            print("usage: python3 -m lissome_ramp.post grid SWEEP_DIRECTORY MID_DIRECTORY", file=sys.stderr)
            return 2
        try:
            grid_check(Path(argv[1]), Path(argv[2]))
        except (WaveformError, FigureError, BenchError) as error:
            print(f"post grid: {error}", file=sys.stderr)
            return 1
        return 0
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m lissome_ramp.post {{{','.join(BENCHES)}}} [DIRECTORY]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        directory = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        directory = os.environ["SIGNOFF_DIR"]
    else:
        print("post: no directory given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Path(directory))
    except (WaveformError, FigureError, ExtractError, BenchError, CounterError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
