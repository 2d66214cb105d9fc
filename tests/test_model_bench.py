# ----------------------------------------------------------------------------
# test_model_bench.py    deck assembly and failures of the model bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lissome_ramp import model_bench
from lissome_ramp.extract import ExtractError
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
