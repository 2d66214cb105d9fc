# ----------------------------------------------------------------------------
# model_bench.py    block runs, model and transistor converter at one corner
# ----------------------------------------------------------------------------
"""Usage: python3 -m lissome_ramp.model_bench

Run by signoff as the command bench `model`, from the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. Writes the decks, logs,
tables and model_params.json in SIGNOFF_DIR and prints its figures as
`name = number`.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import extract
from .extract import ExtractError
from .model import (LOW_FREQUENCY_HZ, Converter, ParameterError, gain_and_offset, load_parameters,
                    save_parameters)
from .post import sweep_point
from .waveform import WaveformError, read_columns, read_table, rising_edges, window_mean

# runs of reset_loop; the first sets the trip level and fires once
LOOP_RUNS = 9
THRESHOLD_WINDOW_S = 50e-9
# a run's measured pin current may differ this much from its source setting
LOOP_CURRENT_TOLERANCE = 0.02

COMPARATOR_NOISE_UNDER_V = 0.01
NOISE_INPUT_A = 10e-6
PARAMETER_FILE = "model_params.json"

# inputs of the converter runs, in uA, as in converter.spice; the model is
# judged at 50 uA (the locked row) and its error printed at the others
CONVERTER_UA = (2, 10, 50, 100)


class BenchError(RuntimeError):
    pass


def _print(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def inline(path, root, seen=()):
    """Deck text with every .include of a project file written in place."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = root / match.group(1).strip("\"'")
            if not target.is_file():
                raise BenchError(f"{path}: included file {match.group(1)} is missing")
            lines.append(f"* from {match.group(1)}")
            lines.extend(inline(target, root, seen + (path,)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(name, root, folder, header, netlist, parameters=None):
    body = inline(root / "bench" / "model" / f"{name}.spice", root).splitlines()
    for key, value in (parameters or {}).items():
        pattern = re.compile(rf"\s*\.param\s+{key}\s*=", re.IGNORECASE)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{name}: expected one .param {key}, found {len(hits)}")
        body[hits[0]] = f".param {key} = {value:.6g}"
    deck = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    path = folder / f"{name}.deck"
    path.write_text("\n".join(deck) + "\n")
    return path


def start_deck(path, folder):
    """ngspice on one deck in the background, its output in the deck's log."""
    log = path.with_suffix(".log")
    handle = log.open("w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT, text=True)
    return path, log, handle, process


def finish_deck(started):
    path, log, handle, process = started
    status = process.wait()
    handle.close()
    errors = [line for line in log.read_text().splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise BenchError(f"{path.name}: ngspice failed ({detail}); see {log}")


def abandon_deck(started):
    """Ends a deck started by start_deck whose results are no longer needed."""
    _, _, handle, process = started
    process.kill()
    process.wait()
    handle.close()


def run_deck(path, folder):
    finish_deck(start_deck(path, folder))


def spiceinit(folder):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not source.is_file():
        raise BenchError(f"{source}: the kit's ngspice init file is missing")
    (folder / ".spiceinit").write_text(source.read_text())


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
LOOP_COLUMNS = ("time", "ramp", "cmp", "rst", "supply", "top", "iin")


def loop_parameters(folder):
    """Trip level, and per run of reset_loop after the first: ramp slope and
    comparator delay on the port, raw dead time on the top plate, and the
    mean pin current from the first cmp edge on."""
    first = read_table(folder / "reset_loop_1.dat", LOOP_COLUMNS)
    half = 0.5 * first["supply"][0]
    level = extract.trip_level(first["time"], first["ramp"], first["cmp"], half, THRESHOLD_WINDOW_S)

    slopes, delays, deads, currents = [], [], [], []
    for index in range(2, LOOP_RUNS + 1):
        table = read_table(folder / f"reset_loop_{index}.dat", LOOP_COLUMNS)
        delay, slope = extract.comparator_delay(table["time"], table["ramp"], table["cmp"], half, level)
        # the comparator looks at the port; the restart is read on the top
        # plate, where Rz leaves no I Rz step
        dead, _ = extract.dead_time(table["time"], table["top"], table["cmp"], table["rst"], half)
        edges = rising_edges(table["time"], table["cmp"], half)
        current = window_mean(table["time"], table["iin"], edges[0], table["time"][-1])
        slopes.append(slope)
        delays.append(delay)
        deads.append(dead)
        currents.append(current)
    return level, np.array(slopes), np.array(delays), np.array(deads), np.array(currents)


def collect(folder, corner, loop):
    """The parameter set from every block table; loop is loop_parameters' result."""
    level, slopes, delays, deads, currents = loop

    # the dead time is tabled against the pin current measured in each run
    nominal = loop_source_currents(folder)
    if currents.shape != nominal.shape:
        raise ExtractError(f"{currents.size} measured loop currents for {nominal.size} runs")
    worst = np.max(np.abs(currents / nominal - 1.0))
    if worst > LOOP_CURRENT_TOLERANCE:
        raise ExtractError(f"a reset_loop run's pin current lies {100 * worst:.3g}% from its setting")
    order = np.argsort(currents)

    tables = []
    for path in sorted(folder.glob("ramp_current_*.dat")):
        tables.append(read_table(path, ("pin", "iout", "level")))
    if not tables:
        raise ExtractError("no ramp current tables")
    ramp_levels, ramp_inputs, ramp_currents = extract.current_table(tables)

    rz = extract.named_values(folder / "integrator_rz.txt", ("rz_ohm",))["rz_ohm"]
    cap_levels, cap_inputs, capacitance, top_capacitance = extract.capacitance_table(folder / "ramp_cap.txt", rz)
    # Ctop at the run level nearest the trip, where the I Rz step is taken
    top_capacitance = float(np.mean(top_capacitance[np.argmin(np.abs(cap_levels - level))]))

    noise_inputs, noise_rows, frequency = [], [], None
    for path in sorted(folder.glob("mirror_noise_[0-9]*.dat")):
        table = read_table(path, ("frequency", "density", "input"))
        noise_inputs.append(table["input"][0])
        noise_rows.append(table["density"])
        if frequency is None:
            frequency = table["frequency"]
        elif frequency.shape != table["frequency"].shape or np.any(frequency != table["frequency"]):
            raise ExtractError(f"{path.name}: frequencies differ from the other noise runs")
    if len(noise_rows) < 2:
        raise ExtractError("fewer than two mirror noise runs")
    noise_order = np.argsort(noise_inputs)

    comparator = comparator_noise(folder)

    slope_order = np.argsort(slopes)
    params = {
        "corner":               corner,
        "trip_level_v":         level,
        "ramp_level_v":         ramp_levels,
        "ramp_input_a":         ramp_inputs,
        "ramp_current_a":       ramp_currents,
        "cap_level_v":          cap_levels,
        "cap_input_a":          cap_inputs,
        "capacitance_f":        capacitance,
        "delay_slope_v_per_s":  slopes[slope_order],
        "delay_s":              delays[slope_order],
        "dead_current_a":       currents[order],
        "dead_time_s":          deads[order],
        "rz_ohm":               rz,
        "top_capacitance_f":    top_capacitance,
        "noise_input_a":        np.array(noise_inputs)[noise_order],
        "noise_frequency_hz":   frequency,
        "mirror_noise_a_rthz":  np.array(noise_rows)[noise_order],
        "comparator_frequency_hz":  comparator["frequency"],
        "comparator_input_v_rthz":  comparator["input"],
        "comparator_band_hz":   comparator["band_hz"],
    }
    return params


def comparator_noise(folder):
    """The comparator's input-referred density, the band it follows, and its
    rms input noise to 10 GHz.

    The band is the -3 dB frequency of the noise run's own gain, from the
    input to the second stage's loads (output / input of the run); the model
    integrates the input-referred density up to it. Past it the input reaches
    the decision attenuated, and the noise that the second pair makes there
    stands for edges that the gain node does not follow. The output density
    to 10 GHz over the low-frequency gain, the figure taken before, is an
    upper bound.
    """
    table = read_table(folder / "comparator_noise.dat", ("frequency", "output", "input"))
    return {
        "frequency": table["frequency"],
        "input": table["input"],
        "band_hz": extract.follow_band(table["frequency"], table["output"], table["input"]),
        "bound_v": float(extract.input_noise_rms(table["frequency"], table["output"], table["input"],
                                                 LOW_FREQUENCY_HZ)),
    }


def loop_source_currents(folder):
    """Source currents of reset_loop runs 2 onwards, read from its foreach line."""
    deck = (folder / "reset_loop.deck").read_text()
    match = re.search(r"^\s*foreach\s+level\s+(.+)$", deck, re.MULTILINE)
    if not match:
        raise ExtractError("reset_loop.deck: no foreach line of ramp currents")
    currents = [extract.si_number(field) for field in match.group(1).split()]
    if len(currents) != LOOP_RUNS:
        raise ExtractError(f"reset_loop.deck: {len(currents)} ramp currents, expected {LOOP_RUNS}")
    return np.array(currents[1:])


def resistor_shares(folder):
    shares = {}
    for name, prefix in (("mirror", "onoise_r.xmir."), ("comparator", "onoise_r.xcmp.")):
        header, rows = read_columns(folder / f"{name}_noise_sources.dat")
        frequency = rows[:, 0]
        row = rows[np.argmin(np.abs(np.log(frequency / 1e6)))]
        shares[name] = extract.resistor_noise_share(header, row, prefix)
    return shares


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def converter_points(folder):
    """Pulse count, frequency and pin current of each converter run."""
    points = []
    for index, nominal in enumerate(CONVERTER_UA, start=1):
        count, measured, current, _ = sweep_point(folder / f"converter_{index}.dat")
        if count < 2 or not np.isfinite(measured):
            raise BenchError(f"the transistor converter gave {count} pulses at {nominal} uA")
        points.append((nominal, measured, current))
    return points


def run(folder, root, header, netlist, corner):
    spiceinit(folder)

    def simulate(name, parameters=None):
        run_deck(write_deck(name, root, folder, header, netlist, parameters), folder)

    # The transistor converter, the longest run, needs nothing from the
    # block runs, so it runs beside them.
    transistors = start_deck(write_deck("converter", root, folder, header, netlist), folder)
    try:
        # block runs; the comparator's noise is read under the trip level
        simulate("reset_loop")
        loop = loop_parameters(folder)
        simulate("integrator_rz")
        simulate("ramp_current")
        simulate("ramp_cap")
        simulate("mirror_noise")
        simulate("comparator_noise", {"level": loop[0] - COMPARATOR_NOISE_UNDER_V})

        save_parameters(collect(folder, corner, loop), folder / PARAMETER_FILE)
        converter = Converter(load_parameters(folder / PARAMETER_FILE))
        bound = comparator_noise(folder)["bound_v"]
    except BaseException:
        abandon_deck(transistors)
        raise

    finish_deck(transistors)
    points = converter_points(folder)

    gain, offset = gain_and_offset(converter, np.linspace(5e-6, 100e-6, 20))

    # Silent poly resistors would make the noise figures read low.
    shares = resistor_shares(folder)
    for name, share in shares.items():
        if share <= 0:
            raise BenchError(f"the {name}'s poly resistors add no noise in .noise")

    model = {nominal: converter.frequency(current) for nominal, _, current in points}
    errors = {nominal: 100.0 * (model[nominal] / measured - 1.0) for nominal, measured, _ in points}
    _, measured50, current50 = points[CONVERTER_UA.index(50)]
    at50 = converter.period(current50)

    _print("trip_level_v", converter.trip_level)
    _print("charge_pc", at50.charge_c * 1e12)
    _print("capacitance_pf", at50.charge_c / converter.trip_level * 1e12)
    _print("top_capacitance_pf", converter.params["top_capacitance_f"] * 1e12)
    _print("rz_ohm", converter.params["rz_ohm"])
    _print("rzc_ns", at50.rz_c_s * 1e9)
    _print("mirror_gain", gain)
    _print("mirror_offset_na", offset * 1e9)
    _print("delay50_ns", at50.delay_s * 1e9)
    _print("dead50_ns", at50.dead_s * 1e9)
    _print("iin50_ua", current50 * 1e6)
    _print("f50_transistor_mhz", measured50 / 1e6)
    _print("f50_model_mhz", at50.frequency_hz / 1e6)
    _print("f50_signed_error_pct", errors[50])
    _print("f50_error_pct", abs(errors[50]))
    for nominal, measured, _ in points:
        if nominal != 50:
            _print(f"f{nominal}_transistor_mhz", measured / 1e6)
            _print(f"f{nominal}_model_mhz", model[nominal] / 1e6)
            _print(f"f{nominal}_error_pct", errors[nominal])
    _print("comparator_band_mhz", converter.params["comparator_band_hz"] / 1e6)
    _print("comparator_noise_uv", converter.comparator_noise_v * 1e6)
    _print("comparator_noise_10g_uv", bound * 1e6)
    _print("mirror_resistor_noise_pct", 100.0 * shares["mirror"])
    _print("comparator_resistor_noise_pct", 100.0 * shares["comparator"])
    print("note: jitter10_pct is an estimate from .noise densities, since ngspice has "
          "no periodic noise analysis and its devices are silent in transient; the "
          "comparator's noise is taken over the band it follows, and jitter10_bound_pct "
          "takes it to 10 GHz")
    at10 = converter.period(NOISE_INPUT_A)
    _print("jitter10_pct", 100.0 * converter.period_jitter(at10) / at10.period_s)
    bound_jitter = math.hypot(converter.mirror_jitter(at10), bound / at10.slope_v_per_s)
    _print("jitter10_bound_pct", 100.0 * bound_jitter / at10.period_s)


def command_bench_paths():
    """The run folder, header and netlist that signoff gives a command bench.

    Raises KeyError naming an unset variable and BenchError for a header or
    netlist that is not a file.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return folder, header, netlist


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    try:
        folder, header, netlist = command_bench_paths()
    except KeyError as missing:
        print(f"model_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    try:
        run(folder, Path.cwd(), header, netlist, corner)
    except (BenchError, ExtractError, ParameterError, WaveformError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
