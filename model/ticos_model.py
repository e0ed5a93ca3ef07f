"""Event-driven model of the Ticos converter at one corner."""

import copy
import heapq
import math
import re
from dataclasses import dataclass, fields

import numpy as np

# Integration steps
# The conduction phases are integrated by RK4 at 0.5 ns. That stays within
# 1 nA and 1 nV of the closed form over a whole on-time or discharge
# (tests/test_model.py) and keeps the record fine enough for the ripple's
# extremes. With the inductor current at zero the output only integrates the
# load, which is piecewise linear with its corners taken as events, so RK4 is
# exact there and the sleep zone takes 10 ns steps.
STEP = 0.5e-9
SLEEP_STEP = 10e-9

SETTLE_BAND = 0.02
SETTLE_HOLD = 5e-6


class ModelError(Exception):
    pass


# Parameters
# Each field is read from a block figure, named as the bench prints it, and
# scaled to SI units here. Sign conventions follow the benches: the peak
# comparator's threshold is pvdd - sw, the zero comparator's the negated sw
# level, and the error comparator's offset is vout - vref at its trip.

FIGURES = {
    "vin": ("vin_v", 1.0),
    "ton": ("ton_ns", 1e-9),
    "tblank": ("tblank_ns", 1e-9),
    "rp": ("rp_ohm", 1.0),
    "rn": ("rn_ohm", 1.0),
    "dead_pn": ("dead_pn_ns", 1e-9),
    "dead_np": ("dead_np_ns", 1e-9),
    "gate_delay_p": ("pon_to_pg_ns", 1e-9),
    "gate_delay_n": ("non_to_ng_ns", 1e-9),
    "diode_v": ("diode_v", 1.0),
    "diode_r": ("diode_ohm", 1.0),
    "ec_offset": ("ec_offset_mv", 1e-3),
    "ec_delay": ("ec_delay_ns", 1e-9),
    "pc_threshold": ("pc_threshold_mv", 1e-3),
    "pc_delay": ("pc_delay_ns", 1e-9),
    "pc_wake": ("pc_wake_ns", 1e-9),
    "zc_threshold": ("zc_threshold_mv", 1e-3),
    "zc_delay": ("zc_delay_ns", 1e-9),
    "zc_wake": ("zc_wake_ns", 1e-9),
    "drive_energy": ("drive_nj", 1e-9),
    "csw": ("csw_pf", 1e-12),
    "controller_idle": ("controller_idle_ua", 1e-6),
    "comparators_awake": ("comparators_awake_ua", 1e-6),
}

# Fields that must be positive. The dead times may take either sign, because
# a broken driver shows an overlap.
POSITIVE = ("vin", "ton", "tblank", "rp", "rn", "diode_v", "pc_threshold", "zc_threshold")
NON_NEGATIVE = ("gate_delay_p", "gate_delay_n", "diode_r", "ec_delay", "pc_delay", "pc_wake",
                "zc_delay", "zc_wake", "drive_energy", "csw", "controller_idle", "comparators_awake")


