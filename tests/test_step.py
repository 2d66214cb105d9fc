# ----------------------------------------------------------------------------
# test_step.py    step-response figures from synthetic pulse trains
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from lissome_ramp import step

CASES = Path(__file__).parent / "cases"
UA = 1e-6
NS = 1e-9
HIGH = 90 * NS
LOW = 4400 * NS
PULSE = 5 * NS
EDGE = 10 * NS


def write_train(path, periods, step_at, old, new, supply=1.4, nets=None):
    """Output pulses of 5 ns at the start of each period, and a pin current
    that moves from old to new in 10 ns from step_at.

    nets: name -> function of time for some of step.NETS; the others are
    written at a constant 0.5 V.
    """
    starts = np.concatenate(([20 * NS], 20 * NS + np.cumsum(periods)))
    times = [0.0]
    for edge in starts:
        times += [edge - 0.1 * NS, edge + 0.1 * NS, edge + PULSE, edge + PULSE + 0.2 * NS]
    times += [step_at, step_at + EDGE, starts[-1] + 50 * NS]
    times = np.unique(times)

    fout = np.zeros_like(times)
    for edge in starts:
        fout[(times >= edge + 0.1 * NS) & (times <= edge + PULSE)] = supply
    share = np.clip((times - step_at) / EDGE, 0.0, 1.0)
    columns = {"time": times, "fout": fout, "iin": old + (new - old) * share,
               "supply": np.full_like(times, supply)}
    for name in step.NETS:
        function = (nets or {}).get(name)
        columns[name] = np.full_like(times, 0.5) if function is None else function(times)
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][k]:.15e}" for name in names)
                                for k in range(times.size)]
    path.write_text("\n".join(rows) + "\n")
    return starts


def step_at_trip(periods, index):
    """A step that starts 0.3 ns before the output edge that ends period `index`."""
    return 20 * NS + np.sum(periods[:index + 1]) - 0.3 * NS


def write_runs(folder, down_after, up_after, nets_down=None, nets_up=None):
    down = np.array([HIGH] * 11 + list(down_after))
    write_train(folder / "step_down.dat", down, step_at_trip(down, 10), 100 * UA, 2 * UA, nets=nets_down)
    up = np.array([LOW] * 3 + list(up_after))
    write_train(folder / "step_up.dat", up, step_at_trip(up, 2), 2 * UA, 100 * UA, nets=nets_up)


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def tail(first, size, ratio=0.78, start=-0.6):
    return [first] + [start * ratio ** k for k in range(size - 1)]


