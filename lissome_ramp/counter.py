# ----------------------------------------------------------------------------
# counter.py    counter codes against fout pulses, from conv_counter
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_table, rising_edges

TABLE = "counter.dat"
CODE_BITS = 20
COLUMNS = ("time", "fout", "supply", "clk", "rst_n", "valid") + tuple(f"code{bit}" for bit in range(CODE_BITS))

# lr_counter's clk edges: the internal reset releases on the second edge
# after rst_n rises, and a pulse whose first clk edge is e1 is added to the
# count on edge e1 + 2
RELEASE_EDGES = 2
SYNC_EDGES = 2

# a logic level lies within 10% of the supply from its rail
RAIL_SHARE = 0.1


class CounterError(RuntimeError):
    pass


def _print(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------
def logic_level(value, supply):
    """0 or 1 for a level near a rail, None for one between."""
    if abs(value) <= RAIL_SHARE * supply:
        return 0
    if abs(value - supply) <= RAIL_SHARE * supply:
        return 1
    return None


def sample(table, name, time):
    return float(np.interp(time, table["time"], table[name]))


def release_edge(clock, table, level):
    """Index of the clk edge on which the counter leaves reset."""
    releases = rising_edges(table["time"], table["rst_n"], level)
    if releases.size == 0:
        raise CounterError("rst_n never rises")
    after = np.searchsorted(clock, releases[0], side="right")
    edge = after + RELEASE_EDGES - 1
    if edge >= clock.size:
        raise CounterError(f"the table ends before the reset release after rst_n rises at {releases[0] * 1e9:.2f} ns")
    return int(edge)


def read_code(table, time, supply):
    code = 0
    for bit in range(CODE_BITS):
        value = sample(table, f"code{bit}", time)
        state = logic_level(value, supply)
        if state is None:
            raise CounterError(f"code bit {bit} is unknown at {time * 1e9:.2f} ns ({value:.3g} V)")
        code |= state << bit
    return code


# ----------------------------------------------------------------------------
# Codes and gates
# ----------------------------------------------------------------------------
def gates(table):
    """(code, pulses) of every code that valid presents, in order.

    A fout rising edge whose first clk edge is e1 falls in the gate of the
    code presented after clk edge V when V' - 2 < e1 <= V - 2, where V' is
    the edge of the previous code. The first gate opens at the release edge
    R, so there e1 > R.
    """
    supply = float(np.max(table["supply"]))
    level = 0.5 * supply
    time = table["time"]
    clock = rising_edges(time, table["clk"], level)
    if clock.size < 2:
        raise CounterError(f"{clock.size} clk edges")
    period = float(np.median(np.diff(clock)))

    release = release_edge(clock, table, level)
    pulses = rising_edges(time, table["fout"], level)
    first_clock = np.searchsorted(clock, pulses, side="right")

    valids = rising_edges(time, table["valid"], level)
    if valids.size == 0:
        raise CounterError("valid never rises")

    results = []
    opened = release
    for rise in valids:
        edge = int(np.searchsorted(clock, rise, side="left")) - 1
        if edge <= release:
            raise CounterError(f"valid rises at {rise * 1e9:.2f} ns, before the reset release")
        middle = clock[edge] + 0.5 * period
        if middle > time[-1]:
            raise CounterError(f"the table ends inside the valid cycle at {rise * 1e9:.2f} ns")
        if logic_level(sample(table, "valid", middle), supply) != 1:
            raise CounterError(f"valid is not high in the middle of its cycle at {middle * 1e9:.2f} ns")

        code = read_code(table, middle, supply)
        closed = edge - SYNC_EDGES
        counted = int(np.count_nonzero((first_clock > opened) & (first_clock <= closed)))
        results.append((code, counted))
        opened = closed
    return results


def report(directory):
    table = read_table(Path(directory) / TABLE, COLUMNS)
    results = gates(table)
    for number, (code, counted) in enumerate(results, start=1):
        _print(f"code_{number}", code)
        _print(f"pulses_{number}", counted)
    if len(results) < 2:
        raise CounterError(f"{len(results)} code read, two are needed")

    differences = [code - counted for code, counted in results]
    worst = int(np.argmax(np.abs(differences)))
    _print("codes", len(results))
    _print("code_error", abs(differences[worst]))
    _print("code_difference", differences[worst])
    _print("pulses", results[worst][1])
