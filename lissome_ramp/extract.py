# ----------------------------------------------------------------------------
# extract.py    model parameters from block waveforms and tables
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from .waveform import rising_edges


class ExtractError(ValueError):
    pass


def falling_edges(time, value, level):
    time = np.asarray(time, dtype=float)
    return rising_edges(time, -np.asarray(value, dtype=float), -level)


def line_fit(time, value, mask, what):
    if np.count_nonzero(mask) < 3:
        raise ExtractError(f"{what}: fewer than three samples to fit a line")
    slope, offset = np.polyfit(time[mask], value[mask], 1)
    return slope, offset


# ----------------------------------------------------------------------------
# Ramp timing
# ----------------------------------------------------------------------------
def trip_level(time, ramp, cmp, half, window):
    """Ramp level at the first rising edge of cmp, from a line fitted to the
    ramp over the window before that edge.

    The line, not the sample, is used because the reset can pull the ramp
    down between the last two samples of the edge.
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    edges = rising_edges(time, cmp, half)
    if edges.size == 0:
        raise ExtractError("cmp never rises, no trip level")
    fired = edges[0]
    slope, offset = line_fit(time, ramp, (time < fired) & (time >= fired - window), "trip level")
    if slope <= 0:
        raise ExtractError("the ramp is not rising before the trip")
    return slope * fired + offset


def comparator_delay(time, ramp, cmp, half, level, band=0.02):
    """Delay from the ramp's last crossing of level to the last rising edge of
    cmp, and the ramp slope there, fitted over `band` volts under level."""
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    edges = rising_edges(time, cmp, half)
    crossings = rising_edges(time, ramp, level)
    if edges.size < 2:
        raise ExtractError(f"cmp rises {edges.size} times, the delay is read on the second")
    fired = edges[-1]
    before = crossings[crossings < fired]
    if before.size == 0:
        raise ExtractError("the ramp does not cross the trip level before cmp rises")
    crossed = before[-1]
    under = np.nonzero((time < crossed) & (ramp < level - band))[0]
    if under.size == 0:
        raise ExtractError(f"the ramp never lies {band * 1e3:g} mV under the trip level before it")
    rising = (time <= crossed) & (time > time[under[-1]])
    slope, _ = line_fit(time, ramp, rising, "slope at the trip level")
    if slope <= 0:
        raise ExtractError("the ramp is not rising at the trip level")
    return fired - crossed, slope


def dead_time(time, ramp, cmp, rst, half, band=(0.03, 0.12)):
    """Time from the first rising edge of cmp to the restart of the ramp.

    The restart is where the line fitted to the next ramp, between the
    levels of `band`, crosses 0 V, so a restart offset or the switch's I Ron
    step counts as time. Returns the dead time and the fitted slope.
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    edges = rising_edges(time, cmp, half)
    if edges.size == 0:
        raise ExtractError("cmp never rises, no reset")
    released = falling_edges(time, rst, half)
    released = released[released > edges[0]]
    if released.size == 0:
        raise ExtractError("rst does not fall after the first reset")
    later = edges[1] if edges.size > 1 else time[-1]
    mask = (time > released[0]) & (time < later) & (ramp >= band[0]) & (ramp <= band[1])
    slope, offset = line_fit(time, ramp, mask, "ramp after the reset")
    if slope <= 0:
        raise ExtractError("the ramp does not rise after the reset")
    return -offset / slope - edges[0], slope


