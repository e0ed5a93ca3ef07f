#!/usr/bin/env python3
"""Zero comparator trimmed at one end of the temperature range, read at the other.

With the argument "room", a third trim at 27 C is read at both ends instead,
for the datasheet's drift from a trim at room temperature (design review R7).
That run is kept out of CI (make drift-room).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

COLD_C = -20
HOT_C = 100
ROOM_C = 27
VCAL_V = -0.015
MID_CODE = 16
TOP_CODE = 31

# Coarse sweep of sw, then a fine one around the coarse crossing. meas
# interpolates between the fine points, so the crossing is known within half a
# 0.1 mV step, against the 8 mV of the 11 to 19 mV window. A 20 uV step moved
# no threshold of one sample by more than 0.04 mV and took 40% more time.
COARSE = (-0.050, 0.005, 0.001)
FINE_SPAN = 0.0012
FINE_STEP = 0.0001

# A failed meas keeps the value it had, so every sweep starts from this.
STALE = 1.0

# One pair unit's threshold shift is read at both temperatures to show that
# they saw the same mismatch draw. Its name differs between the schematic core
# (xmia1) and the extracted one (Magic numbers its devices), so it is the first
# transistor of zc_core with its gate on inp and its drain on fa.
PROBE_SUBCKT = "zc_core"
PROBE_GATE = "inp"
PROBE_DRAIN = "fa"

# The comparator around the core. signoff's netlist holds the core, drawn and
# extracted, and the bias; the rest of the comparator is the schematic.
ZC_SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "zc.spice"


class MeasureError(Exception):
    pass


# Trim search of zc_cal
# We reproduce the logic's decision rule exactly, one operating point a
# decision, rather than run the logic through d_cosim. The search at one
# temperature and the read at the other then share one ngspice session, and so
# one mismatch draw.

def search(decide):
    """Return (code used, cal_fault, code found) for a comparator decide(code).

    decide(code) is zout with the comparator on vcal at that code: high when
    the threshold is above 15 mV, which clears the bit under test.
    """
    code = MID_CODE
    probe = MID_CODE
    while probe:
        if decide(code):
            code -= probe
        probe //= 2
        code += probe
    found = code
    if found in (0, TOP_CODE):
        return MID_CODE, True, found
    low_high = decide(found - 1)
    high_high = decide(min(found + 2, TOP_CODE))
    fault = low_high or not high_high
    return (MID_CODE if fault else found), fault, found


# Deck

def code_lines(vdd):
    lines = [
        "let b4 = floor(code/16)",
        "let b3 = floor(code/8) - 2*floor(code/16)",
        "let b2 = floor(code/4) - 2*floor(code/8)",
        "let b1 = floor(code/2) - 2*floor(code/4)",
        "let b0 = code - 2*floor(code/2)",
    ]
    lines += [f"alter vt{bit} = b{bit}*{vdd}" for bit in range(4, -1, -1)]
    return lines


def decide_lines(vdd, kind, tag):
    return code_lines(vdd) + [
        "op",
        "let zv[0] = v(zout)",
        "destroy all",
        "let level = zv[0]",
        f"echo drift {kind} {tag} $&code $&level",
    ]


def threshold_lines(vdd, tag):
    start, stop, step = COARSE
    return code_lines(vdd) + [
        f"let trip = {STALE}",
        f"dc vsw {start} {stop} {step}",
        "meas dc trip find v(sw) when v(zout)=half rise=1",
        "let coarse[0] = trip",
        "destroy all",
        f"let lo = coarse[0] - {FINE_SPAN}",
        f"let hi = coarse[0] + {FINE_SPAN}",
        f"let trip = {STALE}",
        f"dc vsw $&lo $&hi {FINE_STEP}",
        "meas dc trip find v(sw) when v(zout)=half rise=1",
        "let fine[0] = trip",
        "destroy all",
        "let level = fine[0]",
        f"echo drift threshold {tag} $&level",
    ]


def search_lines(vdd, tag):
    """The search of zc_cal, one operating point a decision, sel high."""
    lines = [
        f"alter vsel = {vdd}",
        f"let code = {MID_CODE}",
        f"let probe = {MID_CODE}",
        "while probe gt 0.5",
    ]
    lines += ["  " + line for line in decide_lines(vdd, "step", tag)]
    lines += [
        "  if zv[0] gt half",
        "    let code = code - probe",
        "  end",
        "  let probe = probe/2",
        "  if probe gt 0.5",
        "    let code = code + probe",
        "  end",
        "end",
        "let found = code",
        f"echo drift found {tag} $&found",
        "let fault = 0",
        "if found lt 0.5",
        "  let fault = 1",
        "end",
        f"if found gt {TOP_CODE - 0.5}",
        "  let fault = 1",
        "end",
        "if fault lt 0.5",
        "  let code = found - 1",
    ]
    lines += ["  " + line for line in decide_lines(vdd, "check", tag)]
    lines += [
        "  if zv[0] gt half",
        "    let fault = 1",
        "  end",
        "  let code = found + 2",
        f"  if code gt {TOP_CODE}",
        f"    let code = {TOP_CODE}",
        "  end",
    ]
    lines += ["  " + line for line in decide_lines(vdd, "check", tag)]
    lines += [
        "  if zv[0] lt half",
        "    let fault = 1",
        "  end",
        "end",
        "let code = found",
        "if fault gt 0.5",
        f"  let code = {MID_CODE}",
        "end",
        f"let code_{tag} = code",
        f"echo drift code {tag} $&code $&fault",
        "alter vsel = 0",
    ]
    return lines


def probe_device(netlist_text):
    """The delvto probe of the first pair unit of zc_core in a netlist."""
    inside = False
    joined = re.sub(r"\n\+", " ", netlist_text)
    for line in joined.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == PROBE_SUBCKT
        elif word == ".ends":
            inside = False
        elif inside and word[0] == "x" and len(fields) >= 6:
            drain, gate, model = fields[1].lower(), fields[2].lower(), fields[5].lower()
            if gate == PROBE_GATE and drain == PROBE_DRAIN and model == "sg13_hv_pmos":
                return f"@n.xdut.xcore.{word}.nsg13_hv_pmos[delvto]"
    raise MeasureError(f"no {PROBE_SUBCKT} transistor with its gate on {PROBE_GATE} and drain on {PROBE_DRAIN}")


def room_lines(vdd):
    """Trim at 27 C, then read the same code at -20 C and 100 C."""
    lines = [f"option temp={ROOM_C}"]
    lines += search_lines(vdd, "room")
    lines += ["let code = code_room"] + threshold_lines(vdd, "trimmed_room")
    lines += [f"option temp={COLD_C}", "let code = code_room"]
    lines += threshold_lines(vdd, "room_cold")
    lines += [f"option temp={HOT_C}", "let code = code_room"]
    lines += threshold_lines(vdd, "room_hot")
    return lines


def deck(header, netlist, vdd, probe, room=False, zc_schematic=ZC_SCHEMATIC):
    control = [
        "set num_threads=1",
        f"let half = {vdd}/2",
        f"let code = {MID_CODE}",
        "let probe = 0",
        "let found = 0",
        "let fault = 0",
        "let zv = vector(2)",
        f"let trip = {STALE}",
        "let coarse = vector(2)",
        "let fine = vector(2)",
        "let lo = 0",
        "let hi = 0",
        "let probe_value = vector(2)",
        "let level = 0",
        f"let code_cold = {MID_CODE}",
        f"let code_hot = {MID_CODE}",
    ]

    # trim cold, read hot
    control += [f"option temp={COLD_C}", f"let code = {MID_CODE}"]
    control += threshold_lines(vdd, "mid_cold")
    control += [f"let probe_value[0] = {probe}", "let level = probe_value[0]", "echo drift delvto cold $&level"]
    control += search_lines(vdd, "cold")
    control += ["let code = code_cold"] + threshold_lines(vdd, "trimmed_cold")
    control += [f"option temp={HOT_C}", f"let code = {MID_CODE}"]
    control += threshold_lines(vdd, "mid_hot")
    control += [f"let probe_value[0] = {probe}", "let level = probe_value[0]", "echo drift delvto hot $&level"]
    control += ["let code = code_cold"] + threshold_lines(vdd, "crossed_hot")

    # trim hot, read cold
    control += search_lines(vdd, "hot")
    control += ["let code = code_hot"] + threshold_lines(vdd, "trimmed_hot")
    control += [f"option temp={COLD_C}", "let code = code_hot"]
    control += threshold_lines(vdd, "crossed_cold")

    # trim at room temperature, read at both ends
    if room:
        control += room_lines(vdd)
    control += ["rusage all"]

    body = f"""zero comparator trimmed cold and read hot, and the reverse
