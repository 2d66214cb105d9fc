# ----------------------------------------------------------------------------
# test_model_bench.py    deck assembly and failures of the model bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lissome_ramp import model_bench
from lissome_ramp.extract import ExtractError
from lissome_ramp.model import Converter, load_parameters, save_parameters
from lissome_ramp.model_bench import BenchError


def test_includes_are_written_in_place(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "inner.spice").write_text("r1 a 0 1k\n")
    (tmp_path / "bench" / "outer.spice").write_text("* outer\n.include bench/inner.spice\n.end\n")
    text = model_bench.inline(tmp_path / "bench" / "outer.spice", tmp_path)
    assert "r1 a 0 1k" in text
    assert ".include" not in text


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.spice").write_text("* deck\n.include bench/none.spice\n")
    with pytest.raises(BenchError, match="missing"):
        model_bench.inline(tmp_path / "deck.spice", tmp_path)


def test_parameter_line_is_replaced_once(tmp_path):
    folder = tmp_path / "bench" / "model"
    folder.mkdir(parents=True)
    (folder / "probe.spice").write_text("* probe\n.param level = 0.39\nv1 a 0 {level}\n.end\n")
    path = model_bench.write_deck("probe", tmp_path, tmp_path, "h.spice", "n.spice", {"level": 0.3888})
    lines = path.read_text().splitlines()
    assert lines[:3] == ["* probe", ".include h.spice", ".include n.spice"]
    assert ".param level = 0.3888" in lines
    with pytest.raises(BenchError, match="expected one .param vth"):
        model_bench.write_deck("probe", tmp_path, tmp_path, "h.spice", "n.spice", {"vth": 0.4})


def test_loop_currents_come_from_the_deck(tmp_path):
    (tmp_path / "reset_loop.deck").write_text("foreach level 0.5u 2u 5u 10u 20u 35u 50u 75u 100u\n")
    currents = model_bench.loop_source_currents(tmp_path)
    assert currents == pytest.approx(np.array([2, 5, 10, 20, 35, 50, 75, 100]) * 1e-6)
    (tmp_path / "reset_loop.deck").write_text("foreach level 2u 5u\n")
    with pytest.raises(ExtractError, match="2 ramp currents"):
        model_bench.loop_source_currents(tmp_path)


def test_unset_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 2
    assert "is not set" in capsys.readouterr().err


def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model_bench.main() == 1
    assert "header.spice: missing" in capsys.readouterr().err


def test_missing_block_tables_fail(tmp_path):
    with pytest.raises(Exception, match="reset_loop_1.dat: missing"):
        model_bench.loop_parameters(tmp_path)


# ----------------------------------------------------------------------------
# collect() on small synthetic tables
# ----------------------------------------------------------------------------
from test_extract import cap_line  # noqa: E402

LOOP_DECK = "foreach level 0.5u 2u 5u 10u 20u 35u 50u 75u 100u\n"
NOMINAL = np.array([2, 5, 10, 20, 35, 50, 75, 100]) * 1e-6


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    body = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    path.write_text(" ".join(names) + "\n" + body + "\n")


def block_tables(folder, rz=500.0, top=24.8e-12, port=0.45e-12, pole=80e6):
    (folder / "reset_loop.deck").write_text(LOOP_DECK)
    pins = np.linspace(0.1e-6, 110e-6, 12)
    for index, level in enumerate((0.0, 0.2, 0.44), start=1):
        write_table(folder / f"ramp_current_{index}.dat", ("pin", "iout", "level"),
                    (pins, 0.99 * pins * (1 - 0.02 * level), np.full(pins.size, level)))
    (folder / "integrator_rz.txt").write_text(f"rz_ohm {rz}\nron_ohm 11.6\n")
    lines = [cap_line(current, level, current / 10e-12, top, port, rz=rz)
             for current in (2e-6, 100e-6) for level in (0.0, 0.2, 0.4)]
    (folder / "ramp_cap.txt").write_text("".join(lines))
    frequency = np.geomspace(1.0, 1e9, 91)
    for index, current in enumerate((100e-6, 2e-6), start=1):
        write_table(folder / f"mirror_noise_{index}.dat", ("frequency", "density", "input"),
                    (frequency, np.full(frequency.size, current * 1e-7), np.full(frequency.size, current)))
    comparator = np.geomspace(1.0, 1e10, 101)
    density = np.full(comparator.size, 20e-9)
    write_table(folder / "comparator_noise.dat", ("frequency", "output", "input"),
                (comparator, 3.9 * density / np.sqrt(1 + (comparator / pole) ** 2), density))


def synthetic_loop(currents=NOMINAL):
    # the runs in deck order, with the slopes in the same order as the currents
    slopes = currents / 25e-12
    delays = 6e-9 + 0.5 / slopes
    deads = 5e-9 - 40e-15 / currents
    return 0.3987, slopes, delays, deads, currents * 0.9999


