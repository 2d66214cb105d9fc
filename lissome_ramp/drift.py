# ----------------------------------------------------------------------------
# drift.py    gain drift over temperature and its causes
# ----------------------------------------------------------------------------
import math
import re
import sys

import numpy as np

from .model import Converter, ParameterError, load_parameters
from .post import LINE_UA
from .spread import SpreadError, read_figures

TEMPERATURES_C = (0, 27, 70)
DRIFT_UA = (2, 50, 100)
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")


class DriftError(ValueError):
    pass


def drift_ppm(cold, typical, hot, span=70.0):
    """(f70 - f0) / (f27 * 70 C), in ppm/C."""
    if not all(math.isfinite(value) and value > 0 for value in (cold, typical, hot)):
        raise DriftError("every frequency must be positive and finite")
    return 1e6 * (hot - cold) / (typical * span)


# ----------------------------------------------------------------------------
# Transistor drift from conv_sweep
# ----------------------------------------------------------------------------
def frequency_at(figures, nominal):
    """f at a nominal input from one conv_sweep run, in MHz.

    A grid point is scaled to its nominal input by its measured pin current;
    an input between grid points is read on the line between its neighbours.
    """
    def point(grid):
        try:
            return figures[f"iin_{grid}u_ua"], figures[f"f_{grid}u_mhz"]
        except KeyError as missing:
            raise DriftError(f"no figure {missing.args[0]}") from None

    if nominal in LINE_UA:
        current, freq = point(nominal)
        return freq * nominal / current
    below = max(grid for grid in LINE_UA if grid < nominal)
    above = min(grid for grid in LINE_UA if grid > nominal)
    (low_current, low_freq), (high_current, high_freq) = point(below), point(above)
    return low_freq + (nominal - low_current) * (high_freq - low_freq) / (high_current - low_current)


def split_run(name):
    """Corner and temperature of a run named as signoff names an --at sweep,
    such as tt_temp_70.0_vdd_1.4."""
    match = re.fullmatch(r"(.+?)_temp_(-?[0-9.]+)(?:_vdd_[0-9.]+)?", name)
    if match:
        for temperature in TEMPERATURES_C:
            if abs(float(match.group(2)) - temperature) < 1e-6:
                return match.group(1), temperature
    raise DriftError(f"run {name} is not at 0, 27 or 70 C")


def sweep_drift(runs):
    """ppm/C at each drift input for every corner that holds all three temperatures."""
    corners = {}
    for name, figures in runs.items():
        corner, temperature = split_run(name)
        corners.setdefault(corner, {})[temperature] = figures
    order = [corner for corner in CORNER_ORDER if corner in corners] + sorted(set(corners) - set(CORNER_ORDER))
    table = {}
    for corner in order:
        by_temperature = corners[corner]
        missing = [temperature for temperature in TEMPERATURES_C if temperature not in by_temperature]
        if missing:
            raise DriftError(f"{corner} has no run at {', '.join(str(value) for value in missing)} C")
        table[corner] = {}
        for current in DRIFT_UA:
            cold, typical, hot = (frequency_at(by_temperature[temperature], current)
                                  for temperature in TEMPERATURES_C)
            table[corner][current] = (drift_ppm(cold, typical, hot), cold, typical, hot)
    return table


# ----------------------------------------------------------------------------
# Causes from the model's period terms
# ----------------------------------------------------------------------------
CAUSES = ("trip_level", "capacitance", "mirror", "delay", "dead_time", "rz_c")


def period_parts(period, trip_level):
    """The model period's terms, the ramp split as Vth x Cbar / Ibar."""
    return {
        "trip_level": trip_level,
        "capacitance": period.charge_c / trip_level,
        "mirror": period.mean_current_a,
        "ramp": period.ramp_s,
        "delay": period.delay_s,
        "dead_time": period.dead_s,
        "rz_c": period.rz_c_s,
        "period": period.period_s,
    }


def cause_drift(cold, typical, hot, span=70.0):
    """Each cause's part of the model's drift in ppm/C, and what is left.

    The ramp's change is split in logs, so Vth, Cbar and Ibar each take
    ramp(27 C) times the change of their own log; the delay, the raw dead
    time and Rz C each take their own change.
    """
    scale = -1e6 / (typical["period"] * span)
    ramp = typical["ramp"]
    parts = {
        "trip_level": ramp * math.log(hot["trip_level"] / cold["trip_level"]),
        "capacitance": ramp * math.log(hot["capacitance"] / cold["capacitance"]),
        "mirror": -ramp * math.log(hot["mirror"] / cold["mirror"]),
        "delay": hot["delay"] - cold["delay"],
        "dead_time": hot["dead_time"] - cold["dead_time"],
        "rz_c": -(hot["rz_c"] - cold["rz_c"]),
    }
    result = {name: scale * change for name, change in parts.items()}
    total = drift_ppm(1 / cold["period"], 1 / typical["period"], 1 / hot["period"], span)
    result["rest"] = total - sum(result.values())
    result["model"] = total
    return result


def model_drift(paths):
    """Causes at each drift input from the model parameter files at 0, 27 and 70 C."""
    if len(paths) != len(TEMPERATURES_C):
        raise DriftError(f"{len(paths)} parameter files, expected one at each of 0, 27 and 70 C")
    converters = [Converter(load_parameters(path)) for path in paths]
    table = {}
    for current in DRIFT_UA:
        parts = [period_parts(converter.period(current * 1e-6), converter.trip_level) for converter in converters]
        table[current] = cause_drift(*parts)
    return table


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def print_sweep(path):
    table = sweep_drift(read_figures(path))
    print(f"{'corner':<10} {'input':>6} {'f0, MHz':>9} {'f27, MHz':>9} {'f70, MHz':>9} {'ppm/C':>7}")
    for corner, rows in table.items():
        for current, (ppm, cold, typical, hot) in rows.items():
            print(f"{corner:<10} {current:>4}uA {cold:>9.5f} {typical:>9.5f} {hot:>9.5f} {ppm:>7.1f}")


def print_model(paths):
    table = model_drift(paths)
    names = CAUSES + ("rest", "model")
    print(f"{'input':>6} " + " ".join(f"{name:>11}" for name in names))
    for current, parts in table.items():
        print(f"{current:>4}uA " + " ".join(f"{parts[name]:>11.1f}" for name in names))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = "usage: python3 -m lissome_ramp.drift {sweep RUN_FOLDER | model PARAMS_0C PARAMS_27C PARAMS_70C}"
    if len(argv) < 2 or argv[0] not in ("sweep", "model"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "sweep":
            if len(argv) != 2:
                print(usage, file=sys.stderr)
                return 2
            print_sweep(argv[1])
        else:
            print_model(argv[1:])
    except (DriftError, SpreadError, ParameterError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