.include {header}
.include {netlist}
.include {zc_schematic}
* Every operating point here needs gmin stepping, and noopiter skips the
* Newton attempt that fails first. It saves a third of the run.
.options method=gear reltol=1e-4 noopiter

vavdd avdd 0 {vdd}
iibias avdd ibias 1u
xbias ibias iec ipc izc itp itn avdd 0 bias

vsw sw 0 0
vcal vcal 0 {VCAL_V}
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
{chr(10).join(control)}
.endc
.end
"""
    return body


# Log

LINE = re.compile(r"^drift (\w+) (\w+)((?: \S+)+)\s*$")


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{what}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {value}")
    return value


def parse(text):
    """Collect the bench's echo lines, in order, by kind and tag."""
    records = {}
    for raw in text.splitlines():
        match = LINE.match(raw.strip())
        if not match:
            continue
        kind, tag, rest = match.group(1), match.group(2), match.group(3).split()
        values = [number(item, f"{kind} {tag}") for item in rest]
        records.setdefault((kind, tag), []).append(values)
    return records


def one(records, kind, tag, count):
    entries = records.get((kind, tag))
    if not entries:
        raise MeasureError(f"no {kind} {tag} in the log")
    if len(entries) != 1 or len(entries[0]) != count:
        raise MeasureError(f"{kind} {tag}: expected one line of {count} values")
    return entries[0]