@dataclass(frozen=True)
class Parameters:
    vin: float
    ton: float
    tblank: float
    rp: float
    rn: float
    dead_pn: float
    dead_np: float
    gate_delay_p: float
    gate_delay_n: float
    diode_v: float
    diode_r: float
    ec_offset: float
    ec_delay: float
    pc_threshold: float
    pc_delay: float
    pc_wake: float
    zc_threshold: float
    zc_delay: float
    zc_wake: float
    drive_energy: float
    csw: float
    controller_idle: float
    comparators_awake: float
    vref: float = 1.2
    inductance: float = 1e-6
    inductor_r: float = 0.1
    capacitance: float = 10e-6
    esr: float = 0.01

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value!r}")
        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name)}")
        for name in NON_NEGATIVE:
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative, not {getattr(self, name)}")

    @classmethod
    def from_figures(cls, figures):
        """Parameters from block figures, {name: value} in the benches' units."""
        values = {}
        for field, (name, scale) in FIGURES.items():
            if name not in figures:
                raise ModelError(f"figure {name} missing")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"figure {name} is not a number: {value!r}")
            values[field] = scale * value
        return cls(**values)

    def figures(self):
        return {name: getattr(self, field) / scale for field, (name, scale) in FIGURES.items()}


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """`name = number` lines into a dict; a garbled number or a name given twice fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise ModelError(f"{name}: '{word}' is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        if name in figures and figures[name] != value:
            raise ModelError(f"{name} given twice, {figures[name]} and {value}")
        figures[name] = value
    return figures


# Load

class Load:
    """Load current, piecewise linear through (time, current) points and flat outside them."""

    def __init__(self, points):
        times = [time for time, _ in points]
        if not points or any(b <= a for a, b in zip(times, times[1:])):
            raise ModelError("load points must be given in rising time")
        self.times = np.array(times, dtype=float)
        self.currents = np.array([current for _, current in points], dtype=float)

    @classmethod
    def constant(cls, current):
        return cls([(0.0, current)])

    @classmethod
    def step(cls, start, low, high, edge):
        return cls([(start, low), (start + edge, high)])

    def __call__(self, time):
        return float(np.interp(time, self.times, self.currents))

    def next_corner(self, time):
        later = self.times[self.times > time]
        return float(later[0]) if later.size else math.inf


# Filter
# The inductor sees the switch node, modelled in each state as a source
# behind a resistance, and the output, which is the capacitor plus its ESR
# carrying the difference of inductor and load current.

def source(p, switch, il):
    """(open-circuit voltage, resistance) of the switch node."""
    if switch == "p":
        return p.vin, p.rp
    if switch == "n":
        return 0.0, p.rn
    if il > 0:
        return -p.diode_v, p.diode_r
    return p.vin + p.diode_v, p.diode_r


def derivative(p, switch, time, il, vcap, load):
    iload = load(time)
    dvcap = (il - iload) / p.capacitance
    if switch is None and il == 0.0:
        return 0.0, dvcap
    voltage, resistance = source(p, switch, il)
    vout = vcap + p.esr * (il - iload)
    dil = (voltage - resistance * il - vout - p.inductor_r * il) / p.inductance
    return dil, dvcap


def rk4(p, switch, time, il, vcap, dt, load):
    k1 = derivative(p, switch, time, il, vcap, load)
    k2 = derivative(p, switch, time + dt / 2, il + dt / 2 * k1[0], vcap + dt / 2 * k1[1], load)
    k3 = derivative(p, switch, time + dt / 2, il + dt / 2 * k2[0], vcap + dt / 2 * k2[1], load)
    k4 = derivative(p, switch, time + dt, il + dt * k3[0], vcap + dt * k3[1], load)
    il += dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
    vcap += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return il, vcap


def closed_form(p, switch, il, vcap, iload, duration):
    """The filter after duration with one switch state and a constant load.

    x' = A x + b for x = (il, vcap), solved as x = xeq + exp(A t) (x0 - xeq).
    """
    voltage, resistance = source(p, switch, il)
    total = resistance + p.inductor_r + p.esr
    a = np.array([[-total / p.inductance, -1.0 / p.inductance],
                  [1.0 / p.capacitance, 0.0]])
    b = np.array([(voltage + p.esr * iload) / p.inductance, -iload / p.capacitance])
    equilibrium = -np.linalg.solve(a, b)
    values, vectors = np.linalg.eig(a)
    propagator = (vectors @ np.diag(np.exp(values * duration)) @ np.linalg.inv(vectors)).real
    state = equilibrium + propagator @ (np.array([il, vcap]) - equilibrium)
    return float(state[0]), float(state[1])


# Comparators
# Each input rises through zero where its comparator trips: the peak
# comparator on the PMOS drop, the zero comparator on sw coming up through
# its negative threshold, and the error comparator on vout falling below the
# reference.

def peak_input(p, il):
    return il * p.rp - p.pc_threshold


def zero_input(p, il):
    return p.zc_threshold - il * p.rn


def error_input(p, vout):
    return p.vref + p.ec_offset - vout


# Converter

def crossing(time, dt, before, after):
    """Time at which a quantity rising through zero crossed it, or None."""
    if after < 0:
        return None
    if before >= 0:
        return time
    return time + dt * (-before) / (after - before)


class Converter:
    """The power stage, its filter and the control, advanced event by event.

    The control is in one of three states: charge (a PMOS turn-on is pending
    or the PMOS conducts), discharge (from the PMOS turn-off to the NMOS
    turn-off) and idle (the zero comparator has ended the pulse). The peak and
    zero comparators are woken when a charge is asked for from idle, and stay
    awake through back-to-back pulses.
    """

    def __init__(self, p, load, vcap, il=0.0, time=0.0, eout=None):
        self.p = p
        self.load = load
        self.time = time
        self.il = il
        self.vcap = vcap
        self.switch = None
        self.control = "idle"
        self.serial = 0
        self.queue = []
        self.order = 0
        self.ec_high = error_input(p, self.vout()) >= 0
        self.eout = self.ec_high if eout is None else eout
        self.charge_start = -math.inf
        self.charge_end = -math.inf
        self.nmos_off = -math.inf
        self.woken = -math.inf
        self.peak_armed = False
        self.zero_armed = False

        # records
        self.times = [time]
        self.currents = [il]
        self.outputs = [self.vout()]
        self.charge_starts = []
        self.charge_ends = []
        self.nmos_ons = []
        self.nmos_offs = []
        self.sleep_starts = []
        self.releases = []
        self.snapshots = []
        self.energy = {"out": 0.0, "pvdd": 0.0, "drive": 0.0, "switch_node": 0.0, "avdd": 0.0}

        if self.eout:
            self.request_charge()

    def vout(self, time=None, il=None, vcap=None):
        time = self.time if time is None else time
        il = self.il if il is None else il
        vcap = self.vcap if vcap is None else vcap
        return vcap + self.p.esr * (il - self.load(time))

    def schedule(self, when, name, tied=True):
        serial = self.serial if tied else None
        self.order += 1
        heapq.heappush(self.queue, (when, self.order, name, serial))

    # Control

    # An overlap of the switches is taken as no dead time, and the
    # shoot-through current it would draw is not modelled.

    def request_charge(self):
        if self.control == "idle" and self.time > self.nmos_off:
            self.woken = self.time
        self.control = "charge"
        start = max(self.time + self.p.gate_delay_p, self.nmos_off + max(self.p.dead_np, 0.0))
        self.schedule(start, "pmos_on")

    def handle(self, name):
        p = self.p
        if name == "eout_high":
            self.eout = True
            if self.control == "idle":
                self.request_charge()
        elif name == "eout_low":
            self.eout = False
            self.releases.append(self.time)
        elif name == "pmos_on":
            # hard turn-on of the switch node from the diode or from vout
            before = -p.diode_v if self.il > 0 else self.vout()
            self.energy["switch_node"] += 0.5 * p.csw * (p.vin - before) ** 2
            self.energy["drive"] += p.drive_energy
            self.snapshot()
            self.switch = "p"
            self.serial += 1
            self.charge_start = self.time
            self.charge_starts.append(self.time)
            self.peak_armed = True
            self.schedule(self.time + p.ton, "charge_end")
        elif name == "charge_end":
            self.switch = None
            self.control = "discharge"
            self.serial += 1
            self.charge_end = self.time
            self.charge_ends.append((self.time, self.il))
            self.peak_armed = False
            self.schedule(self.time + max(p.dead_pn, 0.0), "nmos_on")
        elif name == "nmos_on":
            self.switch = "n"
            self.zero_armed = True
            self.nmos_ons.append((self.time, self.il))
        elif name == "nmos_off":
            self.switch = None
            self.control = "idle"
            self.serial += 1
            self.zero_armed = False
            self.nmos_off = self.time
            self.nmos_offs.append((self.time, self.il))
            if self.eout:
                self.request_charge()
        elif name == "clamp":
            self.il = 0.0
            if self.control == "idle":
                self.sleep_starts.append(self.time)
        else:
            raise ModelError(f"unknown event {name}")

    def snapshot(self):
        self.snapshots.append({"time": self.time, "vcap": self.vcap, "il": self.il,
                               **self.energy})

    # Comparators and the diode, read over one step

    def detect(self, time, dt, il0, vcap0, il1, vcap1):
        """Events that the step from time to time + dt sets off, as (when, name, tied)."""
        p = self.p
        found = []
        if self.switch == "p" and self.peak_armed:
            tc = crossing(time, dt, peak_input(p, il0), peak_input(p, il1))
            if tc is not None:
                read = max(self.charge_start + p.tblank, self.woken + p.pc_wake)
                found.append((max(tc + p.pc_delay, read) + p.gate_delay_p, "charge_end", True))
        if self.switch == "n" and self.zero_armed:
            tc = crossing(time, dt, zero_input(p, il0), zero_input(p, il1))
            if tc is not None:
                read = max(self.charge_end + p.tblank, self.woken + p.zc_wake)
                found.append((max(tc + p.zc_delay, read) + p.gate_delay_n, "nmos_off", True))
        before = error_input(p, self.vout(time, il0, vcap0))
        after = error_input(p, self.vout(time + dt, il1, vcap1))
        if not self.ec_high and after >= 0:
            found.append((crossing(time, dt, before, after) + p.ec_delay, "eout_high", False))
        elif self.ec_high and after < 0:
            found.append((crossing(time, dt, -before, -after) + p.ec_delay, "eout_low", False))
        if self.switch is None and il0 != 0.0 and (il1 == 0.0 or (il1 > 0) != (il0 > 0)):
            tc = time + dt * il0 / (il0 - il1)
            found.append((tc, "clamp", True))
        return found

    # Time

    def step(self, dt):
        return rk4(self.p, self.switch, self.time, self.il, self.vcap, dt, self.load)

    def advance(self, until):
        while True:
            while self.queue and self.queue[0][0] <= self.time:
                _, _, name, serial = heapq.heappop(self.queue)
                if serial is None or serial == self.serial:
                    self.handle(name)
            if self.time >= until:
                return
            resting = self.switch is None and self.il == 0.0
            dt = min(SLEEP_STEP if resting else STEP, until - self.time,
                     self.load.next_corner(self.time) - self.time)
            if self.queue:
                dt = min(dt, self.queue[0][0] - self.time)
            il, vcap = self.step(dt)
            found = self.detect(self.time, dt, self.il, self.vcap, il, vcap)

            # An event due inside the step cuts it short, and the shorter
            # step is read again, so no action lands late.
            early = [event for event in found if event[0] < self.time + dt]
            if early:
                dt = max(min(when for when, _, _ in early) - self.time, 0.0)
                il, vcap = self.step(dt)
                again = self.detect(self.time, dt, self.il, self.vcap, il, vcap)
                names = {name for _, name, _ in again}
                cut = [(self.time + dt, name, tied) for when, name, tied in early
                       if when <= self.time + dt and name not in names]
                found = again + cut
            self.account(dt, il, vcap)
            self.time += dt
            self.il, self.vcap = il, vcap
            for when, name, tied in found:
                if name == "charge_end":
                    self.peak_armed = False
                elif name == "nmos_off":
                    self.zero_armed = False
                elif name in ("eout_low", "eout_high"):
                    self.ec_high = name == "eout_high"
                self.schedule(max(when, self.time), name, tied)
            self.times.append(self.time)
            self.currents.append(self.il)
            self.outputs.append(self.vout())

    def account(self, dt, il, vcap):
        p = self.p
        middle = self.time + dt / 2
        iload = self.load(middle)
        vout = 0.5 * (self.vout() + self.vout(self.time + dt, il, vcap))
        self.energy["out"] += vout * iload * dt
        mean = 0.5 * (self.il + il)
        if self.switch == "p" or (self.switch is None and mean < 0):
            self.energy["pvdd"] += p.vin * mean * dt
        awake = self.control != "idle"
        self.energy["avdd"] += p.vin * (p.controller_idle + awake * p.comparators_awake) * dt

    def run_until(self, done, limit, what):
        """Advance until done(self) holds, checked every microsecond, or fail at limit."""
        while not done(self):
            if self.time >= limit:
                raise ModelError(f"{what}: not reached in {1e6 * limit:.0f} us")
            self.advance(min(self.time + 1e-6, limit))

    def arrays(self):
        return np.array(self.times), np.array(self.currents), np.array(self.outputs)


# Figures

def steady_start(p, iload):
    """A converter at rest with its output 0.5 mV above the error comparator's trip."""
    vcap = p.vref + p.ec_offset + p.esr * iload + 0.5e-3
    return Converter(p, Load.constant(iload), vcap)


