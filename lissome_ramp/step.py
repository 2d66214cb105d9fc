# ----------------------------------------------------------------------------
# step.py    period errors after an input step, from conv_step
# ----------------------------------------------------------------------------
"""Usage: python3 -m lissome_ramp.step [DIRECTORY]

Reads step_down.dat and step_up.dat, written by bench/conv_step.spice, from
DIRECTORY or $SIGNOFF_DIR and prints each figure as `name = number`.
"""
import os
import sys
from pathlib import Path

import numpy as np

from .extract import falling_edges
from .waveform import WaveformError, read_table, rising_edges, window_mean

COLUMNS = ("time", "fout", "iin", "supply")

# mirror nets, then the bias lines and the comparator and one-shot biases
NETS = ("pin", "g0", "n3", "vb", "n2", "vbp", "vbib", "ibias", "vtrip", "well", "pbias")

# steady periods: the last five at 100 uA and the last one at 2 uA before
# the period that holds the step
HIGH_STEADY = 5
LOW_STEADY = 1

SETTLE_BAND_PCT = 0.2
START_SHARE = 0.02

# time steps at the high input are read where the pin current is over
# 50 uA, outside 20 ns from the start of the step
HIGH_A = 50e-6
EDGE_S = 20e-9


class StepError(RuntimeError):
    pass


def _print(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def read_step(path):
    """The columns of COLUMNS and NETS; a table without one of them fails."""
    return read_table(path, COLUMNS + NETS)


def step_start(time, current):
    """Time at which the pin current leaves its old level.

    The old and new levels are the currents at the two ends of the table, and
    the step starts at the last sample before the halfway crossing that still
    lies within START_SHARE of the swing from the old level.
    """
    old, new = current[0], current[-1]
    swing = new - old
    if abs(swing) < 0.5 * max(abs(old), abs(new)):
        raise StepError(f"the pin current goes from {old:.4g} to {new:.4g} A, no step")
    share = (current - old) / swing
    crossing = np.nonzero(share >= 0.5)[0]
    if crossing.size == 0:
        raise StepError("the pin current never crosses half its swing")
    near = np.nonzero(share[:crossing[0]] <= START_SHARE)[0]
    if near.size == 0:
        raise StepError("the pin current starts away from its old level")
    return time[near[-1]]


def split_periods(table, start):
    """Periods (start edge, end edge) before and after the step.

    A period begins with an output edge, and its ramp with the end of the
    reset pulse. The period whose ramp began before the step holds the step
    and is left out; the periods after it carry the transient.
    """
    level = 0.5 * np.max(table["supply"])
    rises = rising_edges(table["time"], table["fout"], level)
    falls = falling_edges(table["time"], table["fout"], level)
    periods = list(zip(rises[:-1], rises[1:]))

    before, after = [], []
    for begin, end in periods:
        later = falls[falls > begin]
        if later.size == 0 or later[0] > end:
            raise StepError(f"no reset end in the period from {begin:.6g} s")
        if end <= start:
            before.append((begin, end))
        elif later[0] > start:
            after.append((begin, end))
    return np.array(before).reshape(-1, 2), np.array(after).reshape(-1, 2)


def settle_periods(errors_pct, band_pct=SETTLE_BAND_PCT):
    """Periods after the step until every later one lies within the band."""
    outside = np.nonzero(np.abs(errors_pct) > band_pct)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == len(errors_pct) - 1:
        raise StepError(f"the last of {len(errors_pct)} periods after the step is "
                        f"{errors_pct[-1]:+.3f}% off, outside {band_pct}%; not settled within the run")
    return int(outside[-1]) + 1


# ----------------------------------------------------------------------------
# One direction
# ----------------------------------------------------------------------------
class Step:
    def __init__(self, path):
        self.table = read_step(path)
        self.start = step_start(self.table["time"], self.table["iin"])
        self.before, self.after = split_periods(self.table, self.start)

    def steady(self, count, what):
        """Mean of the last `count` periods before the step, the change
        between the last two in %, and the window that they span."""
        if len(self.before) < count + 1:
            raise StepError(f"{len(self.before)} whole periods before the step; the steady {what} "
                            f"period needs {count + 1}")
        durations = np.diff(self.before, axis=1).ravel()
        drift = 100.0 * (durations[-1] / durations[-2] - 1.0)
        window = (self.before[-count][0], self.before[-1][1])
        return float(np.mean(durations[-count:])), drift, window

    def errors_pct(self, steady, least):
        if len(self.after) < least:
            raise StepError(f"{len(self.after)} whole periods after the step, at least {least} needed")
        return 100.0 * (np.diff(self.after, axis=1).ravel() / steady - 1.0)

    def mean(self, column, begin, end):
        return window_mean(self.table["time"], self.table[column], begin, end)

    def largest_high_step(self):
        """Largest time step taken at the high input, away from the edge."""
        time, current = self.table["time"], self.table["iin"]
        later = time[1:]
        high = (current[1:] > HIGH_A) & ((later < self.start) | (later > self.start + EDGE_S))
        if not np.any(high):
            raise StepError("no time step at the high input")
        return float(np.max(np.diff(time)[high]))


def print_direction(name, step, steady, reference, least):
    """reference: the run and window holding the steady period."""
    errors = step.errors_pct(steady, least)
    first, second = step.after[0], step.after[1]
    source, window = reference
    current = step.mean("iin", *first)
    steady_current = source.mean("iin", *window)
    _print(f"{name}_first_pct", errors[0])
    _print(f"{name}_second_pct", errors[1])
    if len(errors) > 2:
        _print(f"{name}_third_pct", errors[2])
    _print(f"{name}_last_pct", errors[-1])
    _print(f"{name}_settle_periods", settle_periods(errors))
    _print(f"{name}_first_iin_ua", current * 1e6)

    # A period holds a fixed charge, so what the first period lacks of it at
    # the pin came from the mirror's own nodes (less, on a step up).
    mirror = steady * steady_current - (first[1] - first[0]) * current
    _print(f"{name}_mirror_charge_pc", mirror * 1e12)

    # each net's mean over the first two periods against its steady mean
    for net in NETS:
        final = source.mean(net, *window)
        _print(f"{name}_{net}_first_mv", (step.mean(net, *first) - final) * 1e3)
        _print(f"{name}_{net}_second_mv", (step.mean(net, *second) - final) * 1e3)


def report(directory):
    down = Step(directory / "step_down.dat")
    up = Step(directory / "step_up.dat")

    high, high_drift, high_window = down.steady(HIGH_STEADY, "100 uA")
    low, low_drift, low_window = up.steady(LOW_STEADY, "2 uA")
    _print("high_period_ns", high * 1e9)
    _print("high_drift_pct", high_drift)
    _print("high_iin_ua", down.mean("iin", *high_window) * 1e6)
    _print("low_period_us", low * 1e6)
    _print("low_drift_pct", low_drift)
    _print("low_iin_ua", up.mean("iin", *low_window) * 1e6)
    _print("high_step_max_ps", max(down.largest_high_step(), up.largest_high_step()) * 1e12)

    # each direction is judged against the steady period of the other run
    print_direction("step_down", down, low, (up, low_window), 3)
    print_direction("step_up", up, high, (down, high_window), 10)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m lissome_ramp.step [DIRECTORY]", file=sys.stderr)
        return 2
    if argv:
        directory = argv[0]
    elif "SIGNOFF_DIR" in os.environ:
        directory = os.environ["SIGNOFF_DIR"]
    else:
        print("step: no directory given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        report(Path(directory))
    except (WaveformError, StepError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
