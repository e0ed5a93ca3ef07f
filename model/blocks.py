"""Block and converter simulations at the corner, and the model's parameters read from them."""

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import zc_drift  # noqa: E402
from ticos_model import ModelError, read_figures  # noqa: E402

# Block decks and the figures each must print
BLOCKS = {
    "ton_block": ("ton_ns", "tblank_ns", "idle_current_ua"),
    "driver_block": ("dead_pn_ns", "dead_np_ns", "pon_to_pg_ns", "non_to_ng_ns", "drive_nj"),
    "power_block": ("rp_ohm", "rn_ohm", "csw_pf"),
    "ec_block": ("ec_offset_mv", "ec_delay_ns", "ec_current_ua"),
    "pc_block": ("pc_threshold_mv", "pc_delay_ns", "pc_wake_ns", "pc_awake_ua", "pc_asleep_ua"),
    "zc_block": ("zc_threshold_mv", "zc_delay_ns", "zc_wake_ns", "zc_awake_ua", "zc_asleep_ua"),
}

# The body diode is read at these two currents out of sw, for a line through them.
DIODE_CURRENTS = (0.02, 0.15)

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILURES = ("Error", "aborted", "interrupted", "Timestep too small", "timestep too small")


# Netlists

def library_cells(netlist_text):
    return {name.lower() for name in SUBCKT.findall(netlist_text)}


def netlist_cells(netlist):
    try:
        return library_cells(Path(netlist).read_text(errors="replace"))
    except OSError as error:
        raise ModelError(f"cannot read the netlist: {error}") from error


def flatten(path, cells, root=ROOT, seen=()):
    """A SPICE file with its includes inlined, except files that only define cells of the netlist."""
    path = Path(path).resolve()
    if path in seen:
        raise ModelError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    defined = {name.lower() for name in SUBCKT.findall(text)}
    if defined and defined <= cells:
        return ""
    if defined & cells:
        raise ModelError(f"{path.name} defines {sorted(defined & cells)} beside cells of its own")

    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1))
        candidates = [target] if target.is_absolute() else [path.parent / target, root / target]
        found = next((candidate for candidate in candidates if candidate.exists()), None)
        if found is None:
            raise ModelError(f"{path.name}: include {target} not found")
        lines.append(flatten(found, cells, root, seen + (path,)))
    return "\n".join(lines)


