# ----------------------------------------------------------------------------
# test_post.py    bench figures from synthetic tables
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lissome_ramp import post

UA = 1e-6
GAIN = 1e11  # Hz per A, 10 MHz at 100 uA


def write_table(path, frequency, stop, supply=1.4, current=50 * UA, idd=None, first=20e-9):
    """Pulses of 5 ns from `first` on, sampled only around their edges."""
    times = [0.0]
    levels = [0.0]
    edge = first
    while edge + 6e-9 < stop:
        times += [edge - 0.1e-9, edge + 0.1e-9, edge + 5e-9, edge + 5.2e-9]
        levels += [0.0, supply, supply, 0.0]
        edge += 1 / frequency
    times.append(stop)
    levels.append(0.0)
    columns = {"time": times, "fout": levels, "iin": [current] * len(times), "supply": [supply] * len(times)}
    if idd is not None:
        columns["idd"] = [idd] * len(times)
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[n][k]:.12e}" for n in names) for k in range(len(times))]
    path.write_text("\n".join(rows) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def sweep(tmp_path, stem, points, gain=lambda current: GAIN):
    for index, nominal in enumerate(points, start=1):
        current = nominal * UA
        freq = gain(current) * current
        write_table(tmp_path / f"{stem}_{index}.dat", freq, 2.5 / freq, current=current)


def test_linear_sweep(tmp_path, capsys):
    sweep(tmp_path, "sweep", post.SWEEP_UA)
    assert post.main(["conv_sweep", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["cycles_min"] == 3
    assert found["f_fs_mhz"] == pytest.approx(10.0, rel=1e-4)
    assert found["f_2u_mhz"] == pytest.approx(0.2, rel=1e-4)
    assert found["nl_pct"] == pytest.approx(0, abs=1e-3)
    assert found["fi_dev_pct"] == pytest.approx(0, abs=1e-3)


def test_sweep_with_a_low_current_error(tmp_path, capsys):
    sweep(tmp_path, "low", post.LOW_UA, gain=lambda current: GAIN * (1.06 if current < 3 * UA else 1.0))
    assert post.main(["conv_low", str(tmp_path)]) == 0
    assert figures(capsys)["fi_dev_pct"] == pytest.approx(6.0, rel=1e-3)


def test_sweep_reads_the_measured_pin_current(tmp_path, capsys):
    # the table says 2.2 uA where the setting was 2 uA: f/I must use 2.2
    sweep(tmp_path, "low", post.LOW_UA)
    write_table(tmp_path / "low_1.dat", GAIN * 2 * UA, 2.5 / (GAIN * 2 * UA), current=2.2 * UA)
    assert post.main(["conv_low", str(tmp_path)]) == 0
    assert figures(capsys)["fi_dev_pct"] == pytest.approx(100 * (1 - 2 / 2.2), rel=1e-3)


def test_missing_point_fails(tmp_path, capsys):
    sweep(tmp_path, "sweep", post.SWEEP_UA)
    (tmp_path / "sweep_4.dat").unlink()
    assert post.main(["conv_sweep", str(tmp_path)]) == 1
    assert "sweep_4.dat: missing" in capsys.readouterr().err


def test_dead_converter_fails(tmp_path, capsys):
    sweep(tmp_path, "sweep", post.SWEEP_UA)
    write_table(tmp_path / "sweep_1.dat", 1e3, 10e-6)
    assert post.main(["conv_sweep", str(tmp_path)]) == 1
    assert "pulses" in capsys.readouterr().err


def test_supply_shift(tmp_path, capsys):
    for index, (supply, freq) in enumerate(zip(post.SUPPLY_V, (4.9e6, 5.0e6, 5.1e6)), start=1):
        write_table(tmp_path / f"supply_{index}.dat", freq, 1e-6, supply=supply)
    assert post.main(["conv_supply", str(tmp_path)]) == 0
    assert figures(capsys)["f_shift_pct"] == pytest.approx(4.0, rel=1e-3)


def test_power_subtracts_the_input(tmp_path, capsys):
    write_table(tmp_path / "power.dat", 9e6, 1e-6, current=100 * UA, idd=260 * UA)
    assert post.main(["conv_power", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["idd_ua"] == pytest.approx(160.0, rel=1e-6)
    assert found["idd_total_ua"] == pytest.approx(260.0, rel=1e-6)


def test_start_counts_only_after_the_supply_ramp(tmp_path, capsys):
    # 2 MHz from 0.5 us: one pulse falls in the ramp, six in the 3 us after it
    write_table(tmp_path / "start_zero.dat", 2e6, 4e-6, first=0.55e-6)
    write_table(tmp_path / "start_supply.dat", 1e6, 4e-6, first=1.2e-6)
    assert post.main(["conv_start", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["start_zero_cycles"] == 6
    assert found["start_supply_cycles"] == 3
    assert found["start_cycles"] == 3


def test_usage_errors(tmp_path, monkeypatch, capsys):
    assert post.main([]) == 2
    assert post.main(["conv_unknown", str(tmp_path)]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["conv_sweep"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_period_spread():
    assert post.period_spread_pct([0.0, 1.0, 2.0, 3.0]) == pytest.approx(0.0)
    assert post.period_spread_pct([0.0, 1.0, 2.05]) == pytest.approx(5.0)
    assert post.period_spread_pct([0.0, 1.0, 1.93, 2.93]) == pytest.approx(7.0)
    assert post.period_spread_pct([0.0, 1.0]) == 0.0


def test_sweep_prints_the_period_spread(tmp_path, capsys):
    sweep(tmp_path, "low", post.LOW_UA)
    assert post.main(["conv_low", str(tmp_path)]) == 0
    assert figures(capsys)["period_spread_pct"] == pytest.approx(0, abs=1e-3)


def test_sweep_line_is_an_even_grid_of_fifteen():
    assert len(post.LINE_UA) == 15
    assert np.allclose(np.diff(post.LINE_UA), 7)
    assert (post.LINE_UA[0], post.LINE_UA[-1]) == (2, 100)


# a 5% error on the 20 uA reference alone moves f/I, never the line
def test_sweep_nonlinearity_leaves_out_the_reference_point(tmp_path, capsys):
    bump = lambda current: GAIN * (1.05 if abs(current - 20 * UA) < 0.1 * UA else 1.0)
    sweep(tmp_path, "sweep", post.SWEEP_UA, gain=bump)
    assert post.main(["conv_sweep", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["nl_pct"] == pytest.approx(0, abs=1e-3)
    assert found["fi_dev_pct"] == pytest.approx(100 * (1 - 1 / 1.05), rel=1e-3)


def test_sweep_dead_time(tmp_path, capsys):
    # T = 10 pC / I + 5 ns at every input
    dead = lambda current: 1.0 / (10e-12 + 5e-9 * current)
    sweep(tmp_path, "sweep", post.SWEEP_UA, gain=dead)
    assert post.main(["conv_sweep", str(tmp_path)]) == 0
    assert figures(capsys)["dead_eff_ns"] == pytest.approx(5.0, rel=2e-3)


def test_grid_check_adds_the_midpoints(tmp_path, capsys):
    coarse, mid = tmp_path / "sweep", tmp_path / "mid"
    coarse.mkdir()
    mid.mkdir()
    # a bump between the coarse points shows only on the fine grid
    bump = lambda current: GAIN * (1.02 if abs(current - 47.5 * UA) < 0.1 * UA else 1.0)
    sweep(coarse, "sweep", post.SWEEP_UA, gain=bump)
    sweep(mid, "mid", post.MID_UA, gain=bump)
    assert post.main(["grid", str(coarse), str(mid)]) == 0
    found = figures(capsys)
    assert found["nl_coarse_pct"] == pytest.approx(0, abs=1e-3)
    assert found["nl_fine_pct"] > 0.9
    assert found["nl_grid_change_pct"] == pytest.approx(found["nl_fine_pct"], abs=1e-6)


def test_grid_check_fails_on_a_missing_midpoint(tmp_path, capsys):
    coarse, mid = tmp_path / "sweep", tmp_path / "mid"
    coarse.mkdir()
    mid.mkdir()
    sweep(coarse, "sweep", post.SWEEP_UA)
    sweep(mid, "mid", post.MID_UA[:-1])
    assert post.main(["grid", str(coarse), str(mid)]) == 1
    assert "mid_14.dat: missing" in capsys.readouterr().err
    assert post.main(["grid", str(coarse)]) == 2
