#!/usr/bin/env python3
"""Figures of the converter benches, measured over whole switching cycles."""

import os
import sys

import numpy as np

VOUT_NOMINAL = 1.2
C_OUT = 10e-6
SETTLE_BAND = 0.02
MIN_CYCLES = 3

VECTORS = ("time", "vout", "vcap", "iload", "il", "vpvdd", "ipvdd", "vavdd",
           "iavdd", "vvddl", "ivddl", "run", "eout", "startp", "ng")


class MeasureError(Exception):
    pass


# ngspice raw files

def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real data) into a dict of arrays."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    names = []
    points = None
    nvars = None
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = blob[position:end].decode("ascii", "replace").strip()
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value:
            raise MeasureError(f"{path}: complex data")
        elif key == "no. variables":
            nvars = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if nvars is None:
                raise MeasureError(f"{path}: variables before their count")
            for _ in range(nvars):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: garbled variable line")
                name = fields[1].lower()
                # ngspice writes a vector made with let as v(name) or i(name)
                if name[:2] in ("v(", "i(") and name.endswith(")"):
                    name = name[2:-1]
                if name in names:
                    raise MeasureError(f"{path}: two vectors named {name}")
                names.append(name)
        elif key in ("binary", "values"):
            break

    if not names or points is None or points < 2:
        raise MeasureError(f"{path}: header incomplete")

    if key == "binary":
        count = points * len(names)
        data = np.frombuffer(blob, dtype="<f8", count=-1, offset=position)
        if data.size < count:
            raise MeasureError(f"{path}: {data.size} values for {count}")
        table = data[:count].reshape(points, len(names))
    else:
        numbers = blob[position:].decode("ascii", "replace").split()
        try:
            values = [float(item) for index, item in enumerate(numbers)
                      if index % (len(names) + 1) != 0]
        except ValueError as error:
            raise MeasureError(f"{path}: garbled value") from error
        if len(values) < points * len(names):
            raise MeasureError(f"{path}: {len(values)} values for {points * len(names)}")
        table = np.array(values[:points * len(names)]).reshape(points, len(names))

    result = {name: table[:, index].copy() for index, name in enumerate(names)}
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(result[names[0]]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return result


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError("vectors missing: " + ", ".join(missing))


# Edges and windows

def rising_edges(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def logic_level(data, supply="vavdd"):
    """Half the median of the supply a logic signal swings to."""
    return 0.5 * float(np.median(data[supply]))


def run_start(data):
    """The rising edge of run after which it stays high to the end of the record.

    A shifter can pulse run for a moment while the supplies settle at the start
    of a run, so the first edge is not the end of the calibration.
    """
    level = logic_level(data)
    edges = rising_edges(data["time"], data["run"], level)
    if edges.size == 0:
        raise MeasureError("run never rose: the calibration did not finish")
    if data["run"][-1] < level:
        raise MeasureError("run is low at the end of the record")
    return float(edges[-1])


def cycle_window(data):
    """Charge starts bounding whole cycles after the first sleep zone.

    The first sleep zone begins where the error comparator first releases
    (eout falls) after run rose. The window runs from the next charge start
    to the last charge start of the record.
    """
    time = data["time"]
    level = logic_level(data)
    start_run = run_start(data)
    releases = falling_edges(time, data["eout"], level)
    releases = releases[releases > start_run]
    if releases.size == 0:
        raise MeasureError("no sleep zone after run rose")
    starts = rising_edges(time, data["startp"], level)
    starts = starts[starts > releases[0]]
    if starts.size < MIN_CYCLES + 1:
        raise MeasureError(f"{max(starts.size - 1, 0)} whole cycles after the first "
                           f"sleep zone, {MIN_CYCLES} needed")
    return float(starts[0]), float(starts[-1]), int(starts.size - 1)


def run_counts(data):
    """When run rose, when the first sleep zone began, and the charge starts
    over the whole record, for sizing records and for the cost of a run."""
    time = data["time"]
    level = logic_level(data)
    start_run = run_start(data)
    releases = falling_edges(time, data["eout"], level)
    releases = releases[releases > start_run]
    counts = {"run_us": 1e6 * start_run,
              "pulses": int(rising_edges(time, data["startp"], level).size)}
    if releases.size:
        counts["first_sleep_us"] = 1e6 * float(releases[0])
    return counts


def clip(data, t0, t1):
    """Samples inside [t0, t1], with both ends interpolated in."""
    time = data["time"]
    inside = (time > t0) & (time < t1)
    out = {}
    for name, values in data.items():
        ends = np.interp([t0, t1], time, values)
        out[name] = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return out


def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


# Figures

def steady_figures(data):
    require(data, VECTORS)
    t0, t1, cycles = cycle_window(data)
    part = clip(data, t0, t1)
    time = part["time"]
    span = t1 - t0

    vout = part["vout"]
    vout_mean = integral(time, vout) / span

    load_energy = integral(time, part["vout"] * part["iload"])
    cap_energy = 0.5 * C_OUT * (part["vcap"][-1] ** 2 - part["vcap"][0] ** 2)
    input_energy = (integral(time, part["vpvdd"] * part["ipvdd"])
                    + integral(time, part["vavdd"] * part["iavdd"])
                    + integral(time, part["vvddl"] * part["ivddl"]))
    if input_energy <= 0:
        raise MeasureError("no energy drawn from the supplies")

    level = 0.5 * float(np.median(part["vpvdd"]))
    offs = falling_edges(time, part["ng"], level)
    if offs.size == 0:
        raise MeasureError("no NMOS turn-off in the window")
    il_off = np.interp(offs, time, part["il"])

    return {
        "vout_mean_v": vout_mean,
        "ripple_mv": 1e3 * float(vout.max() - vout.min()),
        "efficiency_pct": 100.0 * (load_energy + cap_energy) / input_energy,
        "controller_ua": 1e6 * integral(time, part["iavdd"]) / span,
        "regulation_error_pct": 100.0 * float(np.max(np.abs(vout - VOUT_NOMINAL))) / VOUT_NOMINAL,
        "fsw_khz": 1e-3 * cycles / span,
        "cycles": cycles,
        "nmos_off_ma": 1e3 * float(il_off.min()),
        "nmos_off_max_ma": 1e3 * float(il_off.max()),
        "window_us": 1e6 * span,
    } | run_counts(data)


def settle_time(data, hold=5e-6):
    """Time from run rising until vout stays within the band of 1.2 V."""
    require(data, ("time", "vout", "run", "vavdd"))
    time = data["time"]
    start = run_start(data)
    after = time >= start
    outside = np.nonzero(after & (np.abs(data["vout"] - VOUT_NOMINAL) > SETTLE_BAND * VOUT_NOMINAL))[0]
    settled = start if outside.size == 0 else float(time[min(outside[-1] + 1, time.size - 1)])
    if time[-1] - settled < hold:
        raise MeasureError(f"output held the band for {1e6 * (time[-1] - settled):.2f} us "
                           f"before the record ended, {1e6 * hold:.1f} us needed")
    return {"settle_us": 1e6 * (settled - start)}


def start_figures(data):
    """A start from 0 V: the settling time, the peak inductor current over the
    whole record, the output the record ended on, and whether cal_fault (on
    vddl) was high at the end, 1 or 0."""
    require(data, ("time", "vout", "il", "run", "vavdd", "fault", "vvddl"))
    figures = settle_time(data)
    figures["il_peak_ma"] = 1e3 * float(data["il"].max())
    figures["il_min_ma"] = 1e3 * float(data["il"].min())
    figures["vout_end_v"] = float(data["vout"][-1])
    figures["cal_fault_end"] = 1.0 if data["fault"][-1] > logic_level(data, "vvddl") else 0.0
    return figures


# The inductor current reaches its lowest point of each pulse within this
# time of the charge start, before the PMOS has taken it up.
TROUGH_REACH = 50e-9


def rising_currents(time, il, starts, release):
    """Peak and troughs of the inductor current in the rising state.

    starts are the charge starts from the first pulse after run on, and the
    rising state ends at release, where the error comparator first lets go.
    The first pulse starts from rest, so a trough is read at every later
    start, as the lowest current within TROUGH_REACH of it.
    """
    starts = np.asarray(starts, dtype=float)
    starts = starts[starts < release]
    if starts.size < 2:
        raise MeasureError(f"{starts.size} charge starts in the rising state, 2 needed")
    inside = (time >= starts[0]) & (time <= release)
    troughs = []
    for start in starts[1:]:
        near = (time >= start - TROUGH_REACH) & (time <= start + TROUGH_REACH)
        if not np.any(near):
            raise MeasureError(f"no sample near the charge start at {1e6 * start:.3f} us")
        troughs.append(float(il[near].min()))
    return {
        "rising_peak_ma": 1e3 * float(il[inside].max()),
        "il_trough_ma": 1e3 * min(troughs),
        "il_trough_max_ma": 1e3 * max(troughs),
        "rising_pulses": int(starts.size),
        "rising_us": 1e6 * float(release - starts[0]),
    }


def rising_figures(data):
    """The settling time, the current of the rising state and the largest
    inductor current from run to the end of the record. The rising state
    ends at the first sleep zone, or with the record if none came."""
    require(data, ("time", "vout", "il", "run", "vavdd", "eout", "startp"))
    time = data["time"]
    level = logic_level(data)
    start_run = run_start(data)
    releases = falling_edges(time, data["eout"], level)
    releases = releases[releases > start_run]
    release = float(releases[0]) if releases.size else float(time[-1])
    starts = rising_edges(time, data["startp"], level)
    starts = starts[starts > start_run]
    after = time >= start_run
    return (settle_time(data) | rising_currents(time, data["il"], starts, release)
            | {"il_peak_ma": 1e3 * float(data["il"][after].max())} | run_counts(data))


def load_step_edge(time, iload):
    """Start of the load step and its low and high currents.

    The step is the last rise through half the final load, and its start is
    found by extending the line through its 10% and 90% points back to the
    low level, which is read over the 4 us before the edge.
    """
    high = float(iload[-1])
    middle = rising_edges(time, iload, 0.5 * high)
    if middle.size == 0:
        raise MeasureError("no load step in the record")
    before = (time >= middle[-1] - 5e-6) & (time <= middle[-1] - 1e-6)
    if not np.any(before):
        raise MeasureError("the record holds no low load before the step")
    low = float(np.median(iload[before]))
    if high - low <= 0:
        raise MeasureError("the load does not rise at the step")
    ten = rising_edges(time, iload, low + 0.1 * (high - low))
    ninety = rising_edges(time, iload, low + 0.9 * (high - low))
    ten = ten[ten <= middle[-1]]
    ninety = ninety[ninety >= middle[-1]]
    if ten.size == 0 or ninety.size == 0:
        raise MeasureError("the load step has no 10% or 90% point")
    start = float(ten[-1]) - 0.125 * float(ninety[0] - ten[-1])
    return start, low, high


def step_figures(data):
    """Undershoot of a load step: the mean output over the last whole cycle
    before the step, less the lowest output after it."""
    require(data, ("time", "vout", "iload", "run", "vavdd", "eout", "startp"))
    time = data["time"]
    start, low, high = load_step_edge(time, data["iload"])
    level = logic_level(data)
    start_run = run_start(data)
    releases = falling_edges(time, data["eout"], level)
    releases = releases[(releases > start_run) & (releases < start)]
    if releases.size == 0:
        raise MeasureError("no sleep zone between run and the load step")
    starts = rising_edges(time, data["startp"], level)
    starts = starts[(starts > releases[0]) & (starts < start)]
    if starts.size < 2:
        raise MeasureError("no whole cycle between the first sleep zone and the load step")
    part = clip(data, starts[-2], starts[-1])
    mean = integral(part["time"], part["vout"]) / float(starts[-1] - starts[-2])
    after = time >= start
    return {
        "undershoot_mv": 1e3 * (mean - float(data["vout"][after].min())),
        "level_v": mean,
        "step_phase_us": 1e6 * float(start - starts[-1]),
        "period_before_us": 1e6 * float(starts[-1] - starts[-2]),
        "step_start_us": 1e6 * start,
        "load_low_ma": 1e3 * low,
        "load_high_ma": 1e3 * high,
    }


MODES = {"steady": steady_figures, "rising": rising_figures, "start": start_figures,
         "step": step_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: converter_figures.py " + "|".join(MODES), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_raw(os.path.join(folder, "converter.raw"))
        figures = MODES[argv[1]](data)
    except MeasureError as error:
        print(f"converter_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
