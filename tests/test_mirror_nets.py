# ----------------------------------------------------------------------------
# test_mirror_nets.py    netlist cases and failures of the per-net bench
# ----------------------------------------------------------------------------
import pytest

from lissome_ramp import mirror_nets
from lissome_ramp.model_bench import BenchError

EXTRACTED = """\
* lr_mirror, extracted by Magic
.subckt lr_mirror vdd vss iin out vbib
X0 vdd n3 n3 vb sky130_fd_pr__pfet_01v8 w=10 l=1.5
Cw0 iin n3 20f
Cw1 n3 vss 4.7e-14
Cw2 vb vss 300f
Cw3 n3 vb 4.3e-14
.ends lr_mirror
.subckt lr_bias vdd vss ibias vbp vbib
c1 vbp vss 1f
.ends lr_bias
""".splitlines()

SCHEMATIC = """\
* lr_mirror.spice
.subckt lr_mirror vdd vss iin out vbib
xm6  n3   n3   vdd  vb  sky130_fd_pr__pfet_01v8  w=400 l=1.5
.ends lr_mirror
""".splitlines()


def capacitor_names(lines):
    return sorted(line.split()[0] for line in lines if line[:1] in "cC")


def test_capacitors_of_the_mirror_only():
    found = mirror_nets.capacitors(EXTRACTED)
    assert [(first, second) for _, first, second, _ in found] == [
        ("iin", "n3"), ("n3", "vss"), ("vb", "vss"), ("n3", "vb")]
    assert found[2][3] == pytest.approx(300e-15)


def test_net_totals_count_both_ends():
    totals = mirror_nets.net_capacitance(mirror_nets.capacitors(EXTRACTED))
    assert totals["n3"] == pytest.approx(110e-15)
    assert totals["vb"] == pytest.approx(343e-15)
    assert totals["vss"] == pytest.approx(347e-15)


def test_each_case_drops_its_own_capacitors():
    named, totals, well = mirror_nets.cases(EXTRACTED, SCHEMATIC)
    by_name = dict(named)
    assert well == pytest.approx(300e-15)
    assert list(by_name)[:3] == ["extracted", "schematic", "without_vb_well"]
    assert capacitor_names(by_name["extracted"]) == ["Cw0", "Cw1", "Cw2", "Cw3", "c1"]
    assert capacitor_names(by_name["without_vb_well"]) == ["Cw0", "Cw1", "Cw3", "c1"]
    assert capacitor_names(by_name["without_n3"]) == ["Cw2", "c1"]
    assert capacitor_names(by_name["without_vb"]) == ["Cw0", "Cw1", "c1"]
    assert capacitor_names(by_name["without_iin"]) == ["Cw1", "Cw2", "Cw3", "c1"]
    # nets in order of their capacitance, largest first
    assert list(by_name)[3:] == ["without_vss", "without_vb", "without_n3", "without_iin"]


def test_schematic_case_replaces_the_mirror_alone():
    lines = dict(mirror_nets.cases(EXTRACTED, SCHEMATIC)[0])["schematic"]
    assert any(line.startswith("xm6") for line in lines)
    assert not any(line.startswith(("X0", "Cw")) for line in lines)
    assert ".subckt lr_bias vdd vss ibias vbp vbib" in lines


def test_schematic_netlist_fails():
    with pytest.raises(BenchError, match="--schematic"):
        mirror_nets.cases(SCHEMATIC, SCHEMATIC)


def test_missing_well_capacitor_fails():
    lines = [line for line in EXTRACTED if not line.startswith("Cw2")]
    with pytest.raises(BenchError, match="between vb and vss"):
        mirror_nets.cases(lines, SCHEMATIC)


def test_garbled_capacitor_fails():
    lines = [line.replace("20f", "twenty") for line in EXTRACTED]
    with pytest.raises(BenchError, match="line 4"):
        mirror_nets.capacitors(lines)


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="no .subckt lr_mirror"):
        mirror_nets.capacitors(EXTRACTED[8:])
    with pytest.raises(BenchError, match="has no .ends"):
        mirror_nets.capacitors(EXTRACTED[:6])


def test_bandwidth_is_read_once(tmp_path):
    log = tmp_path / "case.log"
    log.write_text("Circuit: mirror_ac\nbw_mhz = 35.34\npeak_db = 0.126\n")
    assert mirror_nets.bandwidth(log) == pytest.approx(35.34)
    log.write_text("error: no -3 dB crossing below 2 GHz\n")
    with pytest.raises(BenchError, match="0 bw_mhz lines"):
        mirror_nets.bandwidth(log)
    log.write_text("bw_mhz = 35.34\nbw_mhz = 36.00\n")
    with pytest.raises(BenchError, match="2 bw_mhz lines"):
        mirror_nets.bandwidth(log)


def test_unset_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert mirror_nets.main() == 2
    assert "is not set" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert mirror_nets.main() == 1
    assert "cells.spice: missing" in capsys.readouterr().err
