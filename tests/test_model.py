"""Known-answer tests of the event-driven model."""

import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import converter_figures as figures  # noqa: E402
import ticos_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYP_TEXT = (CASES / "model_parameters_typ.txt").read_text()


def typ():
    figures = model.read_figures(TYP_TEXT)
    figures.update({"controller_idle_ua": 10.0, "comparators_awake_ua": 280.0})
    return model.Parameters.from_figures(figures)


def ideal(**changes):
    """Switches and filter without loss, no delay, and an output held by a 1 F capacitor."""
    values = dict(
        vin=3.3, ton=90e-9, tblank=1e-12, rp=1e-6, rn=1e-6, dead_pn=0.0, dead_np=0.0,
        gate_delay_p=0.0, gate_delay_n=0.0, diode_v=0.7, diode_r=0.0, ec_offset=1e-3,
        ec_delay=0.0, pc_threshold=10.0, pc_delay=0.0, pc_wake=0.0, zc_threshold=1e-12,
        zc_delay=0.0, zc_wake=0.0,
        drive_energy=0.0, csw=0.0, controller_idle=0.0, comparators_awake=0.0,
        inductor_r=0.0, esr=0.0, capacitance=1.0)
    values.update(changes)
    return model.Parameters(**values)


def first_pulse(p, vcap=1.2, iload=0.0):
    """Charge and length of the first pulse, started at time zero."""
    converter = model.Converter(p, model.Load.constant(iload), vcap, eout=True)
    converter.advance(2e-6)
    end = converter.nmos_offs[0][0]
    time, il, _ = converter.arrays()
    inside = time <= end
    charge = float(sum(0.5 * (a + b) * (t1 - t0) for a, b, t0, t1 in
                       zip(il[inside][:-1], il[inside][1:], time[inside][:-1], time[inside][1:])))
    return charge, end, float(il.max())


# one pulse

def test_pulse_charge_from_on_time_and_slopes():
    # 2.1 V across 1 uH for 90 ns, then 1.2 V back down to zero
    peak = 2.1 * 90e-9 / 1e-6
    fall = peak * 1e-6 / 1.2
    charge, end, top = first_pulse(ideal())
    assert top == pytest.approx(peak, rel=1e-3)
    assert end == pytest.approx(90e-9 + fall, abs=0.5e-9)
    assert charge == pytest.approx(0.5 * peak * (90e-9 + fall), rel=2e-3)


def test_pulse_at_2v5_carries_less_charge():
    peak = 1.3 * 90e-9 / 1e-6
    charge, _, _ = first_pulse(ideal(vin=2.5))
    assert charge == pytest.approx(0.5 * peak * (90e-9 + peak * 1e-6 / 1.2), rel=2e-3)


def test_peak_comparator_ends_the_charge_after_its_delay():
    # trips at 100 mA, which the 2.1 mA/ns ramp reaches after 47.6 ns
    p = ideal(rp=0.5, pc_threshold=0.05, pc_delay=10e-9, tblank=20e-9, inductor_r=0.0)
    converter = model.Converter(p, model.Load.constant(0.0), 1.2, eout=True)
    converter.advance(1e-6)
    # with 0.5 ohm the ramp bends: i(t) = 4.2 A (1 - exp(-t / 2 us))
    trip = -2e-6 * math.log(1 - 0.1 / 4.2)
    assert converter.charge_ends[0][0] == pytest.approx(trip + 10e-9, abs=0.2e-9)


def test_peak_comparator_is_read_once_awake():
    # woken with the charge request, it is read 50 ns later, after its 47.6 ns trip
    p = ideal(rp=0.5, pc_threshold=0.05, tblank=20e-9, pc_wake=50e-9)
    converter = model.Converter(p, model.Load.constant(0.0), 1.2, eout=True)
    converter.advance(1e-6)
    assert converter.charge_ends[0][0] == pytest.approx(50e-9, abs=1e-12)


