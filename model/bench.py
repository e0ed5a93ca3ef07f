#!/usr/bin/env python3
"""Command benches of the event-driven model, model and model_params."""

import os
import resource
import sys
from pathlib import Path

import blocks
import ticos_model as model
from blocks import ModelError

import converter_figures

# Transistor run
# The filter starts at 1.216 V with the 10 mA load on from time zero. By the
# time run rises near 11.5 us the output has lost 11.5 mV to the load and
# about 4 mV back into pvdd through the power stage while pvdd ramps past it,
# so it sits just above the error comparator's trip. The first pulse then
# comes from the sleep zone as in the steady state, near 12 us, and a single
# pulse follows each trip. An output below the trip at run would take a
# second, back-to-back pulse, because the error comparator stays high for its
# delay. The three whole cycles of about 2 us after the first sleep zone end
# near 20 us, and the record stops at 21.5 us, short of the next pulse. It
# holds five pulses in place of the dozen back-to-back pulses that the steady
# benches' 1.18 V start takes.
CONVERTER_LOAD = 10e-3
CONVERTER_START = 1.216
CONVERTER_STOP = 21.5e-6

STEADY_LOAD = 10e-3

# The rising bench's start: 10 mA from the 1.0 V precharge, timed from run.
RISING_LOAD = 10e-3
RISING_START = 1.0
RISING_LIMIT = 200e-6


def emit(name, value):
    print(f"{name} = {value:.6g}")


def parameters(runner, header, netlist, vdd):
    figures = blocks.block_figures(runner, header, netlist, vdd)
    figures.update(blocks.derived(figures))
    figures["dead_time_ns"] = model.dead_time(figures["dead_pn_ns"], figures["dead_np_ns"])
    return figures, model.Parameters.from_figures(figures)


def threshold_noise(runner, header, netlist, vdd, code):
    text = blocks.deck("zero and error comparators held at their trip points", header, netlist,
                       blocks.noise_deck(vdd, code))
    return blocks.jitter(model.read_figures(runner.run("noise", text)))


def transistor_fsw(runner, header, netlist):
    cells = blocks.netlist_cells(netlist)
    text = blocks.converter_deck(header, netlist, cells, CONVERTER_LOAD, CONVERTER_START,
                                 CONVERTER_STOP)
    runner.run("converter", text)
    try:
        data = converter_figures.read_raw(str(runner.folder / "converter.raw"))
        return converter_figures.steady_figures(data)
    except converter_figures.MeasureError as error:
        raise ModelError(f"converter: {error}") from error


def rising_start(params):
    """The model's rising state from 1.0 V at 10 mA, measured as the
    transistor rising bench is."""
    start, converter = model.settle(params, RISING_START, RISING_LOAD, RISING_LIMIT)
    time, il, _ = converter.arrays()
    release = converter.releases[0] if converter.releases else converter.time
    try:
        currents = converter_figures.rising_currents(time, il, converter.charge_starts, release)
    except converter_figures.MeasureError as error:
        raise ModelError(f"rising state: {error}") from error
    return {"settle_us": start["settle_us"], "il_peak_ma": start["peak_ma"]} | currents


def main(argv):
    if argv not in ([], ["params"], ["start"]):
        print("usage: bench.py [params|start]", file=sys.stderr)
        return 2
    full = argv == []
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: environment: {error}", file=sys.stderr)
        return 1

    runner = blocks.Runner(folder)
    try:
        figures, params = parameters(runner, header, netlist, vdd)
        if full:
            figures.update(threshold_noise(runner, header, netlist, vdd, int(figures["zc_code"])))
        if argv == ["start"]:
            # the parameters too, so that model/compare.py can rebuild this model
            for name, value in figures.items():
                emit(name, value)
            for name, value in rising_start(params).items():
                emit(name, value)
            emit_cpu(runner)
            return 0
        for name, value in figures.items():
            emit(name, value)

        started = resource.getrusage(resource.RUSAGE_SELF).ru_utime
        steady = model.steady_state(params, STEADY_LOAD)
        emit("model_fsw_khz", steady["fsw_khz"])
        emit("model_efficiency_pct", steady["efficiency_pct"])
        emit("model_vout_mean_v", steady["vout_mean_v"])
        emit("model_ripple_mv", steady["ripple_mv"])
        emit("model_nmos_off_ma", steady["nmos_off_ma"])

        if full:
            undershoot, _, _ = model.load_step(params)
            emit("undershoot_mv", 1e3 * undershoot)
            start = model.soft_start(params)
            emit("model_start_peak_ma", start["peak_ma"])
            emit("model_start_settle_us", start["settle_us"])
        emit("model_cpu_s", resource.getrusage(resource.RUSAGE_SELF).ru_utime - started)

        if full:
            converter = transistor_fsw(runner, header, netlist)
            for name in ("fsw_khz", "cycles", "window_us", "vout_mean_v", "ripple_mv",
                         "efficiency_pct", "nmos_off_ma"):
                emit(f"converter_{name}", converter[name])
            error = abs(steady["fsw_khz"] - converter["fsw_khz"]) / converter["fsw_khz"]
            emit("fsw_error_pct", 100.0 * error)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        for name, seconds in runner.cpu.items():
            print(f"model: {name} took {seconds:.1f} CPU seconds", file=sys.stderr)
        return 1

    emit_cpu(runner)
    return 0


def emit_cpu(runner):
    for name, seconds in runner.cpu.items():
        emit(f"{name}_cpu_s", seconds)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
