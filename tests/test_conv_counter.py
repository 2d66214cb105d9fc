# ----------------------------------------------------------------------------
# test_conv_counter.py    counter codes against synthetic pulse trains
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from lissome_ramp import counter, post
from lissome_ramp.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
SUPPLY = 1.4
EDGE = 0.15 * NS
PERIOD = 20 * NS
FIRST_CLOCK = 5 * NS
CLOCK_EDGES = 60
RELEASE = 400 * NS

# 16-cycle gates: rst_n rises before edge 20, so the counter leaves reset on
# edge 21 and presents codes after edges 37 and 53
VALID_EDGES = (37, 53)


def clock_time(edge):
    return FIRST_CLOCK + edge * PERIOD


# fout rising edges as (first clk edge after it, ns before that edge); the
# pulses are 5 ns wide, so those within 5 ns of an edge fall after it
TRAIN = [(21, 8.0), (22, 3.0), (25, 12.0), (30, 18.0), (35, 4.0),
         (36, 2.0), (40, 9.0), (44, 1.0), (51, 3.0), (52, 3.0), (55, 10.0)]
FIRST_PULSES = 4
SECOND_PULSES = 4


def levels(transitions, initial, end):
    """Breakpoints of a signal that moves to each level in EDGE."""
    times, values = [0.0], [initial]
    for start, level in sorted(transitions):
        times += [start, start + EDGE]
        values += [values[-1], level]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def pulse(start, width):
    return [(start, SUPPLY), (start + width, 0.0)]


def write_run(folder, codes, train=TRAIN, unknown_bit=None, valid_edges=VALID_EDGES):
    """counter.dat with codes presented after valid_edges, each held until
    the next valid."""
    end = clock_time(CLOCK_EDGES) + 5 * NS
    signals = {}

    clock = []
    for edge in range(CLOCK_EDGES):
        clock += pulse(clock_time(edge) - 0.5 * EDGE, 0.5 * PERIOD)
    signals["clk"] = levels(clock, 0.0, end)
    signals["rst_n"] = levels([(RELEASE, SUPPLY)], 0.0, end)

    fout = []
    for edge, before in train:
        fout += pulse(clock_time(edge) - before * NS, 5 * NS)
    signals["fout"] = levels(fout, 0.0, end)

    valid = []
    bits = {bit: [] for bit in range(counter.CODE_BITS)}
    for edge, code in zip(valid_edges, codes):
        start = clock_time(edge) + 0.1 * NS
        valid += pulse(start, PERIOD)
        for bit in range(counter.CODE_BITS):
            bits[bit].append((start, SUPPLY * ((code >> bit) & 1)))
    if unknown_bit is not None:
        bits[unknown_bit].append((clock_time(valid_edges[-1]) + 0.1 * NS, 0.5 * SUPPLY))
    signals["valid"] = levels(valid, 0.0, end)
    for bit in range(counter.CODE_BITS):
        signals[f"code{bit}"] = levels(bits[bit], 0.0, end)

    time = np.unique(np.concatenate([times for times, _ in signals.values()]))
    columns = {"time": time, "supply": np.full_like(time, SUPPLY)}
    for name, (times, values) in signals.items():
        columns[name] = np.interp(time, times, values)
    names = list(counter.COLUMNS)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][row]:.12e}" for name in names)
                                for row in range(time.size)]
    (folder / counter.TABLE).write_text("\n".join(rows) + "\n")


def figures(capsys, folder):
    counter.report(folder)
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_exact_codes(tmp_path, capsys):
    write_run(tmp_path, (FIRST_PULSES, SECOND_PULSES))
    result = figures(capsys, tmp_path)
    assert result["pulses_1"] == FIRST_PULSES
    assert result["pulses_2"] == SECOND_PULSES
    assert result["codes"] == 2
    assert result["code_error"] == 0


@pytest.mark.parametrize("codes, error, difference", [
    ((FIRST_PULSES + 2, SECOND_PULSES - 1), 2, 2),
    ((FIRST_PULSES + 1, SECOND_PULSES - 3), 3, -3),
])
def test_worst_code(tmp_path, capsys, codes, error, difference):
    write_run(tmp_path, codes)
    result = figures(capsys, tmp_path)
    assert result["code_error"] == error
    assert result["code_difference"] == difference


def test_wide_code(tmp_path, capsys):
    write_run(tmp_path, (FIRST_PULSES + (1 << 19), SECOND_PULSES))
    result = figures(capsys, tmp_path)
    assert result["code_1"] == FIRST_PULSES + (1 << 19)
    assert result["code_error"] == 1 << 19


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_unknown_bit_fails(tmp_path):
    write_run(tmp_path, (FIRST_PULSES, SECOND_PULSES), unknown_bit=3)
    with pytest.raises(counter.CounterError, match="bit 3"):
        counter.report(tmp_path)


def test_no_valid_fails(tmp_path):
    write_run(tmp_path, (), valid_edges=())
    with pytest.raises(counter.CounterError, match="valid never rises"):
        counter.report(tmp_path)


def test_one_code_fails(tmp_path):
    write_run(tmp_path, (FIRST_PULSES,), valid_edges=VALID_EDGES[:1])
    with pytest.raises(counter.CounterError, match="two are needed"):
        counter.report(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        counter.report(tmp_path)
    assert post.main(["conv_counter", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "counter_garbled.dat", tmp_path / counter.TABLE)
    with pytest.raises(WaveformError, match="not a number"):
        counter.report(tmp_path)
    assert post.main(["conv_counter", str(tmp_path)]) == 1