# ----------------------------------------------------------------------------
# Ramp-node tables
# ----------------------------------------------------------------------------
SI_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si_number(text):
    """A SPICE number such as 2u, 1meg or 2.5E-11."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    return float(match.group(1)) * SI_SUFFIX.get(match.group(2), 1.0)


def current_table(tables):
    """Ramp current on a common input grid, one row per held ramp level.

    tables: dicts with pin, iout and level columns, one or more per level.
    """
    by_level = {}
    for table in tables:
        levels = np.unique(table["level"])
        if levels.size != 1:
            raise ExtractError("a current table holds more than one ramp level")
        by_level.setdefault(round(float(levels[0]), 9), []).append(table)
    if len(by_level) < 2:
        raise ExtractError("the ramp current needs two ramp levels or more")

    rows, grid = [], None
    for level in sorted(by_level):
        pin = np.concatenate([table["pin"] for table in by_level[level]])
        out = np.concatenate([table["iout"] for table in by_level[level]])
        order = np.argsort(pin)
        pin, out = pin[order], out[order]
        if np.any(np.diff(pin) <= 0):
            raise ExtractError(f"pin current repeats or falls at {level} V")
        if grid is None:
            grid = pin
        elif pin[0] > grid[0] * 1.01 or pin[-1] < grid[-1] * 0.99:
            raise ExtractError(f"the sweep at {level} V does not cover the input range")
        rows.append(np.interp(grid, pin, out))
    return np.array(sorted(by_level)), grid, np.array(rows)


def capacitance_table(path, rz):
    """Capacitance against ramp level and input, from the port admittance with
    the array's top plate probed.

    Each line holds input, level, frequency, the port current's real and
    imaginary parts and the top plate's voltage's, for 1 V on the port. Rz
    lies between port and top plate, so the current into the array is
    (1 - Vtop) / Rz, and the array's capacitance Ctop = Im(Itop / Vtop) / w.
    The rest of the port current feeds the port's own capacitance (mirror,
    comparator, wiring), Cport = Im(Iport - Itop) / w, whose real part, the
    mirror's output conductance, is left out. On a ramp both nodes move
    together, so C = Cport + Ctop.

    Returns levels, inputs, the table of C and the table of Ctop.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    if not rz > 0:
        raise ExtractError(f"Rz of {rz} ohm: the top plate's current needs a positive Rz")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 7:
            raise ExtractError(f"{path}:{number}: expected input, level, frequency, port current and top plate voltage")
        current, level, frequency, real, imag, top_real, top_imag = (si_number(field) for field in fields)
        if not frequency > 0:
            raise ExtractError(f"{path}:{number}: frequency {frequency} is not positive")
        omega = 2 * np.pi * frequency
        top = complex(top_real, top_imag)
        if top == 0:
            raise ExtractError(f"{path}:{number}: the top plate does not move")
        into_top = (1.0 - top) / rz
        top_cap = (into_top / top).imag / omega
        cap = (complex(real, imag) - into_top).imag / omega + top_cap
        for name, value in (("capacitance", cap), ("top-plate capacitance", top_cap)):
            if not np.isfinite(value) or value <= 0:
                raise ExtractError(f"{path}:{number}: {name} {value} is not positive")
        entries[(round(level, 9), current)] = (cap, top_cap)
    levels = sorted({key[0] for key in entries})
    inputs = sorted({key[1] for key in entries})
    try:
        table = np.array([[entries[(level, current)] for current in inputs] for level in levels])
    except KeyError as missing:
        raise ExtractError(f"{path}: no capacitance at {missing}") from None
    if len(levels) < 2 or len(inputs) < 2:
        raise ExtractError(f"{path}: needs two levels and two inputs or more")
    return np.array(levels), np.array(inputs), table[:, :, 0], table[:, :, 1]


def named_values(path, names):
    """Values of `name number` lines, such as those echoed by a deck."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ExtractError(f"{path}:{number}: expected a name and a number")
        values[fields[0]] = si_number(fields[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise ExtractError(f"{path}: no {', '.join(missing)}")
    for name in names:
        if not np.isfinite(values[name]):
            raise ExtractError(f"{path}: {name} is not finite")
    return {name: values[name] for name in names}


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def input_noise_rms(frequency, output, input_density, low_frequency):
    """rms input noise: the output density integrated from low_frequency up,
    referred to the input by the low-frequency gain output / input."""
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(output, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if np.any(input_density <= 0):
        raise ExtractError("an input-referred density is not positive")
    band = frequency >= low_frequency
    if np.count_nonzero(band) < 2:
        raise ExtractError("the noise run does not reach past the low frequency")
    gain = output[band][0] / input_density[band][0]
    return np.sqrt(trapezoid(output[band] ** 2, frequency[band])) / gain


def follow_band(frequency, output, input_density):
    """-3 dB frequency of a noise run's own gain, output / input, against its
    value at the lowest frequency; log-interpolated between points."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(output, dtype=float) / np.asarray(input_density, dtype=float)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ExtractError("the noise run's gain is not positive")
    under = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if under.size == 0:
        raise ExtractError("the noise run's gain never falls 3 dB, no band")
    high = under[0]
    if high == 0:
        raise ExtractError("the noise run's gain falls 3 dB at its first point")
    low = high - 1
    fraction = ((np.log(gain[0] / np.sqrt(2)) - np.log(gain[low]))
                / (np.log(gain[high]) - np.log(gain[low])))
    return float(np.exp(np.log(frequency[low]) + fraction * np.log(frequency[high] / frequency[low])))


def resistor_noise_share(header, row, prefix):
    """Share of the output noise power from the poly resistors under prefix.

    header: column names of a `wrdata ... all` table of a noise run; row: one
    frequency's values. Per-generator sub-terms (_thermal, _1overf) repeat
    their resistor's total and are skipped.
    """
    if "onoise_spectrum" not in header:
        raise ExtractError("no onoise_spectrum column in the noise sources")
    names = [index for index, name in enumerate(header)
             if name.startswith(prefix) and not name.endswith(("_thermal", "_1overf"))]
    if not names:
        raise ExtractError(f"no resistor noise sources under {prefix}")
    total = row[header.index("onoise_spectrum")] ** 2
    if total <= 0:
        raise ExtractError("the total output noise is zero")
    return float(sum(row[index] ** 2 for index in names) / total)