def deck(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def bench_deck(path, header, netlist, cells):
    """A project deck with signoff's header and netlist in place of its own cell includes."""
    text = flatten(path, cells)
    title, _, body = text.partition("\n")
    return deck(title, header, netlist, body)


# Runs

class Runner:
    """Runs ngspice decks one at a time in a folder and keeps their CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}

    def run(self, name, text):
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = log_path.read_text(errors="replace")
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
        for marker in FAILURES:
            if marker in log:
                raise ModelError(f"{name}: ngspice reported '{marker}', see {log_path}")
        return log


def required(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where}: no " + ", ".join(missing))
    return {name: figures[name] for name in names}


# Decks of our own

def diode_deck(vdd):
    """Power stage with both switches off and current drawn out of sw."""
    low, high = DIODE_CURRENTS
    return f"""\
vpvdd pvdd 0 {vdd}
vpg pg 0 {vdd}
vng ng 0 0
vdamp damp 0 0
vvout vout 0 1.2
isw sw 0 {low}
xdut pg ng damp sw vout pvdd 0 power
.options method=gear reltol=1e-4
.control
set num_threads=1
dc isw {low} {high} {high - low}
let vlow = v(sw)[0]
let vhigh = v(sw)[1]
let diode_v = -vlow - {low} * (vlow - vhigh) / {high - low}
let diode_ohm = (vlow - vhigh) / {high - low}
print diode_v diode_ohm
rusage all
.endc
.end"""


def trim_deck(vdd):
    """Zero comparator trimmed by the logic's search at the corner, then its threshold."""
    control = [
        "set num_threads=1",
        f"let half = {vdd}/2",
        f"let code = {zc_drift.MID_CODE}",
        "let probe = 0",
        "let found = 0",
        "let fault = 0",
        "let zv = vector(2)",
        f"let trip = {zc_drift.STALE}",
        "let coarse = vector(2)",
        "let fine = vector(2)",
        "let lo = 0",
        "let hi = 0",
        "let level = 0",
        f"let code_corner = {zc_drift.MID_CODE}",
    ]
    control += zc_drift.search_lines(vdd, "corner")
    control += ["let code = code_corner"] + zc_drift.threshold_lines(vdd, "trimmed")
    control += ["rusage all"]
    lines = "\n".join(control)
    return f"""\
.include {zc_drift.ZC_SCHEMATIC}
* noopiter skips the Newton attempt that every operating point here fails first
.options method=gear reltol=1e-4 noopiter

vavdd avdd 0 {vdd}
iibias avdd ibias 1u
xbias ibias iec ipc izc itp itn avdd 0 bias

vsw sw 0 0
vcal vcal 0 {zc_drift.VCAL_V}
vsel sel 0 0
vwake wake 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut sw vcal sel t4 t3 t2 t1 t0 zout wake izc avdd 0 zc

* next stage
xlp zl zout avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xln zl zout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
{lines}
.endc
.end"""


def trimmed_threshold(log, vdd):
    records = zc_drift.parse(log)
    code, fault = zc_drift.replay(records, "corner", vdd / 2)
    return {
        "zc_threshold_mv": zc_drift.threshold_mv(records, "trimmed"),
        "zc_code": code,
        "zc_cal_fault": int(fault),
    }


# Threshold noise
# ngspice has no periodic noise analysis, so each comparator is held at its
# trip point and its .noise output, integrated from 10 kHz (below the lowest
# switching frequency) to 10 GHz at the node that drives its output buffer, is
# referred to its input by the gain there at 10 kHz. The result is an
# estimate of the threshold's jitter from pulse to pulse.

NOISE_BAND = ("10k", "10g")


def noise_lines(prefix, source, node, coarse, vdd):
    start, stop, step = coarse
    low, high = NOISE_BAND
    return [
        f"dc {source} {start} {stop} {step}",
        f"meas dc {prefix}_coarse find v({source}s) when v({node})={vdd / 2} cross=1",
        f"let lo = {prefix}_coarse - {2 * step}",
        f"let hi = {prefix}_coarse + {2 * step}",
        f"dc {source} $&lo $&hi {step / 100}",
        f"meas dc {prefix}_trip find v({source}s) when v({node})={vdd / 2} cross=1",
        f"alter @{source}[dc] = {prefix}_trip",
        f"noise v({node}) {source} dec 20 {low} {high}",
        f'echo "{prefix}_noise_v = $&onoise_total"',
        f"ac lin 1 {low} {low}",
        f"let gain = mag(v({node}))",
        f'echo "{prefix}_noise_gain = $&gain"',
    ]


def noise_deck(vdd, code):
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    trims = "\n".join(f"vt{bit} t{bit} 0 {vdd * value}" for bit, value in zip(range(4, -1, -1), bits))
    control = ["set num_threads=1"]
    control += noise_lines("zc", "vsw", "xzc.x", (-0.04, 0.01, 0.0002), vdd)
    control += noise_lines("ec", "vin", "xec.x", (1.18, 1.22, 0.0002), vdd)
    control += ["rusage all"]
    lines = "\n".join(control)
    return f"""\
.include {zc_drift.ZC_SCHEMATIC}
.options method=gear reltol=1e-4

vavdd avdd 0 {vdd}
iibias avdd ibias 1u
xbias ibias iec ipc izc itp itn avdd 0 bias

* zero comparator, awake, on sw at the trimmed code
vsw vsws 0 0 ac 1
rsw vsws sw 1
vcal vcal 0 {zc_drift.VCAL_V}
vsel sel 0 0
vwake wake 0 {vdd}
{trims}
xzc sw vcal sel t4 t3 t2 t1 t0 zout wake izc avdd 0 zc
xzlp zl zout avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xzln zl zout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* error comparator, vout and vref through 1 kohm
vref vrefs 0 1.2
rref vrefs vref 1k
vin vins 0 1.2 ac 1
rin vins vout 1k
xec vout vref eout iec avdd 0 ec
xelp el eout avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xeln el eout 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
{lines}
.endc
.end"""


def jitter(figures):
    names = ("zc_noise_v", "zc_noise_gain", "ec_noise_v", "ec_noise_gain")
    values = required(figures, names, "noise")
    result = dict(values)
    for prefix in ("zc", "ec"):
        gain = values[f"{prefix}_noise_gain"]
        if gain < 10:
            raise ModelError(f"noise: {prefix} gain {gain:g} at its trip point, not held there")
        result[f"{prefix}_jitter_mv_rms_estimate"] = 1e3 * values[f"{prefix}_noise_v"] / gain
    return result


# Parameters

def block_figures(runner, header, netlist, vdd):
    """Every block figure the model takes, by name as the benches print them."""
    cells = netlist_cells(netlist)
    figures = {"vin_v": vdd}
    for name, names in BLOCKS.items():
        text = bench_deck(ROOT / "benches" / f"{name}.sp", header, netlist, cells)
        values = required(read_figures(runner.run(name, text)), names, name)
        if name == "zc_block":
            values["zc_threshold_mid_mv"] = values.pop("zc_threshold_mv")
        figures.update(values)

    log = runner.run("diode", deck("power stage body diode", header, netlist, diode_deck(vdd)))
    figures.update(required(read_figures(log), ("diode_v", "diode_ohm"), "diode"))

    log = runner.run("zc_trim", deck("zero comparator trimmed at the corner", header, netlist,
                                      trim_deck(vdd)))
    try:
        figures.update(trimmed_threshold(log, vdd))
    except zc_drift.MeasureError as error:
        raise ModelError(f"zc_trim: {error}") from error
    return figures


def derived(figures):
    """The controller currents that the model takes from the block figures."""
    idle = (figures["ec_current_ua"] + figures["pc_asleep_ua"] + figures["zc_asleep_ua"]
            + 2 * figures["idle_current_ua"])
    awake = (figures["pc_awake_ua"] - figures["pc_asleep_ua"]
             + figures["zc_awake_ua"] - figures["zc_asleep_ua"])
    return {"controller_idle_ua": idle, "comparators_awake_ua": awake}


# Transistor converter

def converter_deck(header, netlist, cells, load, vstart, tstop):
    """benches/converter.inc at one load, with the top level around signoff's netlist."""
    body = flatten(ROOT / "benches" / "converter.inc", cells)
    params = (f".param iload={load} iload_cal={load} vstart={vstart} "
              f"tstop={tstop} tstop_low={tstop}")
    return deck("Ticos converter for the model's switching frequency", header, netlist,
                params + "\n" + body + "\n.end")