def test_zero_comparator_lead_and_delay():
    # trips at 60 mA on 0.25 ohm, and the NMOS turns off 20 ns later
    p = ideal(rn=0.25, zc_threshold=0.015, zc_delay=18e-9, gate_delay_n=2e-9)
    converter = model.Converter(p, model.Load.constant(0.0), 1.2, eout=True)
    converter.advance(1e-6)
    _, off_current = converter.nmos_offs[0]
    # 1.2 V plus the 0.25 ohm drop across 1 uH, from 60 mA for 20 ns
    slope = (1.2 + 0.25 * 0.06) / 1e-6
    assert off_current == pytest.approx(0.06 - slope * 20e-9, abs=0.3e-3)


def test_body_diode_carries_the_dead_time():
    # 5 ns of diode at -0.7 V takes 1.9 mA/ns off the peak instead of 1.2 mA/ns
    p = ideal(dead_pn=5e-9)
    converter = model.Converter(p, model.Load.constant(0.0), 1.2, eout=True)
    converter.advance(1e-6)
    peak = 2.1 * 90e-9 / 1e-6
    assert converter.nmos_ons[0][0] == pytest.approx(95e-9, abs=1e-12)
    assert converter.nmos_ons[0][1] == pytest.approx(peak - 1.9e6 * 5e-9, rel=1e-3)


# a swapped comparator polarity

def test_swapped_zero_comparator_is_caught(monkeypatch):
    expected, _, _ = first_pulse(ideal())
    monkeypatch.setattr(model, "zero_input", lambda p, il: -(p.zc_threshold - il * p.rn))
    swapped, _, _ = first_pulse(ideal(tblank=20e-9))
    assert abs(swapped - expected) > 0.1 * expected


def test_swapped_error_comparator_is_caught(monkeypatch):
    p = typ()
    assert model.steady_state(p, 10e-3)["vout_mean_v"] == pytest.approx(1.2, abs=3e-3)
    monkeypatch.setattr(model, "error_input", lambda p, vout: -(p.vref + p.ec_offset - vout))
    with pytest.raises(model.ModelError):
        model.steady_state(p, 10e-3, limit=100e-6)


# sleep

def test_sleep_time_from_the_load():
    # 1 mV above the trip drains in C x 1 mV / 10 mA = 1 us, then the comparator delay
    p = dataclasses.replace(typ(), ec_delay=100e-9, gate_delay_p=2e-9)
    vcap = p.vref + p.ec_offset + p.esr * 10e-3 + 1e-3
    converter = model.Converter(p, model.Load.constant(10e-3), vcap)
    converter.advance(2e-6)
    assert converter.charge_starts[0] == pytest.approx(1e-6 + 100e-9 + 2e-9, abs=0.2e-9)


def test_period_is_the_pulse_charge_over_the_load():
    p = ideal(capacitance=10e-6, ec_offset=0.0)
    charge, _, _ = first_pulse(p)
    for load in (2e-3, 10e-3):
        steady = model.steady_state(p, load)
        assert steady["fsw_khz"] == pytest.approx(1e-3 * load / charge, rel=0.01)


# integration

# the on-time, a long discharge, and the body diode until its current nears zero
@pytest.mark.parametrize("switch, il, steps", [("p", 0.05, 180), ("n", 0.15, 400), (None, 0.05, 50)])
def test_step_against_closed_form(switch, il, steps):
    p = typ()
    load = model.Load.constant(10e-3)
    time, current, vcap = 0.0, il, 1.2
    for _ in range(steps):
        current, vcap = model.rk4(p, switch, time, current, vcap, model.STEP, load)
        time += model.STEP
    exact = model.closed_form(p, switch, il, 1.2, 10e-3, time)
    assert current == pytest.approx(exact[0], abs=1e-9)
    assert vcap == pytest.approx(exact[1], abs=1e-9)
    assert current != pytest.approx(il, abs=1e-3)


def test_closed_form_of_an_rl_ramp():
    # a 1 F capacitor holds 1.2 V: i(t) = (2.1 V / R)(1 - exp(-t R / L))
    p = ideal(rp=0.4)
    current, vcap = model.closed_form(p, "p", 0.0, 1.2, 0.0, 90e-9)
    assert current == pytest.approx(2.1 / 0.4 * (1 - math.exp(-90e-9 * 0.4 / 1e-6)), rel=1e-6)
    assert vcap == pytest.approx(1.2, abs=1e-6)