def test_both_directions(tmp_path, capsys):
    down = [LOW * 0.86, LOW * 0.999, LOW, LOW]
    up = [HIGH * (1 + error / 100) for error in tail(16.0, 14)]
    write_runs(tmp_path, down, up)
    assert step.main([str(tmp_path)]) == 0
    found = figures(capsys)

    assert found["high_period_ns"] == pytest.approx(90.0, rel=1e-6)
    # The tables are sampled only at the edges, so the largest step is the
    # first period after the step up, from the end of the input edge to the
    # sample before the next output edge.
    assert found["high_step_max_ps"] == pytest.approx((1.16 * HIGH - 9.8 * NS) * 1e12, rel=1e-6)
    assert found["low_period_us"] == pytest.approx(4.4, rel=1e-6)
    assert found["step_down_first_pct"] == pytest.approx(-14.0, abs=1e-6)
    assert found["step_down_second_pct"] == pytest.approx(-0.1, abs=1e-6)
    assert found["step_down_third_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["step_down_settle_periods"] == 1
    # the 10 ns edge starts 0.3 ns before the first period and adds 98 uA x 4.7 ns
    edge = 98 * UA * (EDGE / 2 - 0.3 * NS)
    current = 2 * UA + edge / (0.86 * LOW)
    assert found["step_down_first_iin_ua"] == pytest.approx(current / UA, rel=1e-4)
    assert found["step_down_mirror_charge_pc"] == pytest.approx((0.14 * LOW * 2 * UA - edge) * 1e12, rel=1e-3)

    assert found["step_up_first_pct"] == pytest.approx(16.0, abs=1e-6)
    assert found["step_up_second_pct"] == pytest.approx(-0.6, abs=1e-6)
    # -0.6 x 0.78^k falls inside 0.2% at k = 5, the seventh period
    assert found["step_up_settle_periods"] == 6
    edge = -98 * UA * (EDGE / 2 - 0.3 * NS)
    assert found["step_up_mirror_charge_pc"] == pytest.approx((-0.16 * HIGH * 100 * UA - edge) * 1e12, rel=1e-3)


def test_a_step_inside_a_ramp_leaves_that_period_out(tmp_path, capsys):
    down = np.array([HIGH] * 11 + [LOW * 1.2, LOW * 0.95, LOW, LOW])
    # the step starts 40 ns into the eleventh period, so the next one is the first
    write_train(tmp_path / "step_down.dat", down, 20 * NS + 10 * HIGH + 40 * NS, 100 * UA, 2 * UA)
    up = np.array([LOW] * 3 + [HIGH] * 12)
    write_train(tmp_path / "step_up.dat", up, step_at_trip(up, 2), 2 * UA, 100 * UA)
    assert step.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["step_down_first_pct"] == pytest.approx(20.0, abs=1e-6)
    assert found["step_down_second_pct"] == pytest.approx(-5.0, abs=1e-6)
    assert found["step_up_first_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["step_up_settle_periods"] == 0


def test_net_levels_against_the_other_run(tmp_path, capsys):
    # vb sits at 1.24 V at 100 uA and 1.50 V at 2 uA, and on the step up
    # settles in 360 ns
    def vb_down(times):
        return np.full_like(times, 1.24)

    def vb_up(times):
        start = step_at_trip(np.array([LOW] * 3), 2)
        late = np.clip(times - start, 0.0, None)
        return np.where(times < start, 1.50, 1.24 + 0.26 * np.exp(-late / 360e-9))

    up = [HIGH] * 14
    write_runs(tmp_path, [LOW] * 4, up, {"vb": vb_down}, {"vb": vb_up})
    assert step.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["step_up_vb_first_mv"] > found["step_up_vb_second_mv"] > 100
    assert found["step_down_vb_first_mv"] == pytest.approx(-260.0, abs=1e-6)
    assert found["step_up_n3_first_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_table_fails(tmp_path, capsys):
    write_runs(tmp_path, [LOW] * 4, [HIGH] * 12)
    (tmp_path / "step_up.dat").unlink()
    assert step.main([str(tmp_path)]) == 1
    assert "step_up.dat: missing" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    write_runs(tmp_path, [LOW] * 4, [HIGH] * 12)
    shutil.copy(CASES / "table_garbled.dat", tmp_path / "step_down.dat")
    assert step.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_table_without_supply_fails(tmp_path, capsys):
    write_runs(tmp_path, [LOW] * 4, [HIGH] * 12)
    shutil.copy(CASES / "table_good.dat", tmp_path / "step_down.dat")
    assert step.main([str(tmp_path)]) == 1
    assert "no column supply" in capsys.readouterr().err


def test_run_without_a_step_fails(tmp_path, capsys):
    write_runs(tmp_path, [LOW] * 4, [HIGH] * 12)
    periods = np.array([HIGH] * 20)
    write_train(tmp_path / "step_down.dat", periods, 1.0, 100 * UA, 100 * UA)
    assert step.main([str(tmp_path)]) == 1
    assert "no step" in capsys.readouterr().err


def test_unsettled_run_fails(tmp_path, capsys):
    write_runs(tmp_path, [LOW] * 4, [HIGH * 1.01] * 12)
    assert step.main([str(tmp_path)]) == 1
    assert "not settled within the run" in capsys.readouterr().err


def test_too_few_periods_after_the_step_fail(tmp_path, capsys):
    write_runs(tmp_path, [LOW] * 2, [HIGH] * 12)
    assert step.main([str(tmp_path)]) == 1
    assert "2 whole periods after the step, at least 3 needed" in capsys.readouterr().err


def test_too_few_steady_periods_fail(tmp_path, capsys):
    down = np.array([HIGH] * 3 + [LOW] * 4)
    write_train(tmp_path / "step_down.dat", down, step_at_trip(down, 2), 100 * UA, 2 * UA)
    up = np.array([LOW] * 3 + [HIGH] * 12)
    write_train(tmp_path / "step_up.dat", up, step_at_trip(up, 2), 2 * UA, 100 * UA)
    assert step.main([str(tmp_path)]) == 1
    assert "the steady 100 uA period needs 6" in capsys.readouterr().err


def test_settling_count():
    assert step.settle_periods(np.array([-14.0, -0.1, 0.05, 0.0])) == 1
    assert step.settle_periods(np.array([0.1, -0.1, 0.0])) == 0
    assert step.settle_periods(np.array([16.0, -0.3, 0.1, -0.25, 0.1, 0.0])) == 4
    with pytest.raises(step.StepError, match="not settled"):
        step.settle_periods(np.array([16.0, -0.3]))


def test_table_without_a_net_fails(tmp_path, capsys):
    write_runs(tmp_path, [LOW] * 4, [HIGH] * 12)
    path = tmp_path / "step_up.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "vb"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    assert step.main([str(tmp_path)]) == 1
    assert "no column vb" in capsys.readouterr().err
