"""cocotb testbench of zc_cal around the comparator model."""

import random
import zlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from zc_cal_model import CASES, MID_CODE, RESET_AFTER, RESET_SPOTS, STATES, search

PERIOD_NS = 1000
SETTLE_NS = 300
SAMPLE_NS = 1
HOLD_CLOCKS = 12

# Calibration time limit, 15 us at the 1 MHz clock
MAX_CLOCKS_TO_DONE = 15

# Register values that the asynchronous reset must restore
RESET_VALUES = {
    "trim": MID_CODE, "sel": 0, "run": 0, "done": 0, "cal_fault": 0,
    "state": STATES["WAIT"], "released": 0, "zout_sync": 0,
    "probe": 1 << 4, "found": MID_CODE, "check_failed": 0,
}


class Bench:
    def __init__(self, dut, seed):
        self.dut = dut
        self.comparator = None
        self.step = -1
        self.noise = random.Random(seed)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.zout.value = 0
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        cocotb.start_soon(self._switch_node())
        cocotb.start_soon(self._calibration_level())
        await ClockCycles(dut.clk, 2)

    # Comparator on the switch node
    # With sel low the comparator watches sw, which we stand in for with a
    # random level changing off the clock edges.
    async def _switch_node(self):
        while True:
            await Timer(self.noise.randint(90, 700), unit="ns")
            if not int(self.dut.sel.value):
                self.dut.zout.value = self.noise.randint(0, 1)

    # Comparator on vcal
    # A new trim or sel gives the wrong answer until the comparator settles,
    # 300 ns after the edge, which leaves 200 ns before the falling edge that
    # samples it.
    async def _calibration_level(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await Timer(SAMPLE_NS, unit="ns")
            if not int(dut.sel.value) or self.comparator is None:
                self.step = -1
                continue
            self.step += 1
            answer = self.comparator.zout(int(dut.trim.value), self.step)
            dut.zout.value = int(not answer)
            await Timer(SETTLE_NS - SAMPLE_NS, unit="ns")
            if int(dut.sel.value):
                dut.zout.value = int(answer)

    def outputs(self):
        dut = self.dut
        return (int(dut.trim.value), int(dut.sel.value), int(dut.run.value),
                int(dut.done.value), int(dut.cal_fault.value))

    def registers(self):
        return {name: int(getattr(self.dut, name).value) for name in RESET_VALUES}

    async def release(self, comparator, phase_ns):
        """Release rst_n phase_ns after a rising edge, with the comparator on vcal."""
        await RisingEdge(self.dut.clk)
        await Timer(phase_ns, unit="ns")
        self.comparator = comparator
        self.step = -1
        self.dut.rst_n.value = 1

    async def assert_reset(self):
        self.dut.rst_n.value = 0
        await Timer(SAMPLE_NS, unit="ns")
        wrong = {name: value for name, value in self.registers().items()
                 if value != RESET_VALUES[name]}
        assert not wrong, f"registers after reset asserted: {wrong}"

    async def trace(self, clocks):
        """Outputs just after each of the next rising edges."""
        trace = []
        for _ in range(clocks):
            await RisingEdge(self.dut.clk)
            await Timer(SAMPLE_NS, unit="ns")
            trace.append(self.outputs())
        return trace


def expected_trace(outcome):
    """Outputs (trim, sel, run, done, cal_fault) after each edge from release."""
    fault = int(outcome.cal_fault)
    trace = [(MID_CODE, 0, 0, 0, 0)]
    trace += [(code, 1, 0, 0, 0) for code in outcome.probes]
    trace.append((outcome.trim, 0, 0, 0, fault))
    trace += [(outcome.trim, 0, 1, 1, fault)] * HOLD_CLOCKS
    return trace


def compare(observed, expected):
    for edge, (seen, wanted) in enumerate(zip(observed, expected)):
        assert seen == wanted, (
            f"edge {edge} after release: (trim, sel, run, done, cal_fault) = {seen}, "
            f"expected {wanted}")


async def calibrate(bench, comparator, trims, cal_fault, phase_ns):
    """Release reset, follow the whole calibration, and check it edge by edge."""
    outcome = search(comparator)
    assert outcome.trim in trims and outcome.cal_fault == cal_fault, (
        f"expected search gives {outcome}, case expects trim in {trims}, cal_fault {cal_fault}")

    expected = expected_trace(outcome)
    done_edge = len(expected) - HOLD_CLOCKS
    assert done_edge < MAX_CLOCKS_TO_DONE, f"done after {done_edge + 1} clocks"

    await bench.release(comparator, phase_ns)
    compare(await bench.trace(len(expected)), expected)


# Release phases
# rst_n rises at a point of the clock period that moves from case to case.
def release_phase_ns(index):
    return 100 + (index * 130) % 800


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(case=[cocotb.Param(case, case.name) for case in CASES])
async def calibration(dut, case):
    bench = Bench(dut, seed=zlib.crc32(case.name.encode()))
    await bench.start()
    phase_ns = release_phase_ns(CASES.index(case))
    await calibrate(bench, case.comparator, case.trims, case.cal_fault, phase_ns)


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(spot=[cocotb.Param(spot, spot.name) for spot in RESET_SPOTS])
async def reset_during(dut, spot):
    bench = Bench(dut, seed=zlib.crc32(spot.name.encode()))
    await bench.start()
    interrupted = search(spot.interrupted)
    await bench.release(spot.interrupted, 300)

    def at_spot():
        registers = bench.registers()
        return (registers["state"] == STATES[spot.state]
                and registers["released"] == spot.released
                and spot.probe in (None, registers["probe"]))

    # Reach the spot
    if spot.released:
        for _ in range(MAX_CLOCKS_TO_DONE):
            await RisingEdge(dut.clk)
            await Timer(SAMPLE_NS, unit="ns")
            if at_spot():
                break
        else:
            raise AssertionError(f"{spot.name} never reached")
        if spot.state in ("LAUNCH", "RUN"):
            assert int(dut.cal_fault.value) == interrupted.cal_fault, "cal_fault before reset"
        if spot.state == "CHECK_HIGH":
            failed = spot.interrupted.zout(interrupted.probes[-2], len(interrupted.probes) - 2)
            assert int(dut.check_failed.value) == failed, "check_failed before reset"

    # Asynchronous reset before or after the falling edge, and held either
    # between two rising edges or over three of them, so that the reset is
    # seen both with and without a clock.
    index = RESET_SPOTS.index(spot)
    await Timer(200 if index % 2 else 600, unit="ns")
    assert at_spot(), f"{spot.name} left before reset"
    await bench.assert_reset()
    bench.comparator = None
    hold_ns = 250 if index % 4 < 2 else 3 * PERIOD_NS
    await Timer(hold_ns, unit="ns")
    wrong = {name: value for name, value in bench.registers().items()
             if value != RESET_VALUES[name]}
    assert not wrong, f"registers while reset is held: {wrong}"

    # A new search after release
    await calibrate(bench, RESET_AFTER, (9,), False, 700)
