"""Tests of the model's block runs: deck assembly, ngspice runs and the figures read from them."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import ticos_model as model  # noqa: E402
import zc_drift  # noqa: E402

CASES = ROOT / "tests" / "cases"
LEAVES = {"bias", "ec", "pc", "zc_core", "ton", "ctrl", "driver", "power", "lshift_up", "lshift_down"}

# netlists

def test_converter_body_keeps_the_top_level_and_drops_the_cells():
    text = blocks.flatten(ROOT / "benches" / "converter.inc", LEAVES)
    assert ".subckt ticos " in text
    assert ".subckt zc " in text
    assert ".subckt zc_cal_logic " in text
    assert f"{ROOT}/build/zc_cal_cosim.so" in text
    assert "$ROOT" not in text
    assert ".subckt power " not in text
    assert ".include" not in text


def test_cell_missing_from_the_netlist_is_inlined():
    text = blocks.flatten(ROOT / "benches" / "converter.inc", LEAVES - {"power"})
    assert text.count(".subckt power ") == 1


def test_missing_include_fails():
    with pytest.raises(model.ModelError, match="nowhere.spice"):
        blocks.flatten(CASES / "model_missing_include.sp", LEAVES)


def test_file_mixing_netlist_cells_with_its_own_fails():
    with pytest.raises(model.ModelError, match="power"):
        blocks.flatten(CASES / "model_mixed_cells.spice", LEAVES)


def test_block_deck_takes_the_header_and_netlist_after_its_title():
    text = blocks.bench_deck(ROOT / "benches" / "driver_block.sp", "h.spice", "n.spice", LEAVES)
    lines = text.splitlines()
    assert lines[0].startswith("driver block")
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert ".subckt driver " not in text


def test_library_cells():
    text = ".subckt Power a b\n.ends\n* .subckt ghost\n.SUBCKT ec x y\n.ends\n"
    assert blocks.library_cells(text) == {"power", "ec"}


def test_required_figure_missing_fails():
    with pytest.raises(model.ModelError, match="rn_ohm"):
        blocks.required({"rp_ohm": 0.4}, ("rp_ohm", "rn_ohm"), "power_block")


# noise

def test_jitter_is_the_output_noise_over_the_gain():
    values = blocks.jitter({"zc_noise_v": 0.03, "zc_noise_gain": 400.0,
                            "ec_noise_v": 2.5, "ec_noise_gain": 2e5})
    assert values["zc_jitter_mv_rms_estimate"] == pytest.approx(0.075)
    assert values["ec_jitter_mv_rms_estimate"] == pytest.approx(0.0125)


def test_jitter_off_the_trip_point_fails():
    with pytest.raises(model.ModelError, match="zc gain"):
        blocks.jitter({"zc_noise_v": 0.001, "zc_noise_gain": 5.0,
                       "ec_noise_v": 2.5, "ec_noise_gain": 2e5})


def test_jitter_missing_a_figure_fails():
    with pytest.raises(model.ModelError, match="ec_noise_gain"):
        blocks.jitter({"zc_noise_v": 0.03, "zc_noise_gain": 400.0, "ec_noise_v": 2.5})


# trim search log

def search_log(threshold):
    """The echo lines the trim deck prints for a comparator of threshold(code) in mV."""
    lines = []
    steps = []

    def decide(code):
        steps.append(code)
        return threshold(code) > 15.0

    code, fault, found = zc_drift.search(decide)
    for index, tried in enumerate(steps):
        kind = "step" if index < 5 else "check"
        lines.append(f"drift {kind} corner {tried} {3.3 if threshold(tried) > 15.0 else 0.0}")
    lines.append(f"drift found corner {found}")
    lines.append(f"drift code corner {code} {int(fault)}")
    lines.append(f"drift threshold trimmed {-threshold(code) / 1000}")
    return "\n".join(lines) + "\n"


def test_trimmed_threshold_from_the_search_log():
    values = blocks.trimmed_threshold(search_log(lambda code: 3.0 + 0.9 * code), 3.3)
    assert values["zc_code"] == 13
    assert values["zc_cal_fault"] == 0
    assert values["zc_threshold_mv"] == pytest.approx(3.0 + 0.9 * 13)


def test_trim_log_without_its_threshold_fails():
    log = search_log(lambda code: 3.0 + 0.9 * code)
    log = "\n".join(line for line in log.splitlines() if "threshold" not in line)
    with pytest.raises(zc_drift.MeasureError):
        blocks.trimmed_threshold(log, 3.3)


# ngspice runs

def test_diode_deck_reads_a_known_line(tmp_path):
    runner = blocks.Runner(tmp_path)
    text = blocks.deck("diode stand-in", CASES / "model_header.spice",
                       CASES / "model_diode_standin.spice", blocks.diode_deck(3.3))
    figures = model.read_figures(runner.run("diode", text))
    assert figures["diode_v"] == pytest.approx(0.5, rel=1e-6)
    assert figures["diode_ohm"] == pytest.approx(2.0, rel=1e-6)
    assert runner.cpu["diode"] >= 0


def test_deck_that_ngspice_rejects_fails(tmp_path):
    runner = blocks.Runner(tmp_path)
    with pytest.raises(model.ModelError, match="bad"):
        runner.run("bad", (CASES / "model_bad_deck.sp").read_text())


# transistor deck and the bench's entry

def test_converter_deck_sets_load_start_and_record():
    text = blocks.converter_deck("h.spice", "n.spice", LEAVES, 10e-3, 1.216, 21.5e-6)
    lines = text.splitlines()
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert lines[3] == ".param iload=0.01 iload_cal=0.01 vstart=1.216 tstop=2.15e-05 tstop_low=2.15e-05"
    assert "write converter.raw" in text
    assert text.rstrip().endswith(".end")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    import bench
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert bench.main(["start"]) == 1
    assert bench.main(["everything"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3 V")
    assert bench.main(["params"]) == 1
    assert "environment" in capsys.readouterr().err


def test_bench_without_a_netlist_fails(monkeypatch, tmp_path, capsys):
    import bench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "model_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert bench.main(["params"]) == 1
    assert "netlist" in capsys.readouterr().err
    assert bench.main(["start"]) == 1
    assert "netlist" in capsys.readouterr().err
