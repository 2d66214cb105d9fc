# ----------------------------------------------------------------------------
# model.py    period, transfer and jitter model of the converter
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.integrate import trapezoid

# The jitter integral starts at the inverse of the longest gate time of the
# dynamic-range record (10 ms), since slower drift is not period jitter.
LOW_FREQUENCY_HZ = 100.0

# A gate's count is judged against drift over records of up to 1 s, so the
# mirror's noise through a gate is integrated from 1 Hz; slower drift is an
# offset of the record, not an error of one gate.
RECORD_LOW_FREQUENCY_HZ = 1.0

# points of the ramp-level integrals
LEVEL_POINTS = 401


class ParameterError(ValueError):
    pass


class NoRamp(ParameterError):
    """The mirror's output does not charge the ramp at this input."""


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
# key: (shape, unit); shape is "scalar", "vector" or "table"
SCHEMA = {
    "corner":                   ("text", ""),
    "trip_level_v":             ("scalar", "V"),
    "ramp_level_v":             ("vector", "V"),
    "ramp_input_a":             ("vector", "A"),
    "ramp_current_a":           ("table", "A"),
    "cap_level_v":              ("vector", "V"),
    "cap_input_a":              ("vector", "A"),
    "capacitance_f":            ("table", "F"),
    "delay_slope_v_per_s":      ("vector", "V/s"),
    "delay_s":                  ("vector", "s"),
    "dead_current_a":           ("vector", "A"),
    "dead_time_s":              ("vector", "s"),
    "rz_ohm":                   ("scalar", "ohm"),
    "top_capacitance_f":        ("scalar", "F"),
    "noise_input_a":            ("vector", "A"),
    "noise_frequency_hz":       ("vector", "Hz"),
    "mirror_noise_a_rthz":      ("table", "A/sqrt(Hz)"),
    "comparator_frequency_hz":  ("vector", "Hz"),
    "comparator_input_v_rthz":  ("vector", "V/sqrt(Hz)"),
    "comparator_band_hz":       ("scalar", "Hz"),
}


def _number_array(name, value, dimensions):
    if value is None or isinstance(value, (bool, str)):
        raise ParameterError(f"{name}: not a number or list of numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name}: not a number or list of numbers") from None
    if array.ndim != dimensions:
        raise ParameterError(f"{name}: expected {dimensions} dimensions, found {array.ndim}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name}: holds a value that is not finite")
    return array


def _ascending(name, array):
    if array.size < 2 or np.any(np.diff(array) <= 0):
        raise ParameterError(f"{name}: needs two or more strictly ascending values")


