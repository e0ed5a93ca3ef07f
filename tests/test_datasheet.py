"""Known-answer tests of what the datasheet script reads from the runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "datasheet"))

import build  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONVERTER = CASES / "converter" / "spec"
SIGNOFF = CASES / "signoff" / "spec"

ROWS = [
    {"name": "vout_mean_10ma", "figure": "steady10.vout_mean_v", "min": 1.176, "max": 1.224,
     "about": "output mean at 10 mA"},
    {"name": "ripple_1ma", "figure": "steady1.ripple_mv", "max": 20,
     "about": "output ripple peak-to-peak at 1 mA"},
    {"name": "function_typ", "figure": "steady20.regulation_error_pct", "max": 2.0,
     "about": "largest output deviation from 1.2 V at 20 mA, from reset"},
    {"name": "function", "figure": "steady20.regulation_error_pct", "max": 2.0,
     "about": "largest output deviation from 1.2 V at 20 mA, from reset"},
    {"name": "zc_drift_hot", "figure": "zc_drift.zc_drift_hot_mv", "min": 11, "max": 19,
     "about": "threshold at 100 C after a trim at -20 C, process and supply of the corner"},
]


# table.md

def test_table_known():
    rows = build.read_table((CASES / "table_known.md").read_text())
    assert len(rows) == 4
    assert rows[0]["Status"] == "not measured" and rows[0]["Worst"] == ""
    assert rows[3]["Worst"] == "21.55" and rows[3]["Where"] == "typ sample 15"
    assert rows[3]["Status"] == "missed on the schematic"


def test_table_garbled():
    with pytest.raises(build.DatasheetError, match="cells"):
        build.read_table((CASES / "table_garbled.md").read_text())


def test_table_header_changed():
    text = (CASES / "table_known.md").read_text().replace("| Worst |", "| Value |")
    with pytest.raises(build.DatasheetError, match="header"):
        build.read_table(text)


def test_table_missing():
    with pytest.raises(build.DatasheetError, match="cannot read"):
        build.read_text(CASES / "no_such_table.md")


def test_names_follow_the_configuration_order():
    named = build.name_table(build.read_table((CASES / "table_known.md").read_text()), ROWS)
    assert named["function_typ"]["Where"] == "typ"
    assert named["function"]["Where"] == "fast"
    assert named["zc_drift_hot"]["figure"] == "zc_drift.zc_drift_hot_mv"
    assert "ripple_1ma" not in named


def test_table_row_not_in_configuration():
    with pytest.raises(build.DatasheetError, match="not in the configuration"):
        build.name_table(build.read_table((CASES / "table_known.md").read_text()), ROWS[:3])


def test_limit_words():
    assert build.limit_text(ROWS[0]) == "at least 1.176, at most 1.224"
    assert build.limit_text({"min": 0}) == "at least 0"


# Figures and logs

def test_post_log_known():
    figures = build.read_figures((CONVERTER / "steady10" / "typ_vdd_3.3" / "post.log").read_text(), "post")
    assert figures == {"vout_mean_v": 1.20068, "ripple_mv": 2.52645, "efficiency_pct": 87.7344}


def test_post_log_garbled():
    with pytest.raises(build.DatasheetError, match="ripple_mv"):
        build.read_figures((CASES / "post_garbled.log").read_text(), "post")


def test_post_log_stray_line():
    with pytest.raises(build.DatasheetError, match="unread line"):
        build.read_figures("ripple_mv = 2.5\nconverter_figures: no sleep zone\n", "post")


def test_calibration_known():
    text = (SIGNOFF / "cal" / "typ_sample_1" / "run.log").read_text()
    assert build.read_calibration(text, "cal") == (16.01377, 14.56756)


def test_calibration_missing_threshold():
    with pytest.raises(build.DatasheetError, match="zc_threshold_mv"):
        build.read_calibration((CASES / "cal_no_threshold.log").read_text(), "cal")


def test_calibration_samples_skip_nominal_runs():
    samples = build.calibration_samples(SIGNOFF)
    assert samples["typ"] == [(16.01377, 14.56756), (18.0, 15.2)]
    assert samples["slow"] == [(13.0, 14.9)]
    assert samples["fast"] == [(21.0, 15.5)]


def test_calibration_samples_missing_folder():
    with pytest.raises(build.DatasheetError, match="no typ samples"):
        build.calibration_samples(CASES / "no_such_run" / "spec")


# Converter run

def test_efficiency_curve_known():
    curves, missing = build.efficiency_curve(CONVERTER)
    assert curves["typ"] == [(1, 85.6), (10, 87.7344), (20, 87.869)]
    assert curves["slow"] == [] and curves["fast"] == []
    assert "30 mA at typ (no figures yet)" in missing
    assert "10 mA at slow (stopped with timestep too small at 11.59 us)" in missing
    assert "1 mA at fast (not started)" in missing


def test_efficiency_without_its_figure():
    with pytest.raises(build.DatasheetError, match="efficiency_pct"):
        build.efficiency_curve(CASES / "converter_no_efficiency" / "spec")


def test_converter_benches_known():
    assert build.converter_benches(CASES / "converter_benches.toml") == {"steady10", "rising"}


def test_converter_benches_garbled():
    with pytest.raises(build.DatasheetError, match="converter_garbled"):
        build.converter_benches(CASES / "converter_garbled.toml")


def test_converter_benches_none():
    with pytest.raises(build.DatasheetError, match="no converter bench"):
        build.converter_benches(CASES / "converter_none.toml")


def test_converter_benches_missing():
    with pytest.raises(build.DatasheetError, match="cannot read"):
        build.converter_benches(CASES / "no_such_config.toml")


def test_converter_row_lists_every_corner():
    row = {"name": "vout_mean_10ma", "figure": "steady10.vout_mean_v", "unit": "V"}
    values, gaps, status = build.converter_row(row, CONVERTER, {})
    assert values == ["1.201 V (typ 3.3 V)"]
    assert gaps == ["slow 3.3 V: stopped with timestep too small at 11.59 us", "fast: not in the run"]
    assert status.startswith("not judged")


def test_converter_row_bench_not_run():
    row = {"name": "startup", "figure": "rising.settle_us", "unit": "us"}
    assert build.converter_row(row, CONVERTER, {}) == ([], ["rising not in the run"],
                                                       "not judged, the run has no table.md yet")


# Views

def test_view_extracted_core():
    assert build.view_of("steady1.ripple_mv", CONVERTER) == "schematic, zero comparator core extracted"


def test_view_schematic():
    assert build.view_of("ton_block.ton_ns", SIGNOFF) == "schematic"


def test_view_command_benches():
    assert build.view_of("model.undershoot_mv", SIGNOFF) == "model"
    assert build.view_of("flow.slack_slow_ns", SIGNOFF).startswith("routed layout")
    assert build.view_of("model_start.settle_us", SIGNOFF).startswith("model, ")


def test_view_without_cells():
    with pytest.raises(build.DatasheetError, match="cells.spice"):
        build.view_of("steady30.ripple_mv", CONVERTER)


# README

def test_ports_from_readme():
    rows, rules = build.read_ports((ROOT / "README.md").read_text())
    names = [row[0] for row in rows]
    assert names[0] == "pvdd" and "rst_n" in names and "trim[4:0]" in names
    assert any("must never be tied to vout" in rule for rule in rules)


def test_ports_without_the_supply_rule():
    readme = "## Ports\n\n| Port | Kind | Level | Description |\n|---|---|---|---|\n| vout | input | 1.2 V | sense |\n\n## Blocks\n"
    with pytest.raises(build.DatasheetError, match="supply rule"):
        build.read_ports(readme)


def test_converter_row_prefers_the_corner_supply():
    row = {"name": "function_typ", "figure": "steady20.regulation_error_pct", "unit": "%",
           "corners": ["typ"]}
    values, gaps, _ = build.converter_row(row, CONVERTER, {})
    assert values == ["0.1568 % (typ)"] and gaps == []


def test_converter_row_at_its_own_supply():
    row = {"name": "efficiency_20ma_typ", "figure": "steady20.efficiency_pct", "unit": "%",
           "corners": ["typ"], "at": {"vdd": 3.3}}
    values, gaps, _ = build.converter_row(row, CONVERTER, {})
    assert values == ["87.87 % (typ 3.3 V)"] and gaps == []


# One sleep-zone cycle

def converter_record(period=2e-6, cycles=6):
    """run rises at 1 us, eout falls at 2 us, charges start every period from 2.5 us.

    vout is 1.2 V plus a sawtooth of 10 mV peak to peak that restarts at every charge.
    """
    time = np.arange(0, 2.5e-6 + (cycles + 0.5) * period, 1e-9)
    phase = np.clip((time - 2.5e-6) % period / period, 0, 1)
    starts = 2.5e-6 + period * np.arange(cycles + 1)
    startp = np.zeros_like(time)
    for start in starts:
        startp[(time >= start) & (time < start + 50e-9)] = 3.3
    return {
        "time": time,
        "vavdd": np.full_like(time, 3.3),
        "run": np.where(time >= 1e-6, 3.3, 0.0),
        "eout": np.where(time < 2e-6, 3.3, 0.0),
        "startp": startp,
        "vout": 1.2 + 0.01 * (1 - phase),
        "il": np.zeros_like(time),
    }


def test_first_cycle_known():
    part, start, ripple, frequency = build.first_cycle(converter_record())
    assert start == pytest.approx(2.5e-6, abs=1e-9)
    assert ripple == pytest.approx(10.0, abs=0.05)
    assert frequency == pytest.approx(500.0, rel=1e-3)
    assert part["time"][-1] - part["time"][0] == pytest.approx(2e-6, rel=1e-6)


def test_first_cycle_other_period():
    _, _, _, frequency = build.first_cycle(converter_record(period=1e-6))
    assert frequency == pytest.approx(1000.0, rel=1e-3)


def test_first_cycle_without_sleep_zone():
    data = converter_record()
    data["eout"] = np.full_like(data["time"], 3.3)
    with pytest.raises(build.DatasheetError, match="no sleep zone"):
        build.first_cycle(data)


# Trim at 27 C

ROOM = CASES / "drift_room"


def test_room_paragraph_known():
    text = build.room_paragraph(ROOM / "met" / "spec")[0]
    assert "13.35 to 16.45 mV at -20 C" in text
    assert "11.96 to 18.25 mV at 100 C" in text
    assert "3 mismatch samples" in text
    assert "released near room temperature" in text


def test_room_paragraph_hot_missed():
    text = build.room_paragraph(ROOM / "hot_missed" / "spec")[0]
    assert "12.0 to 19.5 mV at 100 C (missed" in text
    assert "released near room temperature" not in text


def test_room_paragraph_without_figure():
    with pytest.raises(build.DatasheetError, match="no figure for zc_room_hot"):
        build.room_paragraph(ROOM / "no_hot_figure" / "spec")


def test_room_paragraph_missing_table():
    with pytest.raises(build.DatasheetError, match="cannot read"):
        build.room_paragraph(ROOM / "no_such_run" / "spec")


def test_efficiency_curve_from_the_corner_supply():
    curves, missing = build.efficiency_curve(CASES / "converter_own_supply" / "spec",
                                             {"typ": 3.3, "slow": 2.5})
    assert curves["typ"] == [(10, 87.7), (30, 87.9)]
    assert curves["slow"] == []
    assert "30 mA at slow (not started)" in missing


def test_efficiency_curve_without_the_corner_supply():
    curves, missing = build.efficiency_curve(CASES / "converter_own_supply" / "spec")
    assert curves["typ"] == [(10, 87.7)]
    assert "30 mA at typ (not started)" in missing


# the model against the transistors

RISING_FIGURES = {"settle_us": 20.0, "rising_peak_ma": 200.0, "il_trough_ma": 30.0,
                  "il_trough_max_ma": 40.0, "il_peak_ma": 210.0, "rising_pulses": 90.0}


def write_figures(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_rising_comparison_known(tmp_path):
    write_figures(tmp_path / "model_start" / "typ" / "command.log", dict(RISING_FIGURES, settle_us=24.0))
    write_figures(tmp_path / "rising" / "typ" / "post.log", RISING_FIGURES)
    write_figures(tmp_path / "model_start" / "fast" / "command.log", dict(RISING_FIGURES, settle_us=16.0))
    write_figures(tmp_path / "rising" / "fast" / "post.log", RISING_FIGURES)
    rows, missing = build.rising_comparison(tmp_path)
    assert missing == []
    settle = {row[0]: row for row in rows if row[1] == "``settle_us``"}
    assert settle["typ"][2:] == ["24", "20", "+20.0", "15", "missed"]
    assert settle["fast"][2:] == ["16", "20", "-20.0", "15", "missed"]
    peaks = [row for row in rows if row[1] == "``rising_peak_ma``"]
    assert [row[6] for row in peaks] == ["within", "within"]


def test_rising_comparison_lists_a_corner_without_its_pair(tmp_path):
    write_figures(tmp_path / "model_start" / "typ" / "command.log", RISING_FIGURES)
    write_figures(tmp_path / "rising" / "typ" / "post.log", RISING_FIGURES)
    write_figures(tmp_path / "model_start" / "fast" / "command.log", RISING_FIGURES)
    rows, missing = build.rising_comparison(tmp_path)
    assert missing == ["fast"]
    assert {row[0] for row in rows} == {"typ"}


def test_rising_comparison_missing_figure_fails(tmp_path):
    write_figures(tmp_path / "model_start" / "typ" / "command.log", RISING_FIGURES)
    write_figures(tmp_path / "rising" / "typ" / "post.log",
                  {k: v for k, v in RISING_FIGURES.items() if k != "il_trough_ma"})
    with pytest.raises(build.DatasheetError):
        build.rising_comparison(tmp_path, corners=("typ",))


def test_rising_comparison_garbled_log_fails(tmp_path):
    write_figures(tmp_path / "model_start" / "typ" / "command.log", RISING_FIGURES)
    (tmp_path / "rising" / "typ").mkdir(parents=True)
    (tmp_path / "rising" / "typ" / "post.log").write_text("settle_us = twenty\n")
    with pytest.raises(build.DatasheetError):
        build.rising_comparison(tmp_path, corners=("typ",))


def test_step_comparison_without_a_run(tmp_path):
    assert build.step_comparison({}, tmp_path) is None


def typ_model_log():
    figures = build.model.read_figures((ROOT / "tests" / "cases" / "model_parameters_typ.txt").read_text())
    figures.update({"controller_idle_ua": 10.0, "comparators_awake_ua": 280.0})
    return figures


def test_step_comparison_missing_figure_fails(tmp_path):
    write_figures(tmp_path / "post.log", {"undershoot_mv": 10.0, "load_low_ma": 1.0, "load_high_ma": 20.0,
                                          "period_before_us": 10.0})
    with pytest.raises(build.DatasheetError, match="step_phase_us"):
        build.step_comparison(typ_model_log(), tmp_path)


def test_step_comparison_known(tmp_path):
    write_figures(tmp_path / "post.log", {"undershoot_mv": 2.0, "step_phase_us": 1.0, "load_low_ma": 1.0,
                                          "load_high_ma": 20.0, "period_before_us": 10.0})
    rows = build.step_comparison(typ_model_log(), tmp_path)
    ours = build.model.load_step_at(build.model.Parameters.from_figures(typ_model_log()), 1e-6)
    assert rows[0][1] == "``undershoot_mv``"
    assert float(rows[0][2]) == pytest.approx(ours["undershoot_mv"], rel=1e-3)
    assert float(rows[0][4]) == pytest.approx(50.0 * (ours["undershoot_mv"] - 2.0), abs=0.06)
