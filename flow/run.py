#!/usr/bin/env python3
"""zc_cal through the stock ORFS flow for IHP SG13G2, timed at its slow and fast corners."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
DESIGN = "zc_cal"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# Parsers

def parse_timing(text, corner):
    """Worst setup and hold slack (ns) and the endpoint count from timing.tcl's log."""
    if not re.search(r"^check_setup:\s*$", text, re.M) or not re.search(r"^check_setup done\s*$", text, re.M):
        raise FlowError(f"{corner}: no check_setup section in the timing log")
    section = text.split("check_setup:", 1)[1].split("check_setup done", 1)[0]
    if section.strip():
        raise FlowError(f"{corner}: check_setup found problems:\n{section.strip()}")

    figures = {}
    for line in text.splitlines():
        if not line.startswith("timing "):
            continue
        match = re.fullmatch(r"timing (\w+) (setup_ns|hold_ns|endpoints) (\S+)\s*", line)
        if not match:
            raise FlowError(f"{corner}: unparsed timing line: {line!r}")
        name, key, value = match.groups()
        if name != corner:
            raise FlowError(f"{corner}: timing line of another corner: {line!r}")
        if key in figures:
            raise FlowError(f"{corner}: {key} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{corner}: {key} is not a number: {value!r}") from None
        # OpenSTA gives an unconstrained design a slack of about 1e30.
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{corner}: {key} = {value}, so nothing was timed")
        figures[key] = number

    missing = {"setup_ns", "hold_ns", "endpoints"} - figures.keys()
    if missing:
        raise FlowError(f"{corner}: no {', '.join(sorted(missing))} in the timing log")
    if figures["endpoints"] < 1:
        raise FlowError(f"{corner}: no timing endpoint")
    return figures


def worst_slack(figures):
    """The corner's figure: the worse of its setup and hold slack."""
    return min(figures["setup_ns"], figures["hold_ns"])


def parse_route_violations(log_text, report_text):
    """Violations left by detailed routing, from its log and its DRC report, which must agree."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    in_log = int(counts[-1])

    in_report = len(re.findall(r"^violation type: ", report_text, re.M))
    leftover = [line for line in report_text.splitlines()
                if line.strip() and not re.match(r"^(violation type: |\s+(srcs:|bbox =|comment:))", line)]
    if leftover:
        raise FlowError(f"unparsed line in the DRC report: {leftover[0]!r}")
    if in_report != in_log:
        raise FlowError(f"the route log counts {in_log} violations and its DRC report {in_report}")
    return in_log


# Steps

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log.relative_to(ROOT)}\n{tail}")


def make_command(flow_home, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            "NUM_CORES=1", *targets]


def platform_variables(flow_home, names):
    # The Liberty lists and extraction rules come from the platform itself.
    result = subprocess.run(make_command(flow_home, *(f"print-{name}" for name in names)) + ["-s"],
                            cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"ORFS could not print its variables:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS gives no {name}")
        for path in values[name]:
            if not Path(path).is_file():
                raise FlowError(f"{name} names a missing file {path}")
    return values


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = Path(flow_home).resolve()

    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "timing").mkdir(parents=True)
    variables = platform_variables(flow_home, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"])

    # Synthesis to the final GDS
    run(make_command(flow_home, "finish"), WORK / "flow.log")
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    violations = parse_route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    # Parasitics of the routed block, then one session for each corner's Liberty
    timing = WORK / "timing"
    spef = timing / f"{DESIGN}.spef"
    base = dict(os.environ, TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(spef))
    run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], timing / "extract.log",
        dict(base, TIMING_MODE="extract", TIMING_RULES=variables["RCX_RULES"][0]))
    read(spef)

    slack = {}
    for corner in CORNERS:
        log = timing / f"{corner}.log"
        env = dict(base, TIMING_MODE="report", TIMING_CORNER=corner, TIMING_SDC=str(SDC),
                   TIMING_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]))
        run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], log, env)
        figures = parse_timing(read(log), corner)
        print(f"{corner} corner: worst setup slack {figures['setup_ns']:.3f} ns, "
              f"worst hold slack {figures['hold_ns']:.3f} ns, {figures['endpoints']:.0f} endpoints")
        slack[corner] = worst_slack(figures)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {usage.ru_utime + usage.ru_stime:.0f} s of CPU time "
          f"and {time.monotonic() - start:.0f} s of wall time")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