def test_sleep_step_is_exact_on_a_ramp():
    p = typ()
    load = model.Load.step(0.0, 1e-3, 20e-3, 1e-6)
    time, vcap = 0.0, 1.2
    while time < 1e-6 - 1e-15:
        _, vcap = model.rk4(p, None, time, 0.0, vcap, model.SLEEP_STEP, load)
        time += model.SLEEP_STEP
    drained = (1e-3 + 20e-3) / 2 * 1e-6
    assert vcap == pytest.approx(1.2 - drained / p.capacitance, abs=1e-12)


# parameters

def test_typ_parameters_read():
    p = typ()
    assert p.rp == pytest.approx(0.39316)
    assert p.ton == pytest.approx(87.896e-9)
    assert p.zc_threshold == pytest.approx(14.65e-3)


@pytest.mark.parametrize("name", ["rn_ohm", "zc_delay_ns", "dead_np_ns"])
def test_missing_parameter_fails(name):
    text = "\n".join(line for line in TYP_TEXT.splitlines() if not line.startswith(name + " "))
    figures = model.read_figures(text)
    figures.update({"controller_idle_ua": 10.0, "comparators_awake_ua": 280.0})
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.from_figures(figures)


@pytest.mark.parametrize("line", ["rp_ohm = 0.39x", "rp_ohm = nan", "rp_ohm = 0.4"])
def test_garbled_parameter_fails(line):
    with pytest.raises(model.ModelError):
        model.read_figures(TYP_TEXT + line + "\n")


@pytest.mark.parametrize("name, value", [("rp_ohm", -0.39), ("zc_threshold_mv", -14.65),
                                         ("ton_ns", 0.0), ("pc_delay_ns", -1.0)])
def test_parameter_of_the_wrong_sign_fails(name, value):
    figures = model.read_figures(TYP_TEXT)
    figures.update({"controller_idle_ua": 10.0, "comparators_awake_ua": 280.0, name: value})
    with pytest.raises(model.ModelError, match=name.rsplit("_", 1)[0][:2]):
        model.Parameters.from_figures(figures)


def test_parameter_that_is_not_a_number_fails():
    figures = model.read_figures(TYP_TEXT)
    figures.update({"controller_idle_ua": 10.0, "comparators_awake_ua": "280"})
    with pytest.raises(model.ModelError, match="comparators_awake_ua"):
        model.Parameters.from_figures(figures)


# picking the worst

def test_dead_time_takes_the_one_farther_from_6_ns():
    assert model.dead_time(5.0, 7.5) == 7.5
    assert model.dead_time(7.5, 5.0) == 7.5
    assert model.dead_time(0.2, 5.4) == 0.2
    assert model.dead_time(5.4, 0.2) == 0.2
    assert model.dead_time(5.4, -1.0) == -1.0


def test_worst_undershoot():
    assert model.worst([1.0, 3.0, 2.0]) == 3.0
    assert model.worst([3.0, 1.0]) == 3.0
    with pytest.raises(model.ModelError):
        model.worst([])


# load step and start

def test_undershoot_with_no_comparator_delay_is_the_mean_above_the_trip():
    # with no ESR and no delay the output turns at the trip level itself
    p = ideal(capacitance=10e-6, ec_offset=0.0)
    undershoot, drops, level = model.load_step(p, phases=4, after=10e-6)
    assert undershoot == pytest.approx(level - 1.2, abs=0.03e-3)
    assert len(drops) == 4


def test_undershoot_grows_with_the_comparator_delay():
    # 200 ns more delay drains 20 mA x 200 ns / 10 uF = 0.4 mV after the step,
    # less the 1 mA x 200 ns / 10 uF that it lowers the mean before it
    quick = ideal(capacitance=10e-6, ec_offset=0.0)
    slow = dataclasses.replace(quick, ec_delay=200e-9)
    low, _, _ = model.load_step(quick, phases=4, after=10e-6)
    high, _, _ = model.load_step(slow, phases=4, after=10e-6)
    assert high - low == pytest.approx(0.38e-3, rel=0.1)