def whole_cycles(converter, count):
    """Charge starts bounding count whole cycles after the first sleep zone, or None."""
    if not converter.sleep_starts:
        return None
    first = converter.sleep_starts[0]
    starts = [snap for snap in converter.snapshots if snap["time"] > first]
    return starts[:count + 1] if len(starts) > count else None


def steady_state(p, iload, cycles=4, limit=2e-3):
    """Switching frequency, efficiency and output over whole cycles after the first sleep zone."""
    converter = steady_start(p, iload)
    converter.run_until(lambda c: whole_cycles(c, cycles) is not None, limit,
                        f"{cycles} whole cycles at {1e3 * iload:g} mA")
    window = whole_cycles(converter, cycles)
    first, last = window[0], window[-1]
    span = last["time"] - first["time"]

    stored = 0.5 * p.capacitance * (last["vcap"] ** 2 - first["vcap"] ** 2)
    drawn = sum(last[key] - first[key] for key in ("pvdd", "drive", "switch_node", "avdd"))
    delivered = last["out"] - first["out"] + stored

    time, il, vout = converter.arrays()
    inside = (time >= first["time"]) & (time <= last["time"])
    mean = float(np.sum(0.5 * (vout[inside][1:] + vout[inside][:-1]) * np.diff(time[inside]))) / span
    offs = [current for when, current in converter.nmos_offs if first["time"] <= when <= last["time"]]
    return {
        "fsw_khz": 1e-3 * cycles / span,
        "efficiency_pct": 100.0 * delivered / drawn,
        "vout_mean_v": mean,
        "ripple_mv": 1e3 * float(vout[inside].max() - vout[inside].min()),
        "nmos_off_ma": 1e3 * float(np.mean(offs)) if offs else math.nan,
        "charge_nc": 1e9 * iload / (cycles / span),
    }


