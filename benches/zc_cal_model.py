"""Zero comparator model and expected trim searches for the zc_cal testbench."""

import random
from dataclasses import dataclass

VCAL_MV = 15.0
LSB_MV = 0.6
MID_CODE = 16
TOP_CODE = 31
BITS = 5


@dataclass(frozen=True)
class Comparator:
    """Comparator on vcal, answering zout = 1 when its threshold is above 15 mV.

    The threshold at code c is offset_mv plus the first c of steps_mv. A step
    is one rising clock edge with sel high, counted from 0 at the edge that
    raises sel, so shifts and noise can act on one decision and not another.
    """

    name: str
    offset_mv: float
    steps_mv: tuple = (LSB_MV,) * TOP_CODE
    shifts: tuple = ()
    noise_mv: float = 0.0
    seed: int = 0

    def threshold_mv(self, code, step):
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"trim code {code} out of range")
        threshold = self.offset_mv + sum(self.steps_mv[:code])
        for from_step, shift_mv in self.shifts:
            if step >= from_step:
                threshold += shift_mv
        if self.noise_mv:
            draw = random.Random(self.seed * 1000 + step)
            threshold += draw.uniform(-self.noise_mv, self.noise_mv)
        return threshold

    def zout(self, code, step):
        return self.threshold_mv(code, step) > VCAL_MV


@dataclass(frozen=True)
class Outcome:
    probes: tuple
    trim: int
    cal_fault: bool


def search(comparator):
    """Trim codes probed with sel high, and the code and cal_fault at the end.

    Every bit is set in turn from the MSB and cleared again when the comparator
    answers high. A code on a rail ends it with the mid-code and cal_fault.
    Otherwise the code one LSB below must answer low and the code two LSBs
    above (31 at most) must answer high, or the mid-code is used with cal_fault.
    """
    probes = [MID_CODE]
    code = MID_CODE
    for bit in reversed(range(BITS)):
        if comparator.zout(code, len(probes) - 1):
            code -= 1 << bit
        if bit:
            code += 1 << (bit - 1)
            probes.append(code)

    found = code
    if found in (0, TOP_CODE):
        return Outcome(tuple(probes), MID_CODE, True)

    probes.append(found - 1)
    low_high = comparator.zout(found - 1, len(probes) - 1)
    probes.append(min(found + 2, TOP_CODE))
    high_high = comparator.zout(probes[-1], len(probes) - 1)
    if low_high or not high_high:
        return Outcome(tuple(probes), MID_CODE, True)
    return Outcome(tuple(probes), found, False)


def crossing_at(name, code, **options):
    """Comparator with an even step whose 15 mV crossing is half an LSB above code."""
    return Comparator(name, VCAL_MV - (code + 0.5) * LSB_MV, **options)


def last_code_below(comparator):
    """Highest code whose threshold is below 15 mV, found by a scan (0 if none)."""
    below = [code for code in range(TOP_CODE + 1) if not comparator.zout(code, 0)]
    return max(below, default=0)


@dataclass(frozen=True)
class Case:
    name: str
    comparator: Comparator
    trims: tuple
    cal_fault: bool


def _target_cases():
    cases = []
    for code in range(TOP_CODE + 1):
        on_rail = code in (0, TOP_CODE)
        trim = MID_CODE if on_rail else code
        cases.append(Case(f"target_{code:02d}", crossing_at(f"target_{code:02d}", code),
                          (trim,), on_rail))
    return cases


def _uneven_cases():
    # Monotonic but uneven fingers, steps from half to twice the LSB
    cases = []
    draw = random.Random(7)
    for index in range(6):
        steps = tuple(LSB_MV * draw.uniform(0.5, 2.0) for _ in range(TOP_CODE))
        code = draw.randint(2, 29)
        offset = VCAL_MV - sum(steps[:code]) - 0.5 * steps[code]
        comparator = Comparator(f"uneven_{index}", offset, steps)
        cases.append(Case(comparator.name, comparator, (last_code_below(comparator),), False))
    return cases


