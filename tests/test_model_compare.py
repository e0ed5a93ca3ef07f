"""Tests of the model-against-transistor comparison (model/compare.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import compare  # noqa: E402
import ticos_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
TRANSISTOR_RISING = {"settle_us": 20.0, "rising_peak_ma": 200.0, "il_trough_ma": 30.0,
                     "il_trough_max_ma": 40.0, "il_peak_ma": 210.0, "rising_pulses": 90.0}


def typ_figures():
    figures = model.read_figures((CASES / "model_parameters_typ.txt").read_text())
    figures.update({"controller_idle_ua": 10.0, "comparators_awake_ua": 280.0})
    return figures


def test_difference_is_signed_and_relative_to_the_transistors():
    assert compare.difference(23.0, 20.0) == pytest.approx(15.0)
    assert compare.difference(20.0, 23.0) == pytest.approx(-13.04, abs=0.01)
    assert compare.difference(40.0, 20.0) == pytest.approx(100.0)
    with pytest.raises(model.ModelError):
        compare.difference(1.0, 0.0)


def test_rising_rows_have_known_answers():
    ours = dict(TRANSISTOR_RISING, settle_us=17.0, il_trough_ma=36.0)
    rows = {name: (m, t, d, g) for name, m, t, d, g in compare.rising(ours, TRANSISTOR_RISING)}
    assert rows["settle_us"] == (17.0, 20.0, pytest.approx(-15.0), 15.0)
    assert rows["il_trough_ma"][2] == pytest.approx(20.0)
    assert rows["rising_peak_ma"][2] == 0.0


def test_verdict_on_either_side_and_at_the_goal():
    assert compare.verdict(15.0, 15.0) == "within"
    assert compare.verdict(-15.0, 15.0) == "within"
    assert compare.verdict(15.1, 15.0) == "missed"
    assert compare.verdict(-15.1, 15.0) == "missed"
    assert compare.verdict(100.0, None) == ""


def test_table_marks_a_miss_on_either_side():
    text = compare.table([("a", 23.1, 20.0, compare.difference(23.1, 20.0), 15.0),
                          ("b", 16.9, 20.0, compare.difference(16.9, 20.0), 15.0),
                          ("c", 21.0, 20.0, compare.difference(21.0, 20.0), 15.0),
                          ("d", 40.0, 20.0, 100.0, None)])
    lines = text.splitlines()
    assert lines[1].endswith("missed") and lines[2].endswith("missed")
    assert not lines[3].endswith("missed") and not lines[4].endswith("missed")


@pytest.mark.parametrize("name", sorted(TRANSISTOR_RISING))
def test_a_missing_figure_fails(name):
    theirs = {key: value for key, value in TRANSISTOR_RISING.items() if key != name}
    with pytest.raises(model.ModelError):
        compare.rising(TRANSISTOR_RISING, theirs)
    with pytest.raises(model.ModelError):
        compare.rising(theirs, TRANSISTOR_RISING)


def test_step_at_the_transistor_phase():
    theirs = {"undershoot_mv": 10.0, "step_phase_us": 1.0, "load_low_ma": 1.0,
              "load_high_ma": 20.0, "period_before_us": 10.0}
    rows = {name: (m, t, d) for name, m, t, d, _ in compare.step(typ_figures(), theirs)}
    ours = model.load_step_at(model.Parameters.from_figures(typ_figures()), 1e-6)["undershoot_mv"]
    assert rows["undershoot_mv"][0] == pytest.approx(ours)
    assert rows["undershoot_mv"][2] == pytest.approx(10.0 * (ours - 10.0))
    assert rows["worst_phase_undershoot_mv"][0] >= ours - 0.5


def test_command_fails_on_a_missing_or_garbled_log(tmp_path, capsys):
    good = tmp_path / "good.log"
    good.write_text("".join(f"{k} = {v}\n" for k, v in TRANSISTOR_RISING.items()))
    garbled = tmp_path / "garbled.log"
    garbled.write_text("settle_us = 2O.0\n")
    assert compare.main(["rising", str(good), str(good)]) == 0
    assert compare.main(["rising", str(good), str(tmp_path / "none.log")]) == 1
    assert compare.main(["rising", str(garbled), str(good)]) == 1
    assert compare.main(["rising", str(good)]) == 2
