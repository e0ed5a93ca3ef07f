#!/usr/bin/env python3
"""Calibration logic in Icarus Verilog: the cocotb testbench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RTL = ROOT / "rtl" / "zc_cal.sv"
RESET_TESTBENCH = BENCHES / "zc_cal_reset_tb.sv"
TEST_MODULE = "zc_cal_bench"


class LogicBenchError(Exception):
    pass


# Result parsing

def bench_failures(results_xml, expected_names):
    """Failed cases and their messages from cocotb's results file.

    The file must hold every expected case once, so that a case lost to a
    crash or a filter cannot pass for a met one.
    """
    try:
        tree = ElementTree.parse(results_xml)
    except FileNotFoundError:
        raise LogicBenchError(f"{results_xml}: no results file, the simulation did not finish")
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{results_xml}: unreadable results ({error})")

    outcomes = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if name is None:
            raise LogicBenchError(f"{results_xml}: a test case without a name")
        if name in outcomes:
            raise LogicBenchError(f"{results_xml}: {name} reported twice")
        if testcase.find("skipped") is not None:
            raise LogicBenchError(f"{results_xml}: {name} was skipped")
        problem = testcase.find("failure")
        if problem is None:
            problem = testcase.find("error")
        if problem is None:
            outcomes[name] = None
        else:
            outcomes[name] = (problem.get("message") or "no message").splitlines()[0]

    missing = sorted(set(expected_names) - set(outcomes))
    unknown = sorted(set(outcomes) - set(expected_names))
    if missing or unknown:
        raise LogicBenchError(
            f"{results_xml}: cases missing {missing or 'none'}, unexpected {unknown or 'none'}")
    return {name: message for name, message in sorted(outcomes.items()) if message is not None}


RESET_FIGURE = re.compile(r"^reset_unknowns = (\S+)$")
RESET_SAMPLES = re.compile(r"^reset test checked (\S+) samples$")


def reset_unknowns(log):
    """Unknown output samples counted by the reset test, from its printed log."""
    figures = []
    samples = []
    for line in log.splitlines():
        line = line.strip()
        if match := RESET_FIGURE.match(line):
            figures.append(match.group(1))
        elif match := RESET_SAMPLES.match(line):
            samples.append(match.group(1))

    if len(figures) != 1 or len(samples) != 1:
        raise LogicBenchError(
            f"reset test printed {len(figures)} figure lines and {len(samples)} sample counts, "
            "one of each expected")
    if not (figures[0].isdigit() and samples[0].isdigit()):
        raise LogicBenchError(f"reset test figures not counts: {figures[0]!r}, {samples[0]!r}")
    if int(samples[0]) == 0:
        raise LogicBenchError("reset test checked no sample")
    return int(figures[0])


# Runs

def run_bench(work):
    # cocotb's runner is imported here so that the parsers above, and their
    # tests, do not need cocotb.
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicBenchError(f"cocotb is not installed ({error})")

    sys.path.insert(0, str(BENCHES))
    from zc_cal_model import case_names

    build = work / "cocotb"
    shutil.rmtree(build, ignore_errors=True)
    log = work / "cocotb.log"
    results = work / "results.xml"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="zc_cal", build_dir=build,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
        runner.test(test_module=TEST_MODULE, hdl_toplevel="zc_cal", build_dir=build,
                    results_xml=str(results), log_file=log, seed=1,
                    extra_env={"COCOTB_ANSI_OUTPUT": "0"})
    except (RuntimeError, SystemExit) as error:
        tail(log)
        raise LogicBenchError(f"cocotb run failed ({error})")
    names = case_names()
    missed = bench_failures(results, names)
    print(f"cocotb testbench: {len(names)} cases run, {len(missed)} missed")
    return missed


def run_reset(work):
    # The testbench is compiled ahead of the RTL so that its timescale also
    # covers zc_cal, which sets none.
    compiled = work / "reset.vvp"
    for command in (["iverilog", "-g2012", "-o", str(compiled), str(RESET_TESTBENCH), str(RTL)],
                    ["vvp", "-n", str(compiled)]):
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=work)
        except OSError as error:
            raise LogicBenchError(f"{command[0]} did not run ({error})")
        (work / f"reset_{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(result.stdout + result.stderr)
            raise LogicBenchError(f"{command[0]} exited with {result.returncode}")
    unknowns = reset_unknowns(result.stdout)
    report = [line for line in result.stdout.splitlines() if not RESET_FIGURE.match(line.strip())]
    print("\n".join(report[:20]))
    return unknowns


def tail(path, lines=40):
    try:
        print("\n".join(Path(path).read_text().splitlines()[-lines:]))
    except OSError:
        pass


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        missed = run_bench(work)
        unknowns = run_reset(work)
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, message in missed.items():
        print(f"missed case {name}: {message}")
    print(f"bench_failures = {len(missed)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
