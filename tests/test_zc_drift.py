"""Known-answer tests of the zero comparator drift bench."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import zc_drift as drift  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = (CASES / "zc_drift_known.log").read_text()
VDD = 3.3


def replace_line(text, start, new):
    lines = [new if line.startswith(start) else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def drop_line(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def table(thresholds):
    """A comparator on vcal: zout high where the threshold is above 15 mV."""
    return lambda code: thresholds[code] > 15.0


# search rule

def test_search_ends_below_vcal():
    linear = [3.0 + 0.9 * code for code in range(32)]
    assert drift.search(table(linear)) == (13, False, 13)


def test_search_takes_the_largest_code_below():
    steep = [1.5 + 1.4 * code for code in range(32)]
    assert drift.search(table(steep)) == (9, False, 9)


def test_search_on_either_rail_falls_back_to_mid_code():
    assert drift.search(table([40.0] * 32)) == (16, True, 0)
    assert drift.search(table([1.0] * 32)) == (16, True, 31)


def test_search_near_the_top_checks_code_31():
    tried = []

    def decide(code):
        tried.append(code)
        return 14.2 + 0.5 * (code - 28) > 15.0

    assert drift.search(decide) == (29, False, 29)
    assert tried[-2:] == [28, 31]


def test_failed_check_falls_back_to_mid_code():
    thresholds = [3.0 + 0.9 * code for code in range(32)]
    thresholds[12] = 16.0
    code, fault, found = drift.search(table(thresholds))
    assert (code, fault) == (16, True)
    assert found != 16


# log and figures

def test_known_log_figures():
    values = drift.figures(KNOWN, VDD)
    assert values["zc_drift_hot_mv"] == pytest.approx(17.5, abs=1e-9)
    assert values["zc_drift_cold_mv"] == pytest.approx(12.5, abs=1e-9)
    assert values["zc_drift_trimmed_cold_mv"] == pytest.approx(15.1, abs=1e-9)
    assert values["zc_drift_trimmed_hot_mv"] == pytest.approx(14.9, abs=1e-9)
    assert values["zc_drift_mid_cold_mv"] == pytest.approx(16.6, abs=1e-9)
    assert values["zc_drift_mid_hot_mv"] == pytest.approx(19.7, abs=1e-9)
    assert values["zc_drift_code_cold"] == 13
    assert values["zc_drift_code_hot"] == 11
    assert values["zc_drift_fault_cold"] == 0
    assert values["zc_drift_delvto_uv"] == pytest.approx(400.0)
    assert "zc_drift_code_room" not in values
    values = drift.figures(KNOWN, VDD, room=True)
    assert values["zc_drift_hot_mv"] == pytest.approx(17.5, abs=1e-9)
    assert values["zc_drift_code_room"] == 9
    assert values["zc_drift_fault_room"] == 0
    assert values["zc_drift_trimmed_room_mv"] == pytest.approx(15.0, abs=1e-9)
    assert values["zc_drift_room_cold_mv"] == pytest.approx(13.8, abs=1e-9)
    assert values["zc_drift_room_hot_mv"] == pytest.approx(16.9, abs=1e-9)


def test_room_reads_are_not_swapped():
    text = replace_line(KNOWN, "drift threshold room_cold", "drift threshold room_cold -0.0171")
    values = drift.figures(text, VDD, room=True)
    assert values["zc_drift_room_cold_mv"] == pytest.approx(17.1, abs=1e-9)
    assert values["zc_drift_room_hot_mv"] == pytest.approx(16.9, abs=1e-9)


def test_missing_room_read_fails():
    with pytest.raises(drift.MeasureError):
        drift.figures(drop_line(KNOWN, "drift threshold room_hot"), VDD, room=True)


def test_room_search_off_the_rule_fails():
    text = replace_line(KNOWN, "drift step room 12", "drift step room 12 2.0e-10")
    with pytest.raises(drift.MeasureError):
        drift.figures(text, VDD, room=True)


def test_deck_trims_at_room_only_when_asked():
    plain = drift.deck("header.spice", "cells.spice", VDD, "@probe")
    room = drift.deck("header.spice", "cells.spice", VDD, "@probe", room=True)
    assert "option temp=27" not in plain and "drift threshold room_hot" not in plain
    assert "option temp=27" in room and "echo drift threshold room_hot" in room


def test_unknown_argument_fails():
    assert drift.main(["warm"]) == 2


def test_missing_threshold_fails():
    with pytest.raises(drift.MeasureError):
        drift.figures(drop_line(KNOWN, "drift threshold crossed_hot"), VDD)


def test_stale_measure_fails():
    text = replace_line(KNOWN, "drift threshold crossed_cold", "drift threshold crossed_cold 1")
    with pytest.raises(drift.MeasureError):
        drift.figures(text, VDD)


def test_garbled_value_fails():
    text = replace_line(KNOWN, "drift threshold crossed_hot", "drift threshold crossed_hot -0.01x5")
    with pytest.raises(drift.MeasureError):
        drift.figures(text, VDD)


def test_repeated_threshold_fails():
    with pytest.raises(drift.MeasureError):
        drift.figures(KNOWN + "drift threshold crossed_hot -0.0170\n", VDD)


def test_different_draws_fail():
    text = replace_line(KNOWN, "drift delvto hot", "drift delvto hot 0.0005")
    with pytest.raises(drift.MeasureError):
        drift.figures(text, VDD)


def test_search_off_the_rule_fails():
    text = replace_line(KNOWN, "drift step cold 12", "drift step cold 11 1.1e-10")
    with pytest.raises(drift.MeasureError):
        drift.figures(text, VDD)


def test_wrong_final_code_fails():
    text = replace_line(KNOWN, "drift code hot", "drift code hot 12 0")
    with pytest.raises(drift.MeasureError):
        drift.figures(text, VDD)


def test_missing_decision_fails():
    with pytest.raises(drift.MeasureError):
        drift.figures(drop_line(KNOWN, "drift check hot 13"), VDD)


def test_empty_log_fails():
    with pytest.raises(drift.MeasureError):
        drift.figures("", VDD)


# deck and run

def test_deck_sets_both_temperatures():
    text = drift.deck("header.spice", "cells.spice", VDD, "@n.xdut.xcore.x3.nsg13_hv_pmos[delvto]")
    assert ".include header.spice" in text
    assert ".include cells.spice" in text
    assert "option temp=-20" in text and "option temp=100" in text
    assert text.index("echo drift code cold") < text.index("option temp=100")


def test_deck_includes_the_comparator_schematic():
    text = drift.deck("header.spice", "cells.spice", VDD, "@probe")
    assert f".include {drift.ZC_SCHEMATIC}" in text
    assert drift.ZC_SCHEMATIC.is_file()
    assert "let probe_value[0] = @probe" in text


# probe in the schematic and the extracted core

def test_probe_of_the_schematic_core():
    text = (drift.ZC_SCHEMATIC.parent / "zc_core.spice").read_text()
    assert drift.probe_device(text) == "@n.xdut.xcore.xmia1.nsg13_hv_pmos[delvto]"


def test_probe_of_an_extracted_core():
    text = (CASES / "zc_core_extracted_head.spice").read_text()
    assert drift.probe_device(text) == "@n.xdut.xcore.x3.nsg13_hv_pmos[delvto]"


def test_probe_outside_the_core_is_not_taken():
    text = """.subckt other fa inp tail
x9 fa inp tail tail sg13_hv_pmos w=1u l=1u
.ends
.subckt zc_core fa inp tail fb
x1 fb inp tail tail sg13_hv_pmos w=1u l=1u
x2 fa inp
+ tail tail sg13_hv_pmos w=1u l=1u
.ends
"""
    assert drift.probe_device(text) == "@n.xdut.xcore.x2.nsg13_hv_pmos[delvto]"


def test_probe_missing_fails():
    with pytest.raises(drift.MeasureError):
        drift.probe_device(".subckt zc_core fa inp\nx1 fa vss tail tail sg13_hv_pmos\n.ends\n")
    with pytest.raises(drift.MeasureError):
        drift.probe_device("")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert drift.main([]) == 1


def test_simulator_error_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert drift.main([]) != 0
