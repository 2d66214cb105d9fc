# ----------------------------------------------------------------------------
# test_counter_bench.py    case file and output reading of counter_bench
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from lissome_ramp import counter_bench
from lissome_ramp.counter_bench import CounterError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

GOOD = """\
code tt_2ua 4
code tt_2ua 5
case tt_2ua codes 2 differ 0 failures 0
FAIL tt_100ua at edge 310: code 203, 204 pulses in the gate
code tt_100ua 203
case tt_100ua codes 1 differ 1 failures 1
summary codes 3 differ 1 unknown 0 failures 1
bench/counter/lr_counter_tb.sv:266: $finish called at 18762000000 (10fs)
"""


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_case_line_in_ten_femtosecond_units():
    line = counter_bench.case_line("tt_100ua", 100e-9, 56e-12, 10, 4)
    assert line == "tt_100ua 10000000 5600 10 4 -1 0"


def test_case_line_change_and_reset():
    line = counter_bench.case_line("mixed", 200e-9, 0.0, 8, 4, change_to=10, reset_mid=True)
    assert line.split()[1:] == ["20000000", "0", "8", "4", "10", "1"]


@pytest.mark.parametrize("period, jitter", [(0.0, 1e-12), (-1e-7, 1e-12), (1e-7, -1e-12)])
def test_case_line_refuses_bad_times(period, jitter):
    with pytest.raises(CounterError):
        counter_bench.case_line("bad", period, jitter, 10, 4)


def test_model_cases_follow_the_input():
    lines = counter_bench.model_cases(CASES)
    assert len(lines) == len(counter_bench.MODEL_CORNERS) * len(counter_bench.MODEL_UA)
    typical = {line.split()[0]: int(line.split()[1]) for line in lines if line.startswith("tt_")}

    # about 10 MHz at 100 uA, and the period close to 1/I from 2 to 100 uA
    assert 90e-9 < typical["tt_100ua"] * counter_bench.UNIT_S < 110e-9
    assert 45 < typical["tt_2ua"] / typical["tt_100ua"] < 55


def test_model_cases_fail_on_a_missing_file(tmp_path):
    shutil.copy(CASES / "counter_model_tt.json", tmp_path / "counter_model_tt.json")
    with pytest.raises(CounterError, match="no parameter file"):
        counter_bench.model_cases(tmp_path)


def test_model_cases_fail_on_a_garbled_file(tmp_path):
    for corner in counter_bench.MODEL_CORNERS:
        shutil.copy(CASES / f"counter_model_{corner}.json", tmp_path / f"counter_model_{corner}.json")
    shutil.copy(CASES / "model_params_garbled.json", tmp_path / "counter_model_ss_cold.json")
    with pytest.raises(CounterError):
        counter_bench.model_cases(tmp_path)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def test_parse_testbench_reads_cases_and_summary():
    cases, figures = counter_bench.parse_testbench(GOOD, ["tt_2ua", "tt_100ua"])
    assert cases == [("tt_2ua", 2, 0, 0), ("tt_100ua", 1, 1, 1)]
    assert figures == {"codes": 3, "differ": 1, "unknown": 0, "failures": 1, "largest": 203}


def test_parse_testbench_needs_every_case_in_order():
    with pytest.raises(CounterError, match="ran cases"):
        counter_bench.parse_testbench(GOOD, ["tt_100ua", "tt_2ua"])
    with pytest.raises(CounterError, match="ran cases"):
        counter_bench.parse_testbench(GOOD, ["tt_2ua", "tt_100ua", "gate_0"])


def test_parse_testbench_needs_a_summary():
    without = "\n".join(line for line in GOOD.splitlines() if not line.startswith("summary"))
    with pytest.raises(CounterError, match="no summary"):
        counter_bench.parse_testbench(without, ["tt_2ua", "tt_100ua"])


def test_parse_testbench_refuses_an_unread_line():
    with pytest.raises(CounterError, match="unread"):
        counter_bench.parse_testbench(GOOD + "ERROR cannot open cases.txt\n", ["tt_2ua", "tt_100ua"])
    with pytest.raises(CounterError, match="unread"):
        counter_bench.parse_testbench(GOOD.replace("codes 2 differ", "codes two differ"),
                                      ["tt_2ua", "tt_100ua"])


def test_parse_testbench_checks_the_code_count():
    dropped = GOOD.replace("code tt_2ua 5\n", "")
    with pytest.raises(CounterError, match="printed 2 codes and counted 3"):
        counter_bench.parse_testbench(dropped, ["tt_2ua", "tt_100ua"])


def test_parse_reset():
    figures = counter_bench.parse_reset("summary codes 5 unknown 2 failures 3\n")
    assert figures == {"codes": 5, "unknown": 2, "failures": 3}
    with pytest.raises(CounterError, match="no summary"):
        counter_bench.parse_reset("FAIL at 220.000 ns: unknown output\n")
    with pytest.raises(CounterError, match="unread"):
        counter_bench.parse_reset("summary codes 5 unknown x failures 3\n")
    with pytest.raises(CounterError, match="2 summaries"):
        counter_bench.parse_reset("summary codes 5 unknown 0 failures 0\n" * 2)


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def test_reset_test_runs_clean_on_the_rtl(tmp_path):
    output = counter_bench.simulate([ROOT / counter_bench.RTL, ROOT / counter_bench.RESET_TEST], tmp_path,
                                    "reset")
    assert counter_bench.parse_reset(output) == {"codes": 5, "unknown": 0, "failures": 0}


def test_simulate_fails_on_a_missing_source(tmp_path):
    with pytest.raises(CounterError, match="iverilog failed"):
        counter_bench.simulate([tmp_path / "absent.sv"], tmp_path, "absent")
