# ----------------------------------------------------------------------------
# test_drift.py    gain drift and its causes on known values
# ----------------------------------------------------------------------------
import math

import pytest

from lissome_ramp import drift
from lissome_ramp.model import save_parameters
from test_model import ideal


def test_drift_of_known_frequencies():
    assert drift.drift_ppm(1.0, 1.01, 1.0214) == pytest.approx(1e6 * 0.0214 / (1.01 * 70))
    with pytest.raises(drift.DriftError):
        drift.drift_ppm(1.0, float("nan"), 1.0)


def test_frequency_between_grid_points():
    figures = {"iin_44u_ua": 44.0, "f_44u_mhz": 4.4, "iin_51u_ua": 51.0, "f_51u_mhz": 5.1,
               "iin_2u_ua": 2.002, "f_2u_mhz": 0.2002}
    assert drift.frequency_at(figures, 50) == pytest.approx(5.0)
    assert drift.frequency_at(figures, 2) == pytest.approx(0.2)
    with pytest.raises(drift.DriftError):
        drift.frequency_at(figures, 100)


def write_sweep(folder, corner, temperature, gain):
    run = folder / f"{corner}_temp_{temperature:.1f}_vdd_1.4"
    run.mkdir(parents=True)
    lines = []
    for current in drift.LINE_UA:
        lines += [f"f_{current}u_mhz = {gain * current:.9g}", f"iin_{current}u_ua = {current}"]
    run.joinpath("post.log").write_text("\n".join(lines) + "\n")


def test_sweep_drift_of_a_known_gain(tmp_path, capsys):
    for temperature, gain in zip(drift.TEMPERATURES_C, (0.099, 0.1, 0.1015)):
        write_sweep(tmp_path, "tt", temperature, gain)
    assert drift.main(["sweep", str(tmp_path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert [row[1] for row in rows] == ["2uA", "50uA", "100uA"]
    for row in rows:
        assert float(row[-1]) == pytest.approx(1e6 * 0.0025 / (0.1 * 70), abs=0.1)


def test_missing_temperature_and_garbled_log_fail(tmp_path, capsys):
    write_sweep(tmp_path, "ss_cold", 0, 0.09)
    write_sweep(tmp_path, "ss_cold", 70, 0.091)
    assert drift.main(["sweep", str(tmp_path)]) == 1
    assert "no run at 27 C" in capsys.readouterr().err

    write_sweep(tmp_path, "ss_cold", 27, 0.0905)
    (tmp_path / "ss_cold_temp_27.0_vdd_1.4" / "post.log").write_text("f_2u_mhz = fast\n")
    assert drift.main(["sweep", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_causes_add_up_to_the_model_drift(tmp_path, capsys):
    # Rz C grows by 1 ns and the delay by 0.5 ns from 0 to 70 C; nothing else moves
    paths = []
    for temperature, rz in zip(drift.TEMPERATURES_C, (480.0, 500.0, 520.0)):
        params = ideal(delay=6e-9 + temperature * 0.5e-9 / 70, dead=5e-9, rz=rz)
        paths.append(tmp_path / f"model_{temperature}.json")
        save_parameters(params, paths[-1])
    table = drift.model_drift(paths)
    for current, parts in table.items():
        period = 25e-12 * 0.4 / (current * 1e-6) + 6e-9 + 27 * 0.5e-9 / 70 + 5e-9 - 500 * 25e-12
        assert parts["rz_c"] == pytest.approx(1e6 * 1e-9 / (period * 70), rel=1e-3)
        assert parts["delay"] == pytest.approx(-1e6 * 0.5e-9 / (period * 70), rel=1e-3)
        assert parts["mirror"] == pytest.approx(0, abs=1e-6)
        assert abs(parts["rest"]) < 0.05 * abs(parts["model"]) + 0.01
        assert math.isclose(sum(parts[name] for name in drift.CAUSES) + parts["rest"], parts["model"])
    assert drift.main(["model", str(paths[0]), str(paths[1])]) == 1
    assert "expected one at each" in capsys.readouterr().err
