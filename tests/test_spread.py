# ----------------------------------------------------------------------------
# test_spread.py    spread terms and summary on known values
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lissome_ramp import spread
from lissome_ramp.extract import ExtractError

NS = 1e-9


def loop_table(slope=4e6, step=0.05, trip=0.42, dead=5.5 * NS, pulse=5 * NS, trips=4, tail=0.5):
    """Top plate ramps from 0 V at `slope`, the port stands `step` over it,
    cmp rises as the port reaches `trip`, and rst is high for `pulse`;
    the top plate restarts `dead` after each trip."""
    ramp_time = (trip - step) / slope
    period = ramp_time + dead
    time = np.arange(0.0, (trips + tail) * period, period / 5000)
    phase = np.mod(time, period)
    rising = phase < ramp_time
    top = np.where(rising, slope * phase, 0.0)
    port = np.where(rising, top + step, 0.0)
    cmp = np.where(phase >= ramp_time, 1.4, 0.0)
    cmp[phase >= ramp_time + pulse] = 0.0
    rst = np.where((phase >= ramp_time) & (phase < ramp_time + pulse), 1.4, 0.0)
    return {"time": time, "top": top, "ramp": port, "cmp": cmp, "rst": rst,
            "supply": np.full(time.size, 1.4)}, period


def test_terms_of_a_known_loop():
    table, period = loop_table()
    terms = spread.period_terms(table)
    assert terms["period_ns"] == pytest.approx(period / NS, rel=1e-3)
    assert terms["trip_mv"] == pytest.approx(420, rel=1e-3)
    assert terms["step_mv"] == pytest.approx(50, rel=1e-3)
    assert terms["slope_v_per_us"] == pytest.approx(4.0, rel=1e-3)
    assert terms["rzc_ns"] == pytest.approx(12.5, rel=1e-3)
    assert terms["dead_ns"] == pytest.approx(5.5, abs=0.05)
    assert terms["oneshot_ns"] == pytest.approx(5.0, abs=0.05)
    assert terms["restart_ns"] == pytest.approx(0.5, abs=0.05)

    # the period is (trip - step) / slope + dead time
    rebuilt = (terms["trip_mv"] - terms["step_mv"]) / terms["slope_v_per_us"] + terms["dead_ns"]
    assert rebuilt == pytest.approx(terms["period_ns"], rel=1e-4)


def test_a_run_with_too_few_trips_fails():
    table, _ = loop_table(trips=2)
    with pytest.raises(ExtractError):
        spread.period_terms(table)


# ----------------------------------------------------------------------------
# Summary over samples
# ----------------------------------------------------------------------------
F100 = (8.70, 8.75, 8.80, 8.85)


def write_runs(folder, corner="ss_cold", values=F100):
    for sample, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        lines = []
        for case in spread.CASES:
            for current in spread.SPREAD_UA:
                lines.append(f"f_{current}u{case}_mhz = {value * current / 100:.6g}")
        run.joinpath("post.log").write_text("\n".join(lines) + "\n")


def test_statistics_of_known_values():
    mean, sigma, least, largest = spread.statistics(F100)
    assert mean == pytest.approx(8.775)
    assert sigma == pytest.approx(100 * np.std(F100, ddof=1) / 8.775)
    assert (least, largest) == (8.70, 8.85)


def test_summary_prints_each_corner_and_input(tmp_path, capsys):
    write_runs(tmp_path)
    write_runs(tmp_path, corner="ff_hot", values=(11.0, 11.2))
    assert spread.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    row = next(line for line in lines if line.startswith("ss_cold") and " 100uA rz " in line)
    fields = row.split()
    assert float(fields[4]) == pytest.approx(8.775, abs=1e-4)
    assert float(fields[6]) == pytest.approx(8.70) and float(fields[7]) == pytest.approx(8.85)
    assert sum(line.startswith("ff_hot") for line in lines) == 6


def test_missing_post_log_fails(tmp_path, capsys):
    write_runs(tmp_path)
    (tmp_path / "ss_cold_sample_2" / "post.log").unlink()
    assert spread.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    write_runs(tmp_path)
    log = tmp_path / "ss_cold_sample_3" / "post.log"
    log.write_text(log.read_text().replace("f_50u_mhz = ", "f_50u_mhz = 4.3x", 1))
    assert spread.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_figure_and_empty_folder_fail(tmp_path, capsys):
    write_runs(tmp_path)
    log = tmp_path / "ss_cold_sample_1" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "20u_bypass" not in line))
    assert spread.main([str(tmp_path)]) == 1
    assert "no figure f_20u_bypass_mhz" in capsys.readouterr().err
    assert spread.main([str(tmp_path / "none")]) == 1


def test_shares_add_up_to_one():
    rng = np.random.default_rng(1)
    samples = []
    for _ in range(12):
        trip, step, slope = 420 + rng.normal(0, 4), 50 + rng.normal(0, 0.3), 4 + rng.normal(0, 0.02)
        oneshot, again = 5 + rng.normal(0, 0.4), 0.3 + rng.normal(0, 0.03)
        samples.append({"period_ns_100u": (trip - step) / slope + oneshot + again, "trip_mv_100u": trip,
                        "step_mv_100u": step, "slope_v_per_us_100u": slope, "oneshot_ns_100u": oneshot,
                        "restart_ns_100u": again})
    parts = spread.attribution(samples, 100)
    assert sum(share for _, _, share in parts) == pytest.approx(1.0)
    shares = dict((name, share) for name, _, share in parts)
    assert shares["comparator"] > shares["mirror"] > 0
    assert abs(shares["rest"]) < 0.01


def test_post_prints_f_and_terms_of_each_run(tmp_path, capsys):
    from lissome_ramp import post

    index = 0
    for step in (0.05, 0.0):
        for current in spread.SPREAD_UA:
            index += 1
            table, _ = loop_table(slope=4e6 * current / 100, step=step * current / 100)
            table["fout"], table["iin"] = table["rst"], table["time"] * 0 + current * 1e-6
            names = ("time", "fout", "iin", "supply", "ramp", "top", "cmp", "rst")
            rows = np.column_stack([table[name] for name in names])
            np.savetxt(tmp_path / f"spread_{index}.dat", rows, header=" ".join(names), comments="")
    assert post.main(["conv_spread", str(tmp_path)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["rzc_ns_20u"]) == pytest.approx(12.5, rel=1e-3)
    assert float(found["step_mv_100u_bypass"]) == pytest.approx(0, abs=1e-6)
    assert float(found["f_100u_mhz"]) == pytest.approx(1e3 / float(found["period_ns_100u"]), rel=1e-3)
