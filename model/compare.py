#!/usr/bin/env python3
"""The model against the transistors, from the figures that two runs printed.

    compare.py rising MODEL_LOG TRANSISTOR_LOG
        model_start's settling time and rising-state currents against the
        rising bench's, with the difference of each in percent of the
        transistor figure.
    compare.py step MODEL_LOG TRANSISTOR_LOG
        the load step of the model rebuilt from model_start's parameters,
        started at the phase of the transistor step, against the load_step
        bench's undershoot.

A log is any text whose figures are `name = number` lines: a command bench's
output or a deck's post-processing output. A figure missing from either log
fails.
"""

import sys
from pathlib import Path

import ticos_model as model
from ticos_model import ModelError

# rising: figure, goal on the difference in percent of the transistor figure
RISING = (("settle_us", 15.0), ("rising_peak_ma", 20.0), ("il_trough_ma", 20.0),
          ("il_trough_max_ma", 20.0), ("il_peak_ma", 20.0), ("rising_pulses", None))
STEP_GOAL = 30.0


def need(figures, name, what):
    if name not in figures:
        raise ModelError(f"{what} has no figure {name}")
    return figures[name]


def difference(model_value, transistor_value):
    """The model's difference from the transistors in percent of the transistor figure."""
    if transistor_value == 0:
        raise ModelError("a transistor figure of zero gives no relative difference")
    return 100.0 * (model_value - transistor_value) / abs(transistor_value)


def rising(model_figures, transistor_figures):
    rows = []
    for name, goal in RISING:
        ours = need(model_figures, name, "the model's log")
        theirs = need(transistor_figures, name, "the transistor log")
        rows.append((name, ours, theirs, difference(ours, theirs), goal))
    return rows


def step(model_figures, transistor_figures):
    figures = dict(model_figures)
    params = model.Parameters.from_figures(figures)
    phase = 1e-6 * need(transistor_figures, "step_phase_us", "the transistor log")
    low = 1e-3 * need(transistor_figures, "load_low_ma", "the transistor log")
    high = 1e-3 * need(transistor_figures, "load_high_ma", "the transistor log")
    ours = model.load_step_at(params, phase, low=low, high=high)
    worst, _, _ = model.load_step(params, low=low, high=high)
    theirs = need(transistor_figures, "undershoot_mv", "the transistor log")
    return [("undershoot_mv", ours["undershoot_mv"], theirs,
             difference(ours["undershoot_mv"], theirs), STEP_GOAL),
            ("period_before_us", ours["period_us"],
             need(transistor_figures, "period_before_us", "the transistor log"),
             difference(ours["period_us"], transistor_figures["period_before_us"]), None),
            ("worst_phase_undershoot_mv", 1e3 * worst, theirs, difference(1e3 * worst, theirs), None)]


def verdict(difference, goal):
    """'within' or 'missed' the goal on the difference's size, or '' with no goal."""
    if goal is None:
        return ""
    return "within" if abs(difference) <= goal else "missed"


def table(rows):
    lines = [f"{'figure':<26} {'model':>10} {'transistors':>12} {'difference %':>13} {'goal %':>7}"]
    for name, ours, theirs, diff, goal in rows:
        mark = "  missed" if verdict(diff, goal) == "missed" else ""
        lines.append(f"{name:<26} {ours:>10.4g} {theirs:>12.4g} {diff:>+13.1f} "
                     f"{'-' if goal is None else f'{goal:g}':>7}{mark}")
    return "\n".join(lines)


MODES = {"rising": rising, "step": step}


def main(argv):
    if len(argv) != 3 or argv[0] not in MODES:
        print("usage: compare.py rising|step MODEL_LOG TRANSISTOR_LOG", file=sys.stderr)
        return 2
    try:
        logs = []
        for path in argv[1:]:
            try:
                logs.append(model.read_figures(Path(path).read_text()))
            except OSError as error:
                raise ModelError(f"{path}: {error.strerror}") from error
        print(table(MODES[argv[0]](*logs)))
    except ModelError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