def _failure_cases():
    # A stuck comparator ends the search on a rail. One that moves between the
    # search and its checks, as with avdd still ramping, fails one check or
    # both. Each must end on the mid-code with cal_fault.
    three_lsb = 3 * LSB_MV
    comparators = [
        Comparator("stuck_high", 40.0, steps_mv=(0.0,) * TOP_CODE),
        Comparator("stuck_low", -10.0, steps_mv=(0.0,) * TOP_CODE),
        crossing_at("check_low_fails", 12, shifts=((5, three_lsb),)),
        crossing_at("check_high_fails", 19, shifts=((6, -three_lsb),)),
        crossing_at("both_checks_fail", 7, shifts=((5, three_lsb), (6, -2 * three_lsb))),
        crossing_at("check_high_fails_at_30", 30, shifts=((6, -three_lsb),)),
    ]
    return [Case(comparator.name, comparator, (MID_CODE,), True) for comparator in comparators]


def _noisy_cases():
    # Noise and drift under half an LSB leave one code in doubt, the one
    # nearest the crossing. The search then ends on it or one below, and the
    # checks, one LSB clear on either side, must still pass.
    cases = []
    draw = random.Random(11)
    for index in range(8):
        code = draw.randint(2, 30)
        offset = VCAL_MV - code * LSB_MV + draw.uniform(-0.4, 0.4) * LSB_MV
        comparator = Comparator(f"noisy_{index}", offset, noise_mv=0.45 * LSB_MV, seed=index + 1)
        cases.append(Case(comparator.name, comparator, (code - 1, code), False))
    drift = crossing_at("drift_under_lsb", 21, shifts=((5, 0.9 * LSB_MV), (6, -1.8 * LSB_MV)))
    cases.append(Case(drift.name, drift, (21,), False))
    return cases


CASES = _target_cases() + _uneven_cases() + _failure_cases() + _noisy_cases()

# Reset spots: where the search stands when rst_n is asserted. A spot is the
# state and, in SEARCH, the bit under test. The interrupted search is a good
# one, one on the fault path, which skips the checks, or one whose low check
# has failed, so that check_failed is set when the reset comes.
RESET_GOOD = crossing_at("interrupted", 21)
RESET_STUCK = Comparator("interrupted_stuck", 40.0, steps_mv=(0.0,) * TOP_CODE)
RESET_CHECK_FAILED = crossing_at("interrupted_check", 12, shifts=((5, 3 * LSB_MV),))
RESET_AFTER = crossing_at("after_reset", 9)

STATES = {"WAIT": 0, "SEARCH": 1, "CHECK_LOW": 2, "CHECK_HIGH": 3, "LAUNCH": 4, "RUN": 5}


@dataclass(frozen=True)
class ResetSpot:
    name: str
    state: str
    released: int = 1
    probe: int = None
    interrupted: Comparator = RESET_GOOD


RESET_SPOTS = (
    [ResetSpot("wait_before_release", "WAIT", released=0),
     ResetSpot("wait", "WAIT")]
    + [ResetSpot(f"search_bit{bit}", "SEARCH", probe=1 << bit) for bit in reversed(range(BITS))]
    + [ResetSpot("check_low", "CHECK_LOW"),
       ResetSpot("check_high", "CHECK_HIGH"),
       ResetSpot("launch", "LAUNCH"),
       ResetSpot("run", "RUN"),
       ResetSpot("search_bit0_stuck", "SEARCH", probe=1, interrupted=RESET_STUCK),
       ResetSpot("launch_stuck", "LAUNCH", interrupted=RESET_STUCK),
       ResetSpot("run_stuck", "RUN", interrupted=RESET_STUCK),
       ResetSpot("check_high_failed", "CHECK_HIGH", interrupted=RESET_CHECK_FAILED),
       ResetSpot("run_check_failed", "RUN", interrupted=RESET_CHECK_FAILED)]
)


def case_names():
    """Test names as cocotb writes them into its results file."""
    return ([f"calibration/case={case.name}" for case in CASES]
            + [f"reset_during/spot={spot.name}" for spot in RESET_SPOTS])