def step_ready(p, low):
    """A converter that has run two whole cycles at the low load, the mean
    output over the last of them, its start and its period."""
    converter = steady_start(p, low)
    converter.run_until(lambda c: whole_cycles(c, 2) is not None, 2e-3,
                        f"two whole cycles at {1e3 * low:g} mA")
    window = whole_cycles(converter, 2)
    start, end = window[-2]["time"], window[-1]["time"]
    time, _, vout = converter.arrays()
    inside = (time >= start) & (time <= end)
    level = float(np.sum(0.5 * (vout[inside][1:] + vout[inside][:-1]) * np.diff(time[inside]))) / (end - start)
    return converter, level, end, end - start


def step_drop(converter, level, when, low, high, edge, after):
    """Output drop below level when the load steps from low to high at when."""
    trial = copy.deepcopy(converter)
    trial.load = Load([(0.0, low), (when, low), (when + edge, high)])
    trial.advance(when + after)
    time, _, vout = trial.arrays()
    return level - float(vout[time >= when].min())


def load_step(p, low=1e-3, high=20e-3, edge=1e-6, phases=8, after=30e-6):
    """Largest output drop below the mean of the last whole cycle before a load step.

    The step is started at phases evenly spread over one cycle at the low
    load, and the worst of them is kept.
    """
    converter, level, _, period = step_ready(p, low)
    # The cycle repeats, so the phases are spread over one period from where
    # the run stopped, never before it.
    drops = [step_drop(converter, level, converter.time + period * index / phases,
                       low, high, edge, after) for index in range(phases)]
    return worst(drops), drops, level