def threshold_mv(records, tag):
    (trip,) = one(records, "threshold", tag, 1)
    start, stop, _ = COARSE
    if trip == STALE or not start < trip < stop:
        raise MeasureError(f"threshold {tag}: the sweep found no crossing ({trip})")
    return -1000.0 * trip


def replay(records, tag, half_level):
    """Check the deck's search against search() and return (code, fault)."""
    queue = [("step", values) for values in records.get(("step", tag), [])]
    queue += [("check", values) for values in records.get(("check", tag), [])]

    def decide(code):
        if not queue:
            raise MeasureError(f"search {tag}: the log ends before code {code}")
        kind, values = queue.pop(0)
        if len(values) != 2:
            raise MeasureError(f"{kind} {tag}: expected a code and a level")
        logged_code, level = values
        if logged_code != code:
            raise MeasureError(f"search {tag}: code {logged_code:g} tried where the rule gives {code}")
        return level > half_level

    code, fault, found = search(decide)
    if queue:
        raise MeasureError(f"search {tag}: {len(queue)} decisions left over")
    (logged_found,) = one(records, "found", tag, 1)
    logged_code, logged_fault = one(records, "code", tag, 2)
    if (logged_found, logged_code, bool(logged_fault)) != (found, code, fault):
        raise MeasureError(f"search {tag}: the deck ended on {logged_code:g}, the rule on {code}")
    return code, fault


def figures(text, vdd, room=False):
    records = parse(text)

    (delvto_cold,) = one(records, "delvto", "cold", 1)
    (delvto_hot,) = one(records, "delvto", "hot", 1)
    if delvto_cold != delvto_hot:
        raise MeasureError(f"the two temperatures saw different draws ({delvto_cold}, {delvto_hot})")

    code_cold, fault_cold = replay(records, "cold", vdd / 2)
    code_hot, fault_hot = replay(records, "hot", vdd / 2)

    values = {
        "zc_drift_hot_mv": threshold_mv(records, "crossed_hot"),
        "zc_drift_cold_mv": threshold_mv(records, "crossed_cold"),
        "zc_drift_trimmed_cold_mv": threshold_mv(records, "trimmed_cold"),
        "zc_drift_trimmed_hot_mv": threshold_mv(records, "trimmed_hot"),
        "zc_drift_mid_cold_mv": threshold_mv(records, "mid_cold"),
        "zc_drift_mid_hot_mv": threshold_mv(records, "mid_hot"),
        "zc_drift_code_cold": code_cold,
        "zc_drift_code_hot": code_hot,
        "zc_drift_fault_cold": int(fault_cold),
        "zc_drift_fault_hot": int(fault_hot),
        "zc_drift_delvto_uv": 1e6 * delvto_cold,
    }
    if room:
        code_room, fault_room = replay(records, "room", vdd / 2)
        values.update({
            "zc_drift_trimmed_room_mv": threshold_mv(records, "trimmed_room"),
            "zc_drift_room_cold_mv": threshold_mv(records, "room_cold"),
            "zc_drift_room_hot_mv": threshold_mv(records, "room_hot"),
            "zc_drift_code_room": code_room,
            "zc_drift_fault_room": int(fault_room),
        })
    return values


# Run

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["room"]):
        print("usage: zc_drift.py [room]", file=sys.stderr)
        return 2
    room = argv == ["room"]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"zc_drift: environment: {error}", file=sys.stderr)
        return 1

    deck_path = folder / "drift.sp"
    log_path = folder / "drift.log"
    try:
        probe = probe_device(Path(netlist).read_text(errors="replace"))
    except (OSError, MeasureError) as error:
        print(f"zc_drift: probe: {error}", file=sys.stderr)
        return 1
    deck_path.write_text(deck(header, netlist, vdd, probe, room))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        print(f"zc_drift: ngspice exited with {result.returncode}", file=sys.stderr)
        return 1
    for marker in ("Error", "aborted", "interrupted"):
        if marker in text:
            print(f"zc_drift: ngspice reported '{marker}', see {log_path}", file=sys.stderr)
            return 1

    try:
        values = figures(text, vdd, room)
    except MeasureError as error:
        print(f"zc_drift: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
