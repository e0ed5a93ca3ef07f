"""Known-answer tests of the converter figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import converter_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def pulse_train(time, starts, width, high):
    out = np.zeros_like(time)
    for start in starts:
        out[(time >= start) & (time < start + width)] = high
    return out


def synthetic(period=2e-6, cycles=8, il_off=None):
    """A converter record with known figures.

    run rises at 1 us, eout falls at 2 us (first sleep zone), charge starts
    every period from 2.5 us. vout is 1.2 V plus a 10 mV peak-to-peak
    triangle, the supplies are constant, so every figure has a closed form.
    """
    step = 1e-9
    time = np.arange(0, 2.5e-6 + (cycles + 0.5) * period, step)
    starts = 2.5e-6 + period * np.arange(cycles + 1)
    phase = ((time - 2.5e-6) % period) / period
    triangle = np.where(phase < 0.5, phase, 1 - phase) * 2 - 0.5
    vout = 1.2 + 0.01 * triangle
    data = {
        "time": time,
        "vout": vout,
        "vcap": vout.copy(),
        "iload": np.full_like(time, 10e-3),
        "il": np.zeros_like(time),
        "vpvdd": np.full_like(time, 3.3),
        "ipvdd": np.full_like(time, 4e-3),
        "vavdd": np.full_like(time, 3.3),
        "iavdd": np.full_like(time, 20e-6),
        "vvddl": np.full_like(time, 1.2),
        "ivddl": np.full_like(time, 1e-6),
        "run": np.where(time >= 1e-6, 3.3, 0.0),
        "eout": np.where((time >= 1e-6) & (time < 2e-6), 3.3, 0.0),
        "startp": pulse_train(time, starts, 100e-9, 3.3),
        "ng": pulse_train(time, starts + 110e-9, 80e-9, 3.3),
    }
    if il_off is not None:
        offs = starts + 190e-9
        for index, off in enumerate(offs):
            value = il_off[index % len(il_off)]
            data["il"][(time > off - 5e-9) & (time < off + 5e-9)] = value
    return data, starts


def test_steady_known_answers():
    data, starts = synthetic()
    result = figures.steady_figures(data)
    span = starts[-1] - starts[0]
    assert result["cycles"] == 8
    assert result["window_us"] == pytest.approx(1e6 * span, rel=1e-3)
    assert result["fsw_khz"] == pytest.approx(500.0, rel=1e-3)
    assert result["vout_mean_v"] == pytest.approx(1.2, abs=1e-4)
    assert result["ripple_mv"] == pytest.approx(10.0, rel=1e-2)
    assert result["regulation_error_pct"] == pytest.approx(100 * 0.005 / 1.2, rel=1e-2)
    assert result["controller_ua"] == pytest.approx(20.0, rel=1e-3)
    expected = 1.2 * 10e-3 / (3.3 * 4e-3 + 3.3 * 20e-6 + 1.2 * 1e-6)
    assert result["efficiency_pct"] == pytest.approx(100 * expected, rel=2e-3)


def test_frequency_follows_period():
    fast, _ = synthetic(period=1e-6, cycles=8)
    slow, _ = synthetic(period=2e-6, cycles=8)
    ratio = figures.steady_figures(fast)["fsw_khz"] / figures.steady_figures(slow)["fsw_khz"]
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_window_starts_after_first_sleep_zone():
    data, starts = synthetic()
    data["eout"] = np.where((data["time"] >= 1e-6) & (data["time"] < 4e-6), 3.3, 0.0)
    t0, t1, cycles = figures.cycle_window(data)
    assert t0 == pytest.approx(starts[1], abs=2e-9)
    assert t1 == pytest.approx(starts[-1], abs=2e-9)
    assert cycles == 7


def test_efficiency_counts_capacitor_energy():
    data, _ = synthetic()
    base = figures.steady_figures(data)["efficiency_pct"]
    data["vcap"] = data["vcap"] + np.linspace(0, 0.01, data["time"].size)
    assert figures.steady_figures(data)["efficiency_pct"] > base


def test_controller_current_is_avdd_only():
    data, _ = synthetic()
    data["ipvdd"] = data["ipvdd"] * 2
    assert figures.steady_figures(data)["controller_ua"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("order", [(-3e-3, 2e-3), (2e-3, -3e-3)])
def test_nmos_off_current_takes_the_worst_both_orders(order):
    data, _ = synthetic(il_off=order)
    result = figures.steady_figures(data)
    assert result["nmos_off_ma"] == pytest.approx(-3.0, rel=1e-6)
    assert result["nmos_off_max_ma"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_regulation_error_takes_the_larger_side(sign):
    data, _ = synthetic()
    index = data["time"].size // 2
    data["vout"][index] = 1.2 + sign * 0.03
    data["vout"][index + 200] = 1.2 - sign * 0.012
    assert figures.steady_figures(data)["regulation_error_pct"] == pytest.approx(2.5, rel=1e-6)


def test_edges_have_their_direction():
    time = np.linspace(0, 4, 401)
    signal = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert figures.rising_edges(time, signal, 0.5) == pytest.approx([1.005], abs=0.01)
    assert figures.falling_edges(time, signal, 0.5) == pytest.approx([2.995], abs=0.01)


def test_run_pulse_before_calibration_is_ignored():
    data, starts = synthetic()
    time = data["time"]
    glitch = (time > 5e-9) & (time < 20e-9)
    data["run"] = np.where(glitch | (time >= 1e-6), 3.3, 0.0)
    data["eout"] = np.where(glitch | ((time >= 1e-6) & (time < 2e-6)), 3.3, 0.0)
    rising_pulse = (time >= 1.5e-6) & (time < 1.6e-6)
    data["startp"] = data["startp"] + np.where(glitch | rising_pulse, 3.3, 0.0)
    t0, _, cycles = figures.cycle_window(data)
    assert t0 == pytest.approx(starts[0], abs=2e-9)
    assert cycles == 8


def test_run_low_at_the_end_fails():
    data, _ = synthetic()
    data["run"][-10:] = 0.0
    with pytest.raises(figures.MeasureError):
        figures.steady_figures(data)


def test_too_few_cycles_fails():
    data, _ = synthetic(cycles=2)
    with pytest.raises(figures.MeasureError):
        figures.steady_figures(data)


def test_no_run_fails():
    data, _ = synthetic()
    data["run"] = np.zeros_like(data["time"])
    with pytest.raises(figures.MeasureError):
        figures.steady_figures(data)


def test_missing_vector_fails():
    data, _ = synthetic()
    del data["ng"]
    with pytest.raises(figures.MeasureError):
        figures.steady_figures(data)


def test_settle_time_known_answer():
    time = np.linspace(0, 40e-6, 40001)
    vout = np.where(time < 11e-6, 1.0, 1.2)
    data = {"time": time, "vout": vout, "run": np.where(time >= 3e-6, 3.3, 0.0),
            "vavdd": np.full_like(time, 3.3)}
    assert figures.settle_time(data)["settle_us"] == pytest.approx(8.0, abs=0.01)


def test_settle_needs_a_hold_before_the_end():
    time = np.linspace(0, 20e-6, 20001)
    vout = np.where(time < 18e-6, 1.0, 1.2)
    data = {"time": time, "vout": vout, "run": np.where(time >= 3e-6, 3.3, 0.0),
            "vavdd": np.full_like(time, 3.3)}
    with pytest.raises(figures.MeasureError):
        figures.settle_time(data)


def start_record(peak_first):
    """A start from 0 V: vout ramps to 1.2 V by 30 us, with two inductor
    pulses of 250 mA and 150 mA in the given order and -20 mA of body-diode
    current between them."""
    time = np.linspace(0, 40e-6, 40001)
    vout = np.clip(1.2 * (time - 3e-6) / 27e-6, 0.0, 1.2)
    il = np.zeros_like(time)
    first, second = (0.25, 0.15) if peak_first else (0.15, 0.25)
    il[(time > 5e-6) & (time < 5.2e-6)] = first
    il[(time > 5.2e-6) & (time < 5.3e-6)] = -0.02
    il[(time > 9e-6) & (time < 9.2e-6)] = second
    data = {"time": time, "vout": vout, "il": il,
            "run": np.where(time >= 3e-6, 3.3, 0.0), "vavdd": np.full_like(time, 3.3),
            "vvddl": np.full_like(time, 1.2), "fault": np.zeros_like(time)}
    return data


@pytest.mark.parametrize("peak_first", [True, False])
def test_start_known_answers_both_orders(peak_first):
    values = figures.start_figures(start_record(peak_first))
    assert values["il_peak_ma"] == pytest.approx(250.0)
    assert values["il_min_ma"] == pytest.approx(-20.0)
    assert values["vout_end_v"] == pytest.approx(1.2)
    # vout enters the 2% band at 1.176 V, 26.46 us after run rose at 3 us
    assert values["settle_us"] == pytest.approx(26.46, abs=0.01)


def test_start_reads_cal_fault_at_the_end():
    data = start_record(True)
    assert figures.start_figures(data)["cal_fault_end"] == 0.0
    # raised at 2 us on vddl, not on avdd: 1.2 V is above half of 1.2 V
    data["fault"] = np.where(data["time"] >= 2e-6, 1.2, 0.0)
    assert figures.start_figures(data)["cal_fault_end"] == 1.0
    # a fault that was raised and then cleared before the end reads 0
    data["fault"] = np.where((data["time"] >= 2e-6) & (data["time"] < 30e-6), 1.2, 0.0)
    assert figures.start_figures(data)["cal_fault_end"] == 0.0


def test_start_without_cal_fault_fails():
    data = start_record(True)
    del data["fault"]
    with pytest.raises(figures.MeasureError):
        figures.start_figures(data)


def test_start_that_never_settles_fails():
    data = start_record(True)
    data["vout"] = np.clip(data["vout"], 0.0, 0.9)
    with pytest.raises(figures.MeasureError):
        figures.start_figures(data)


def test_start_without_inductor_current_fails():
    data = start_record(True)
    del data["il"]
    with pytest.raises(figures.MeasureError):
        figures.start_figures(data)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(figures.MeasureError):
        figures.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_fails():
    with pytest.raises(figures.MeasureError):
        figures.read_raw(CASES / "garbled.raw")


def test_truncated_raw_fails(tmp_path):
    source = ngspice_raw(tmp_path)
    blob = source.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 800])
    with pytest.raises(figures.MeasureError):
        figures.read_raw(cut)


def ngspice_raw(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / "known.sp"
    deck.write_text((CASES / "raw_known.sp").read_text())
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return folder / "known.raw"


def test_reads_ngspice_raw(tmp_path):
    data = figures.read_raw(ngspice_raw(tmp_path))
    assert set(data) >= {"time", "ramp", "sine", "iramp"}
    time = data["time"]
    assert time[-1] == pytest.approx(1e-6, rel=1e-6)
    assert np.interp(0.5e-6, time, data["ramp"]) == pytest.approx(0.5, rel=1e-3)
    assert np.max(data["sine"]) == pytest.approx(2.0, rel=1e-2)
    assert np.interp(0.5e-6, time, data["iramp"]) == pytest.approx(-0.5e-3, rel=1e-3)


def test_duplicate_vector_names_fail(tmp_path):
    deck = (CASES / "raw_known.sp").read_text().replace(
        "write known.raw v(ramp) v(sine) iramp", "let sine = v(ramp)\nwrite known.raw v(sine) sine")
    (tmp_path / "known.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    with pytest.raises(figures.MeasureError):
        figures.read_raw(tmp_path / "known.raw")


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["converter_figures.py", "steady"]) == 1
    assert figures.main(["converter_figures.py", "nonsense"]) == 2
    assert figures.main(["converter_figures.py", "start"]) == 1
    source = ngspice_raw(tmp_path)
    os.replace(source, tmp_path / "converter.raw")
    assert figures.main(["converter_figures.py", "steady"]) == 1
    assert "vectors missing" in capsys.readouterr().err


def test_run_counts_known_answers():
    data, starts = synthetic(cycles=8)
    result = figures.steady_figures(data)
    assert result["pulses"] == starts.size
    assert result["run_us"] == pytest.approx(1.0, abs=2e-3)
    assert result["first_sleep_us"] == pytest.approx(2.0, abs=2e-3)


def test_pulses_count_every_start_of_the_record():
    data, starts = synthetic(cycles=8)
    extra = starts[0] - 1.2e-6
    data["startp"] = data["startp"] + pulse_train(data["time"], [extra], 100e-9, 3.3)
    assert figures.steady_figures(data)["pulses"] == starts.size + 1


def test_rising_without_sleep_zone_has_no_first_sleep():
    data, _ = synthetic(cycles=8)
    data["eout"] = np.where(data["time"] >= 1e-6, 3.3, 0.0)
    result = figures.rising_figures(data)
    assert "first_sleep_us" not in result
    assert result["pulses"] == 9


def test_rising_needs_the_charge_starts():
    data, _ = synthetic(cycles=8)
    del data["startp"]
    with pytest.raises(figures.MeasureError):
        figures.rising_figures(data)


def rising_record(troughs, peak=0.2, period=200e-9, release=6e-6):
    """run at 1 us, charge starts every period from 2 us until release; each
    pulse rises from its trough to peak in half a period and falls back to the
    next trough. The first pulse starts from rest. vout steps into the band at
    4 us and eout falls at release."""
    time = np.arange(0, 12e-6, 1e-9)
    starts = 2e-6 + period * np.arange(int(round((release - 2e-6) / period)))
    lows = [0.0] + [troughs[index % len(troughs)] for index in range(starts.size - 1)] + [0.0]
    corners = [(0.0, 0.0)]
    for index, start in enumerate(starts):
        corners += [(start, lows[index]), (start + period / 2, peak)]
    corners.append((starts[-1] + period, 0.0))
    il = np.interp(time, *zip(*corners))
    data = {"time": time, "vout": np.where(time < 4e-6, 1.0, 1.2), "il": il,
            "run": np.where(time >= 1e-6, 3.3, 0.0), "vavdd": np.full_like(time, 3.3),
            "eout": np.where((time >= 1e-6) & (time < release), 3.3, 0.0),
            "startp": pulse_train(time, starts, 20e-9, 3.3)}
    return data, starts


@pytest.mark.parametrize("troughs", [(0.03, 0.05), (0.05, 0.03)])
def test_rising_current_known_answers_both_orders(troughs):
    data, starts = rising_record(troughs)
    result = figures.rising_figures(data)
    assert result["il_trough_ma"] == pytest.approx(30.0, abs=0.5)
    assert result["il_trough_max_ma"] == pytest.approx(50.0, abs=0.5)
    assert result["rising_peak_ma"] == pytest.approx(200.0, abs=0.5)
    assert result["il_peak_ma"] == pytest.approx(200.0, abs=0.5)
    assert result["rising_pulses"] == starts.size
    assert result["rising_us"] == pytest.approx(1e6 * (6e-6 - starts[0]), abs=0.01)
    assert result["settle_us"] == pytest.approx(3.0, abs=0.01)


def test_rising_trough_ignores_the_first_pulse_from_rest():
    data, _ = rising_record((0.04,))
    assert figures.rising_figures(data)["il_trough_ma"] == pytest.approx(40.0, abs=0.5)


def test_rising_peak_counts_the_record_after_the_rising_state():
    data, _ = rising_record((0.04,))
    data["il"][(data["time"] > 8e-6) & (data["time"] < 8.1e-6)] = 0.31
    result = figures.rising_figures(data)
    assert result["il_peak_ma"] == pytest.approx(310.0)
    assert result["rising_peak_ma"] == pytest.approx(200.0, abs=0.5)


def test_rising_state_of_one_pulse_fails():
    data, starts = rising_record((0.04,), release=2.2e-6)
    with pytest.raises(figures.MeasureError):
        figures.rising_figures(data)


def test_rising_needs_the_inductor_current():
    data, _ = rising_record((0.04,))
    del data["il"]
    with pytest.raises(figures.MeasureError):
        figures.rising_figures(data)


def step_record(step=20e-6, dip=0.03, low=1e-3, high=20e-3):
    """run at 1 us, eout high until 2 us, charge starts at 4, 8, 12 and 16 us;
    vout is 1.2 V with a 4 mV ramp down over each cycle, so each cycle's mean
    is 1.198 V. The load steps from low to high over 1 us from step, and vout
    dips by dip below 1.2 V 1.5 us after it."""
    time = np.arange(0, step + 10e-6, 2e-9)
    starts = 4e-6 * np.arange(1, 6)
    starts = starts[starts < step - 0.5e-6]
    phase = np.where(time >= 4e-6, ((time - 4e-6) % 4e-6) / 4e-6, 0.0)
    vout = 1.2 - 0.004 * phase
    vout = np.where(time >= step, 1.2, vout)
    vout = vout - dip * np.clip(1 - np.abs(time - step - 1.5e-6) / 0.5e-6, 0, 1)
    iload = np.interp(time, [0, step, step + 1e-6, time[-1]], [low, low, high, high])
    data = {"time": time, "vout": vout, "iload": iload,
            "run": np.where(time >= 1e-6, 3.3, 0.0), "vavdd": np.full_like(time, 3.3),
            "eout": np.where((time >= 1e-6) & (time < 2e-6), 3.3, 0.0),
            "startp": pulse_train(time, starts, 100e-9, 3.3)}
    return data


def test_step_known_answers():
    result = figures.step_figures(step_record())
    assert result["step_start_us"] == pytest.approx(20.0, abs=0.01)
    assert result["level_v"] == pytest.approx(1.198, abs=1e-5)
    assert result["undershoot_mv"] == pytest.approx(28.0, abs=0.05)
    assert result["step_phase_us"] == pytest.approx(4.0, abs=0.01)
    assert result["period_before_us"] == pytest.approx(4.0, abs=0.01)
    assert result["load_low_ma"] == pytest.approx(1.0, abs=1e-3)
    assert result["load_high_ma"] == pytest.approx(20.0, abs=1e-3)


def test_step_phase_follows_the_step():
    result = figures.step_figures(step_record(step=18e-6))
    assert result["step_phase_us"] == pytest.approx(2.0, abs=0.01)
    assert result["step_start_us"] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("dip", [0.01, 0.04])
def test_step_undershoot_follows_the_dip(dip):
    result = figures.step_figures(step_record(dip=dip))
    assert result["undershoot_mv"] == pytest.approx(1e3 * dip - 2.0, abs=0.05)


def test_step_without_a_step_fails():
    data = step_record()
    data["iload"] = np.full_like(data["time"], 1e-3)
    data["iload"][-1] = 1e-3
    with pytest.raises(figures.MeasureError):
        figures.step_figures(data)


def test_step_without_a_whole_cycle_before_it_fails():
    with pytest.raises(figures.MeasureError):
        figures.step_figures(step_record(step=7e-6))


def test_step_without_the_load_fails():
    data = step_record()
    del data["iload"]
    with pytest.raises(figures.MeasureError):
        figures.step_figures(data)
