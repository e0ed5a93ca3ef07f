"""Tests of the calibration logic bench: its result parsing and its expected searches."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import zc_cal_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN_RESULTS = CASES / "logic_results_known.xml"
KNOWN_RESET = (CASES / "logic_reset_known.log").read_text()
KNOWN_NAMES = [
    "calibration/case=target_05",
    "calibration/case=target_06",
    "reset_during/spot=check_low",
    "reset_during/spot=run",
]


# cocotb results

def test_results_count_failures_and_errors():
    missed = logic.bench_failures(KNOWN_RESULTS, KNOWN_NAMES)
    assert list(missed) == ["calibration/case=target_06", "reset_during/spot=check_low"]
    assert missed["calibration/case=target_06"].startswith("edge 4 after release")
    assert "timed out" in missed["reset_during/spot=check_low"]


def test_results_missing_case_raises():
    with pytest.raises(logic.LogicBenchError, match="missing"):
        logic.bench_failures(KNOWN_RESULTS, KNOWN_NAMES + ["calibration/case=target_07"])


def test_results_unexpected_case_raises():
    with pytest.raises(logic.LogicBenchError, match="unexpected"):
        logic.bench_failures(KNOWN_RESULTS, KNOWN_NAMES[1:])


def test_results_repeated_or_skipped_case_raises(tmp_path):
    text = KNOWN_RESULTS.read_text()
    passed = '<testcase classname="zc_cal_bench" name="reset_during/spot=run" time="0.010"><system-out /></testcase>'
    repeated = tmp_path / "repeated.xml"
    repeated.write_text(text.replace(passed, passed * 2))
    with pytest.raises(logic.LogicBenchError, match="twice"):
        logic.bench_failures(repeated, KNOWN_NAMES)

    skipped = tmp_path / "skipped.xml"
    skipped.write_text(text.replace(passed, passed.replace("<system-out />", "<skipped />")))
    with pytest.raises(logic.LogicBenchError, match="skipped"):
        logic.bench_failures(skipped, KNOWN_NAMES)


def test_results_garbled_raises():
    with pytest.raises(logic.LogicBenchError, match="unreadable"):
        logic.bench_failures(CASES / "logic_results_garbled.xml", KNOWN_NAMES)


def test_results_missing_file_raises(tmp_path):
    with pytest.raises(logic.LogicBenchError, match="no results file"):
        logic.bench_failures(tmp_path / "results.xml", KNOWN_NAMES)


# Reset test log

def test_reset_log_known():
    assert logic.reset_unknowns(KNOWN_RESET) == 3


def test_reset_log_zero_is_read_as_zero():
    assert logic.reset_unknowns(KNOWN_RESET.replace("reset_unknowns = 3", "reset_unknowns = 0")) == 0


@pytest.mark.parametrize("broken", [
    "",
    KNOWN_RESET.replace("reset_unknowns = 3\n", ""),
    KNOWN_RESET.replace("reset test checked 964 samples\n", ""),
    KNOWN_RESET.replace("reset_unknowns = 3", "reset_unknowns = x"),
    KNOWN_RESET.replace("reset_unknowns = 3", "reset_unknowns = -3"),
    KNOWN_RESET.replace("checked 964 samples", "checked 0 samples"),
    KNOWN_RESET + "reset_unknowns = 0\n",
])
def test_reset_log_garbled_raises(broken):
    with pytest.raises(logic.LogicBenchError):
        logic.reset_unknowns(broken)


def test_reset_without_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicBenchError, match="did not run"):
        logic.run_reset(tmp_path)


# Expected searches

def test_search_known_probes():
    outcome = model.search(model.crossing_at("nine", 9))
    assert outcome == model.Outcome((16, 8, 12, 10, 9, 8, 11), 9, False)


@pytest.mark.parametrize("code", [1, 2, 15, 16, 17, 29, 30])
def test_search_finds_the_last_code_below(code):
    assert model.search(model.crossing_at("target", code)).trim == code


@pytest.mark.parametrize("code", [0, 31])
def test_search_on_a_rail_falls_back(code):
    outcome = model.search(model.crossing_at("rail", code))
    assert (outcome.trim, outcome.cal_fault, len(outcome.probes)) == (16, True, 5)


def test_search_check_codes_at_the_top():
    outcome = model.search(model.crossing_at("thirty", 30))
    assert outcome.probes[-2:] == (29, 31)


@pytest.mark.parametrize("shift_mv, failed", [(3 * model.LSB_MV, True), (-3 * model.LSB_MV, False)])
def test_search_check_low_only_fails_upward(shift_mv, failed):
    comparator = model.crossing_at("moved", 12, shifts=((5, shift_mv), (6, -shift_mv)))
    outcome = model.search(comparator)
    assert (outcome.trim, outcome.cal_fault) == ((16, True) if failed else (12, False))


def test_comparator_threshold_and_answer():
    comparator = model.crossing_at("five", 5)
    assert comparator.threshold_mv(5, 0) == pytest.approx(15.0 - 0.5 * model.LSB_MV)
    assert comparator.threshold_mv(6, 0) == pytest.approx(15.0 + 0.5 * model.LSB_MV)
    assert (comparator.zout(5, 0), comparator.zout(6, 0)) == (False, True)


def test_case_names_unique_and_complete():
    names = model.case_names()
    assert len(names) == len(set(names)) == len(model.CASES) + len(model.RESET_SPOTS)
    assert sum(name.startswith("calibration/case=target_") for name in names) == 32