def test_collect_builds_a_valid_parameter_set(tmp_path):
    block_tables(tmp_path)
    # a deck whose runs are not in ascending order
    order = np.array([7, 0, 6, 1, 5, 2, 4, 3])
    deck = " ".join(f"{value * 1e6:g}u" for value in NOMINAL[order])
    (tmp_path / "reset_loop.deck").write_text(f"foreach level 0.5u {deck}\n")
    params = model_bench.collect(tmp_path, "tt", synthetic_loop(NOMINAL[order]))
    assert params["corner"] == "tt"
    assert params["trip_level_v"] == 0.3987
    assert params["rz_ohm"] == pytest.approx(500.0)
    assert params["top_capacitance_f"] == pytest.approx(24.8e-12, rel=1e-9)
    assert params["capacitance_f"] == pytest.approx(np.full((3, 2), 25.25e-12), rel=1e-9)
    assert list(params["cap_input_a"]) == [2e-6, 100e-6]
    # the dead time follows the measured current, the delay the slope
    assert params["dead_current_a"] == pytest.approx(NOMINAL * 0.9999)
    assert params["dead_time_s"] == pytest.approx(5e-9 - 40e-15 / NOMINAL)
    assert params["delay_slope_v_per_s"] == pytest.approx(NOMINAL / 25e-12)
    assert params["delay_s"] == pytest.approx(6e-9 + 0.5 * 25e-12 / NOMINAL)
    assert list(params["noise_input_a"]) == [2e-6, 100e-6]
    assert params["mirror_noise_a_rthz"][0][0] == pytest.approx(2e-13)
    assert params["ramp_current_a"][1][5] == pytest.approx(0.99 * params["ramp_input_a"][5] * 0.996)
    assert params["comparator_band_hz"] == pytest.approx(80e6, rel=0.01)
    # the set passes the parameter file's checks and gives a converter
    path = tmp_path / "model_params.json"
    save_parameters(params, path)
    converter = Converter(load_parameters(path))
    assert converter.rz_c == pytest.approx(500.0 * 24.8e-12)
    band = params["comparator_band_hz"]
    assert converter.comparator_noise_v == pytest.approx(20e-9 * np.sqrt(band - 100.0), rel=1e-6)


def test_collect_refuses_a_loop_current_off_its_setting(tmp_path):
    block_tables(tmp_path)
    level, slopes, delays, deads, currents = synthetic_loop()
    currents = currents.copy()
    currents[3] *= 1.05
    with pytest.raises(ExtractError, match=r"4.99% from its setting"):
        model_bench.collect(tmp_path, "tt", (level, slopes, delays, deads, currents))


def test_collect_without_the_rz_run_fails(tmp_path):
    block_tables(tmp_path)
    (tmp_path / "integrator_rz.txt").unlink()
    with pytest.raises(ExtractError, match="integrator_rz.txt: missing"):
        model_bench.collect(tmp_path, "tt", synthetic_loop())


def test_comparator_band_and_bound(tmp_path):
    block_tables(tmp_path, pole=30e6)
    noise = model_bench.comparator_noise(tmp_path)
    assert noise["band_hz"] == pytest.approx(30e6, rel=0.01)
    # the bound integrates the output to 10 GHz over the low-frequency gain:
    # a white 20 nV through one pole gives 20 nV sqrt(pi / 2 fp)
    assert noise["bound_v"] == pytest.approx(20e-9 * np.sqrt(np.pi / 2 * 30e6), rel=0.01)


def test_parameter_values_are_written_with_six_digits(tmp_path):
    folder = tmp_path / "bench" / "model"
    folder.mkdir(parents=True)
    (folder / "probe.spice").write_text("* probe\n.PARAM Level=0.39\nv1 a 0 {level}\n.end\n")
    path = model_bench.write_deck("probe", tmp_path, tmp_path, "h.spice", "n.spice", {"level": 0.388754321})
    assert ".param level = 0.388754" in path.read_text().splitlines()


def test_converter_points_need_two_pulses(tmp_path):
    time = np.linspace(0.0, 1e-6, 1001)
    for index in range(1, len(model_bench.CONVERTER_UA) + 1):
        fout = np.where((time % 0.2e-6) < 0.01e-6, 1.4, 0.0) if index != 2 else np.zeros(time.size)
        write_table(tmp_path / f"converter_{index}.dat", ("time", "fout", "iin", "supply"),
                    (time, fout, np.full(time.size, 10e-6), np.full(time.size, 1.4)))
    with pytest.raises(BenchError, match="0 pulses at 10 uA"):
        model_bench.converter_points(tmp_path)


def test_loop_parameters_read_the_dead_time_on_the_top_plate(tmp_path):
    from test_rz import RZ, loop_with_rz
    from test_model import CAP
    currents = [0.5e-6] + list(NOMINAL)
    for index, current in enumerate(currents, start=1):
        time, port, top, cmp, rst, answers = loop_with_rz(current, 6.5e-9, 5.5e-9, step=0.2e-9)
        write_table(tmp_path / f"reset_loop_{index}.dat", model_bench.LOOP_COLUMNS,
                    (time, port, cmp, rst, np.full(time.size, 1.4), top, np.full(time.size, current)))
    level, slopes, delays, deads, measured = model_bench.loop_parameters(tmp_path)
    assert level == pytest.approx(0.4 + 0.5e-6 / CAP * 6.5e-9, abs=1e-5)
    assert deads == pytest.approx(np.full(8, 5.5e-9), abs=0.1e-9)
    # the trip level holds the slow run's overshoot, which the delay gives back
    assert delays == pytest.approx(6.5e-9 - (level - 0.4) / slopes, abs=1e-12)
    assert slopes == pytest.approx(NOMINAL / CAP, rel=1e-6)
    assert measured == pytest.approx(NOMINAL, rel=1e-9)
    assert RZ * CAP > 10e-9