def load_step_at(p, phase, low=1e-3, high=20e-3, edge=1e-6, after=30e-6):
    """The drop of one load step that starts phase seconds after a charge start,
    as the transistor bench measures it, with the period at the low load."""
    converter, level, last_start, period = step_ready(p, low)
    if not 0 <= phase < period:
        raise ModelError(f"phase {1e6 * phase:.3g} us is outside the period of {1e6 * period:.3g} us")
    # the first charge start, one whole period after another, from which the
    # step does not fall before the end of the run
    when = last_start + phase
    while when < converter.time:
        when += period
    return {"undershoot_mv": 1e3 * step_drop(converter, level, when, low, high, edge, after),
            "level_v": level, "period_us": 1e6 * period}


def worst(values):
    if not values:
        raise ModelError("no value to pick from")
    return max(values)


def soft_start(p, iload=10e-3, limit=400e-6):
    """Start from 0 V with the load on: peak inductor current and settling time."""
    start, _ = settle(p, 0.0, iload, limit)
    return start


def settle(p, vstart, iload, limit):
    """Start from vstart with the load on, run until the output has held the
    band for SETTLE_HOLD: the peak inductor current, the settling time from
    time zero, and the converter itself for its record."""
    converter = Converter(p, Load.constant(iload), vcap=vstart)
    band = SETTLE_BAND * p.vref
    entered = {"index": 0, "time": math.inf}

    # the last entry into the band, read from the samples added since the last call
    def settled(c):
        for index in range(entered["index"], len(c.outputs)):
            if abs(c.outputs[index] - p.vref) > band:
                entered["time"] = math.inf
            elif entered["time"] == math.inf:
                entered["time"] = c.times[index]
        entered["index"] = len(c.outputs)
        return c.time - entered["time"] >= SETTLE_HOLD

    converter.run_until(settled, limit, f"settling from {vstart:g} V")
    return {
        "peak_ma": 1e3 * max(converter.currents),
        "settle_us": 1e6 * entered["time"],
    }, converter


def dead_time(high_to_low, low_to_high, target=6.0):
    """The dead zone farther from its design value, sign kept."""
    if abs(high_to_low - target) >= abs(low_to_high - target):
        return high_to_low
    return low_to_high