def check_parameters(raw):
    """Validated parameters as numpy arrays; raises ParameterError."""
    if not isinstance(raw, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    missing = [key for key in SCHEMA if key not in raw]
    if missing:
        raise ParameterError(f"missing key {', '.join(missing)}")
    unknown = [key for key in raw if key not in SCHEMA]
    if unknown:
        raise ParameterError(f"unknown key {', '.join(unknown)}")

    params = {}
    for key, (shape, _) in SCHEMA.items():
        if shape == "text":
            if not isinstance(raw[key], str) or not raw[key]:
                raise ParameterError(f"{key}: expected a name")
            params[key] = raw[key]
        elif shape == "scalar":
            params[key] = float(_number_array(key, raw[key], 0))
        else:
            params[key] = _number_array(key, raw[key], 1 if shape == "vector" else 2)

    for key in ("ramp_level_v", "ramp_input_a", "cap_level_v", "cap_input_a", "delay_slope_v_per_s",
                "dead_current_a", "noise_input_a", "noise_frequency_hz", "comparator_frequency_hz"):
        _ascending(key, params[key])
    for table, rows, columns in (("ramp_current_a", "ramp_level_v", "ramp_input_a"),
                                 ("capacitance_f", "cap_level_v", "cap_input_a"),
                                 ("mirror_noise_a_rthz", "noise_input_a", "noise_frequency_hz")):
        expected = (params[rows].size, params[columns].size)
        if params[table].shape != expected:
            raise ParameterError(f"{table}: shape {params[table].shape}, expected {expected} ({rows} by {columns})")
    for vector, scale in (("delay_s", "delay_slope_v_per_s"), ("dead_time_s", "dead_current_a"),
                          ("comparator_input_v_rthz", "comparator_frequency_hz")):
        if params[vector].size != params[scale].size:
            raise ParameterError(f"{vector}: {params[vector].size} values for {params[scale].size} points of {scale}")

    positive = ("trip_level_v", "ramp_input_a", "cap_input_a", "capacitance_f", "top_capacitance_f",
                "delay_slope_v_per_s", "dead_current_a", "noise_input_a", "noise_frequency_hz",
                "comparator_frequency_hz", "comparator_input_v_rthz", "comparator_band_hz")
    for key in positive:
        if np.any(np.asarray(params[key]) <= 0):
            raise ParameterError(f"{key}: every value must be positive")
    if np.any(params["delay_s"] < 0):
        raise ParameterError("delay_s: a comparator delay cannot be negative")
    if params["rz_ohm"] < 0:
        raise ParameterError("rz_ohm: a resistance cannot be negative")
    if np.any(params["mirror_noise_a_rthz"] < 0):
        raise ParameterError("mirror_noise_a_rthz: a density cannot be negative")
    if not params["ramp_level_v"][0] <= 0 < params["trip_level_v"] <= params["ramp_level_v"][-1]:
        raise ParameterError("ramp_level_v must span 0 V to the trip level")
    if not params["cap_level_v"][0] <= 0 < params["trip_level_v"] <= params["cap_level_v"][-1] + 0.05:
        raise ParameterError("cap_level_v must span 0 V to within 50 mV of the trip level")
    if not params["comparator_frequency_hz"][0] <= LOW_FREQUENCY_HZ < params["comparator_band_hz"] \
            <= params["comparator_frequency_hz"][-1]:
        raise ParameterError(f"comparator_band_hz: must lie above {LOW_FREQUENCY_HZ:g} Hz and within "
                             "the comparator's noise run")
    if params["top_capacitance_f"] > np.max(params["capacitance_f"]):
        raise ParameterError("top_capacitance_f: the array behind Rz exceeds the whole ramp node")

    # Every time term must be small against a period at the smallest input,
    # whose ramp alone takes at least C Vth / I.
    shortest = np.min(params["capacitance_f"]) * params["trip_level_v"] / params["dead_current_a"][0]
    if np.abs(params["dead_time_s"][0]) >= shortest:
        raise ParameterError(f"dead_time_s: {params['dead_time_s'][0] * 1e9:.4g} ns at "
                             f"{params['dead_current_a'][0] * 1e6:.4g} uA is not shorter than a period "
                             f"({shortest * 1e9:.4g} ns)")
    if params["rz_ohm"] * params["top_capacitance_f"] >= shortest:
        raise ParameterError("rz_ohm: Rz C is not shorter than a period at the smallest input")
    return params


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return check_parameters(raw)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save_parameters(params, path):
    checked = check_parameters(params)
    plain = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in checked.items()}
    Path(path).write_text(json.dumps(plain, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
@dataclass
class Period:
    input_a: float
    charge_c: float         # Q, the ramp node's charge from 0 V to Vth
    ramp_s: float           # tr, the ramp time
    mean_current_a: float   # Q / tr, the ramp-averaged output current
    slope_v_per_s: float    # ramp slope at Vth
    delay_s: float          # tc, comparator delay at that slope
    dead_s: float           # td, raw reset dead time on the array's top plate
    rz_c_s: float           # Rz Ctop, the trip's lead from the I Rz step
    period_s: float

    @property
    def frequency_hz(self):
        return 1.0 / self.period_s


class Converter:
    def __init__(self, params):
        self.params = params
        self.trip_level = params["trip_level_v"]
        self._current = RegularGridInterpolator(
            (params["ramp_level_v"], params["ramp_input_a"]), params["ramp_current_a"])
        self._capacitance = RegularGridInterpolator(
            (params["cap_level_v"], params["cap_input_a"]), params["capacitance_f"])
        self.levels = np.linspace(0.0, self.trip_level, LEVEL_POINTS)

    def _inside(self, current, grid):
        low, high = grid[0], grid[-1]
        if not low <= current <= high:
            raise ParameterError(f"input {current * 1e6:.4g} uA lies outside the block runs' "
                                 f"{low * 1e6:.4g} to {high * 1e6:.4g} uA")

    def output_current(self, current, levels):
        """Iout(I, V), the mirror's output into the ramp node at level V."""
        self._inside(current, self.params["ramp_input_a"])
        return self._current(np.column_stack((levels, np.full_like(levels, current))))

    def capacitance(self, current, levels):
        """C(V), the whole ramp node at level V; held flat past the last run level."""
        inputs = np.clip(current, *self.params["cap_input_a"][[0, -1]])
        clipped = np.clip(levels, *self.params["cap_level_v"][[0, -1]])
        return self._capacitance(np.column_stack((clipped, np.full_like(clipped, inputs))))

    def delay(self, slope):
        """Comparator delay against ramp slope, interpolated in log slope, clamped at the ends."""
        return np.interp(np.log(slope), np.log(self.params["delay_slope_v_per_s"]), self.params["delay_s"])

    def dead_time(self, current):
        """Raw reset dead time on the top plate against the input current, linear in 1/I.

        The restart offset and the mirror's kick each cost a charge q over the
        ramp current, so the table is interpolated in 1/I and continued as a
        straight line in 1/I under the lowest current run.
        """
        inverse = 1.0 / self.params["dead_current_a"][::-1]
        dead = self.params["dead_time_s"][::-1]
        x = 1.0 / current
        if x > inverse[-1]:
            gradient = (dead[-1] - dead[-2]) / (inverse[-1] - inverse[-2])
            return dead[-1] + gradient * (x - inverse[-1])
        return float(np.interp(x, inverse, dead))

    @property
    def rz_c(self):
        """Rz Ctop, Rz times the array's capacitance behind it (the top plate)."""
        return self.params["rz_ohm"] * self.params["top_capacitance_f"]

    def period(self, current):
        levels = self.levels
        cap = self.capacitance(current, levels)
        out = self.output_current(current, levels)
        if np.any(out <= 0):
            raise NoRamp(f"the ramp current is not positive at {current * 1e6:.4g} uA")

        # Q = integral of C(V) dV from 0 to Vth
        charge = trapezoid(cap, levels)
        # tr = integral of C(V) / Iout(I, V) dV from 0 to Vth
        ramp = trapezoid(cap / out, levels)
        # slope at the trip level, Iout(I, Vth) / C(Vth)
        slope = out[-1] / cap[-1]
        mean_current = charge / ramp
        delay = float(self.delay(slope))
        dead = self.dead_time(current)
        # T = tr + tc(s) + td(I) - Rz Ctop
        # td is the raw dead time, read on the top plate, so it holds no Rz
        # term. The port leads the top plate by Rz Ctop s on the ramp, so the
        # comparator, which looks at the port, trips Rz Ctop early.
        rz_c = self.rz_c
        return Period(current, charge, ramp, mean_current, slope, delay, dead, rz_c,
                      ramp + delay + dead - rz_c)

    def frequency(self, current):
        return self.period(current).frequency_hz

    def transfer(self, currents):
        return np.array([self.frequency(current) for current in currents])

    # ------------------------------------------------------------------------
    # Jitter
    # ------------------------------------------------------------------------
    def mirror_noise(self, current, frequency):
        """Output current density of the mirror, log-log between the noise runs."""
        inputs = self.params["noise_input_a"]
        table = np.maximum(self.params["mirror_noise_a_rthz"], 1e-40)
        x = np.log(np.clip(current, inputs[0], inputs[-1]))
        column = np.array([np.interp(x, np.log(inputs), np.log(table[:, index]))
                           for index in range(table.shape[1])])
        return np.exp(np.interp(np.log(frequency), np.log(self.params["noise_frequency_hz"]), column))

    def charge_noise(self, current, ramp_time, low_frequency=LOW_FREQUENCY_HZ):
        """rms charge error of one ramp, in C.

        sigma_Q^2 = integral of S_I(f) (sin(pi f tr) / (pi f))^2 df, the mirror's
        one-sided density through the window of one ramp of length tr.
        """
        high = self.params["noise_frequency_hz"][-1]
        spacing = 1.0 / (16.0 * ramp_time)
        frequency = np.unique(np.concatenate((
            np.geomspace(low_frequency, high, 400),
            np.arange(low_frequency, min(high, 64.0 / ramp_time), spacing))))
        density = self.mirror_noise(current, frequency) ** 2
        window = (np.sin(np.pi * frequency * ramp_time) / (np.pi * frequency)) ** 2

        # Past 64 periods of the window its square averages to 1 / (2 (pi f)^2).
        fine = frequency <= 64.0 / ramp_time
        smooth = np.where(fine, window, 0.5 / (np.pi * frequency) ** 2)
        return math.sqrt(trapezoid(density * smooth, frequency))

    def period_jitter(self, period, low_frequency=LOW_FREQUENCY_HZ):
        """rms jitter of one evaluated Period in s, an estimate from .noise densities.

        sigma_T^2 = (sigma_Q / Ibar)^2 + (vn / slope)^2: the mirror's charge
        error over one ramp, and the comparator's input noise at one trip.
        """
        return math.hypot(self.mirror_jitter(period, low_frequency), self.comparator_jitter(period))

    def mirror_jitter(self, period, low_frequency=LOW_FREQUENCY_HZ):
        """The mirror's share of one period's jitter, sigma_Q / Ibar, in s."""
        return self.charge_noise(period.input_a, period.ramp_s, low_frequency) / period.mean_current_a

    def comparator_jitter(self, period):
        """The comparator's share of one period's jitter, vn / s, in s."""
        return self.comparator_noise_v / period.slope_v_per_s

    def _comparator_density(self, frequency):
        """One-sided input-referred density of the comparator, V^2/Hz, log-log
        between the noise run's points."""
        table = self.params["comparator_frequency_hz"]
        density = self.params["comparator_input_v_rthz"]
        return np.exp(2 * np.interp(np.log(frequency), np.log(table), np.log(density)))

    def _comparator_grid(self, low_frequency):
        table = self.params["comparator_frequency_hz"]
        band = self.params["comparator_band_hz"]
        inside = table[(table > low_frequency) & (table < band)]
        return np.unique(np.concatenate(([low_frequency], np.geomspace(low_frequency, band, 400), inside, [band])))

    @cached_property
    def comparator_noise_v(self):
        """vn, the comparator's rms input noise over the band it follows.

        vn^2 = integral of Sv(f) df from LOW_FREQUENCY_HZ to comparator_band_hz,
        the -3 dB frequency of the comparator's own response in its noise run.
        """
        frequency = self._comparator_grid(LOW_FREQUENCY_HZ)
        return math.sqrt(trapezoid(self._comparator_density(frequency), frequency))

    @cached_property
    def comparator_floor(self):
        """The comparator's white floor, the least of its density in the band, V^2/Hz."""
        return float(np.min(self._comparator_density(self._comparator_grid(LOW_FREQUENCY_HZ))))

    def comparator_flicker_gate(self, gate_time, low_frequency=RECORD_LOW_FREQUENCY_HZ):
        """rms of the comparator's noise above its white floor averaged over one gate, in V.

        Flicker noise moves the trip level slowly, so it is the same at
        neighbouring trips and is carried like the mirror's, through the
        gate's window: integral of (Sv(f) - floor) sinc^2(pi f Tg) df.
        """
        table = self.params["comparator_frequency_hz"]
        if low_frequency < table[0] * (1 - 1e-9):
            raise ParameterError(f"the comparator noise run starts at {table[0]:g} Hz, above the "
                                 f"record's {low_frequency:g} Hz")
        frequency = _window_grid(low_frequency, self.params["comparator_band_hz"], gate_time)
        excess = np.maximum(self._comparator_density(frequency) - self.comparator_floor, 0.0)
        return math.sqrt(trapezoid(excess * _window(frequency, gate_time), frequency))

    def jitter(self, current, low_frequency=LOW_FREQUENCY_HZ):
        return self.period_jitter(self.period(current), low_frequency)

    def jitter_pct(self, current, low_frequency=LOW_FREQUENCY_HZ):
        period = self.period(current)
        return 100.0 * self.period_jitter(period, low_frequency) / period.period_s

    def gate_current_noise(self, current, gate_time, low_frequency=RECORD_LOW_FREQUENCY_HZ):
        """rms of the mirror's output current averaged over one gate, in A.

        sigma_I^2 = integral of S_I(f) sinc^2(pi f Tg) df, sinc(x) = sin(x) / x,
        with S_I the one-sided density. A white S_I gives S_I / (2 Tg); 1/f
        noise is carried by the window, not by a sum of independent periods.
        """
        low, high = self.params["noise_frequency_hz"][[0, -1]]
        if low_frequency < low * (1 - 1e-9):
            raise ParameterError(f"the mirror noise runs start at {low:g} Hz, above the "
                                 f"record's {low_frequency:g} Hz")
        frequency = _window_grid(low_frequency, high, gate_time)
        density = self.mirror_noise(current, frequency) ** 2
        return math.sqrt(trapezoid(density * _window(frequency, gate_time), frequency))


def _window_grid(low, high, gate_time):
    """Frequencies for a gate's window: 16 points a lobe over its first 64
    lobes, and 400 log-spaced points over the whole span."""
    fine_top = min(high, 64.0 / gate_time)
    fine = np.arange(low, fine_top, 1.0 / (16.0 * gate_time)) if fine_top > low else np.array([])
    return np.unique(np.concatenate((np.geomspace(low, high, 400), fine, [high])))


def _window(frequency, gate_time):
    """sinc^2(pi f Tg); past 64 lobes its mean, 1 / (2 (pi f Tg)^2)."""
    x = np.pi * frequency * gate_time
    return np.where(frequency <= 64.0 / gate_time, np.sinc(frequency * gate_time) ** 2, 0.5 / x ** 2)


def gain_and_offset(converter, currents):
    """Least-squares line of the ramp-averaged output current against input."""
    mean = np.array([converter.period(current).mean_current_a for current in currents])
    gain, offset = np.polyfit(currents, mean, 1)
    return gain, offset