def test_undershoot_at_one_phase_has_the_known_answer():
    # the same ideal converter at a chosen phase turns at the trip level too
    p = ideal(capacitance=10e-6, ec_offset=0.0)
    _, _, level = model.load_step(p, phases=4, after=10e-6)
    step = model.load_step_at(p, 0.0, after=10e-6)
    assert 1e-3 * step["undershoot_mv"] == pytest.approx(level - 1.2, abs=0.03e-3)
    assert step["level_v"] == pytest.approx(level)


def test_undershoot_at_one_phase_grows_with_the_comparator_delay():
    quick = ideal(capacitance=10e-6, ec_offset=0.0)
    slow = dataclasses.replace(quick, ec_delay=200e-9)
    low = model.load_step_at(quick, 0.0, after=10e-6)["undershoot_mv"]
    high = model.load_step_at(slow, 0.0, after=10e-6)["undershoot_mv"]
    assert high - low == pytest.approx(0.38, rel=0.1)


def test_undershoot_at_one_phase_is_among_the_phases_at_typ():
    p = typ()
    worst, drops, _ = model.load_step(p, phases=4)
    period = model.load_step_at(p, 0.0)["period_us"]
    for phase in (0.1 * period, 0.6 * period):
        drop = model.load_step_at(p, 1e-6 * phase)["undershoot_mv"]
        assert 0.5 * min(drops) * 1e3 < drop <= worst * 1e3 + 0.5


@pytest.mark.parametrize("phase", [-1e-9, 1.0])
def test_undershoot_at_a_phase_outside_the_period_fails(phase):
    with pytest.raises(model.ModelError):
        model.load_step_at(typ(), phase)


def test_soft_start_peak_is_held_by_the_peak_comparator():
    p = dataclasses.replace(typ(), capacitance=5e-6)
    start = model.soft_start(p, limit=200e-6)
    trip = p.pc_threshold / p.rp
    # the ramp at 0 V outpaces the trip by the comparator and gate delays
    reach = trip + p.vin / p.inductance * (p.pc_delay + p.gate_delay_p)
    assert trip < 1e-3 * start["peak_ma"] <= reach
    assert 0 < start["settle_us"] < 200


def test_load_points_must_rise():
    with pytest.raises(model.ModelError):
        model.Load([(1e-6, 0.0), (1e-6, 1e-3)])


# rising state

def rising_record(zc_delay):
    """Back-to-back pulses at a 1.0 V output held by a 1 F capacitor: the zero
    comparator trips at 15 mV / 0.25 ohm = 60 mA and the NMOS opens zc_delay
    later, with no other delay."""
    p = ideal(rn=0.25, zc_threshold=15e-3, zc_delay=zc_delay)
    converter = model.Converter(p, model.Load.constant(0.0), 1.0)
    converter.advance(3e-6)
    time, il, _ = converter.arrays()
    return figures.rising_currents(time, il, converter.charge_starts, converter.time)


@pytest.mark.parametrize("zc_delay, trough", [(20e-9, 39.7e-3), (40e-9, 19.4e-3)])
def test_rising_trough_follows_the_zero_comparator(zc_delay, trough):
    # the current falls at (1.0 V + 15 mV) / 1 uH for zc_delay after the trip
    result = rising_record(zc_delay)
    assert 1e-3 * result["il_trough_ma"] == pytest.approx(trough, abs=0.5e-3)
    assert 1e-3 * result["il_trough_max_ma"] == pytest.approx(trough, abs=0.5e-3)
    # and rises at 2.3 V / 1 uH through the 90 ns on-time
    assert 1e-3 * result["rising_peak_ma"] == pytest.approx(trough + 0.207, abs=1e-3)


def test_rising_start_of_the_model_at_typ():
    result = bench.rising_start(typ())
    trip = typ().zc_threshold / typ().rn
    assert 0 < result["il_trough_ma"] <= result["il_trough_max_ma"] < 1e3 * trip
    assert result["rising_peak_ma"] == pytest.approx(result["il_peak_ma"])
    assert 100 < result["il_peak_ma"] < 300
    assert 5 < result["settle_us"] < result["rising_us"] + bench.model.SETTLE_HOLD * 1e6
    assert result["rising_pulses"] > 20


def test_rising_start_that_never_settles_fails():
    p = dataclasses.replace(typ(), vref=1.5, vin=1.4)
    with pytest.raises(model.ModelError):
        model.settle(p, 1.0, 10e-3, 50e-6)
