# Ticos

Ticos is the step-down converter of an optical-link chip. It is a pure-MOS
sliding-frequency buck in IHP SG13G2 that makes 1.2 V at 1 to 30 mA from a 2.5
to 3.3 V rail, for the chip's always-on logic. Three comparators and a little
static logic decide when the push-pull power stage conducts. Between pulses the
converter sleeps, so the switching frequency slides with the load. At every
reset release a successive-approximation search trims the zero comparator
before the power stage is allowed to switch.

The design follows "A Low-Complexity Pure-MOS Sliding-Frequency Semi-Digital
Buck DC-DC Converter Based on a Triple-Comparator Structure" (IEEE Transactions
on Power Electronics, 2024), sections II and III, with a trimmed zero
comparator, supply-independent delay units and blanking added.

```
 vref ──►┌────┐ eout ┌──────┐ pon/non ┌────────┐ pg/ng ┌───────┐  sw   1 uH, 0.1 ohm
 vout ──►│ EC ├─────►│      ├────────►│ driver ├──────►│ power ├──┬──/\/\/──┬── vout
         └────┘      │      │         │ 6 ns   │       │ stage │  │          │
 pvdd ──►┌────┐ pout │ ctrl │         └────────┘       └───────┘  │      10 uF, 10 mohm
  sw  ──►│ PC ├─────►│      │◄── ton x2 (90 ns, blanking taps)    │
         └────┘      │      │                                     │
 sw/vcal►┌────┐ zout │      │◄── run (level shifter) ◄─┐          │
  ──sel─►│ ZC ├─────►│      │                          │          │
  trim──►└────┘      └──────┘     ┌──────────────┐     │          │
    ▲         zout ──(down)──────►│ zc_cal (SAR) ├─────┘          │
    └───(up)── trim[4:0], sel ◄───┤  d_cosim     │◄── clk, rst_n  │
                                  └──────────────┘
```

## Results

The figures below come from one CI run and, where named, from runs outside
CI, all on the same circuits.

- The CI run is `.ci/run` on a clean clone at 44955fe, started with an
  empty HOME on all eight cores, with no other simulation running.
  `signoff run signoff/ticos.toml` ended in SIGNOFF OPEN with 82 of 83 spec
  items met, the one failure (`zc_drift_hot`) listed in `signoff/pending`,
  and its three planted faults caught. `signoff run signoff/zc.toml` ended
  in SIGNOFF PASS, and 253 unit tests passed. The whole run took 41.0
  minutes of wall time (2461 s) and 297.6 CPU minutes summed over every
  simulation: within the 60 minutes CI aims at on eight cores, and over the
  200 CPU minutes it aims at (`cpu_time` in `signoff/pending`). CI has not
  been run held to two cores, where 297.6 CPU minutes need at least 149
  minutes, over the 120 allowed (`ci_wall_time`). The CI run before it, at
  c1e541d (the same circuits, benches and model; only the comparison's
  verdict helper and the docs changed since), gave every figure to the digit
  the same, in 47.5 minutes and 337.0 CPU minutes, with the transistor run of
  rising at the slow corner (below) held stopped throughout.
- `make load-step` (the specification's load step on transistors at typ):
  its transistor run, `signoff run crossings/load_step.toml` at 215428e,
  ended in SIGNOFF PASS; the model's side of the comparison was run at
  c1e541d. Both are under Model.
- `signoff sim signoff/ticos.toml rising --corner slow`, the run that
  `make corners` adds for the slow corner's start on transistors, at
  215428e (86.4 CPU minutes): settled in 26.8 us, peak 133.0 mA, troughs
  21.3 to 26.0 mA over 190 pulses, so `startup` and `rising_current` would be
  met there too; the model at the same corner was within 11% of each.
  `doc/corners.rst` records it.
- `make drift-room` at c1e541d (the zero comparator trimmed at 27 C and read
  at both ends, 30 samples at each of typ, slow and fast) ended in SIGNOFF
  PASS.
- `make start-from-zero` at 440742b (10 mA at the fast corner, 117 CPU
  minutes) ended in SIGNOFF PASS; it is described under Converter.

Every converter, calibration and block run simulates the zero comparator's
matched core from its extracted layout (Magic, with wiring capacitance) and
the rest of the circuit from its schematic with estimated wire loads.
signoff's tables call these runs schematic, because both configurations are
of kind models.

### Converter

CI runs steady1, steady10 and steady30 at typ, slow and fast, steady20 at typ
and fast, rising (10 mA from 1.0 V) at typ and fast, and steady1 and steady20
once more at the slow corner at 3.3 V, where the efficiency rows hold. The
start at the slow corner is judged in CI on the model (`startup_model`, the
`model_start` bench at every corner), because its transistor record, about
200 back-to-back pulses at 2.5 V, is too long for CI; `make corners` runs it
on transistors. Every figure below is from the CI run. The slow
corner is ss at 2.5 V and -20 C, and the efficiency rows at the slow corner
(`efficiency_1ma_slow`, `efficiency_20ma_slow`) are read at ss, 3.3 V and
-20 C. Below 3 V the converter decks carry a step guard, part of the bench
and not of the circuit, without which the runs at the slow corner at 2.5 V
stop in ngspice with "timestep too small" (`doc/failures.rst`, "Step guard
keyed to the on-time trips").

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| function_typ, deviation from 1.2 V at 20 mA | at most 2% | 0.157% |  |  | met |
| function, the same at 30 mA at every corner | at most 2% | 0.134% | 0.125% | 0.138% | met |
| vout_mean_10ma | 1.176 to 1.224 V | 1.2007 V | 1.2002 V | 1.2007 V | met |
| vout_mean_30ma | 1.176 to 1.224 V | 1.2003 V | 1.2002 V | 1.2003 V | met |
| ripple_1ma | at most 20 mV | 2.64 mV | 1.70 mV | 2.68 mV | met |
| ripple_30ma | at most 20 mV | 2.34 mV | 2.21 mV | 2.37 mV | met |
| efficiency_1ma_typ, 3.3 V | at least 80% | 85.6% |  |  | met |
| efficiency_1ma, 3.3 V | at least 72% | 85.6% |  | 85.7% | met |
| efficiency_1ma_slow, 3.3 V | at least 72% |  | 83.8% (3.3 V) |  | met |
| efficiency_20ma_typ, 3.3 V | at least 80% | 87.9% |  |  | met |
| efficiency_20ma, 3.3 V | at least 72% | 87.9% |  | 88.0% | met |
| efficiency_20ma_slow, 3.3 V | at least 72% |  | 85.9% (3.3 V) |  | met |
| controller_current at 1 mA | at most 30 uA | 16.3 uA |  |  | met |
| startup, 10 mA from 1.0 V, held 5 us, transistors | at most 100 us | 16.6 us |  | 18.0 us | met |
| startup_model, the same on the model | at most 100 us | 17.2 us | 28.7 us | 16.3 us | met |
| rising_current, largest inductor current of the start, transistors (own row) | at most 300 mA | 213.8 mA |  | 207.6 mA | met |
| model_start_current, the same on the model (own row) | at most 300 mA | 195.6 mA | 118.5 mA | 223.4 mA | met |

ripple_1ma_stretch and ripple_30ma_stretch (at most 10 mV) and
efficiency_20ma_stretch (at least 85%) are stretch rows, printed and not
judged; the figures above meet them.

In the rising state (rising bench, 10 mA from 1.0 V) the inductor current
never returns to zero: at typ the pulses run from a trough of 26.6 to
31.3 mA to a peak of at most 213.8 mA, 86 pulses over 19.3 us from `run`
to the first release of the error comparator; at fast from 18.4 to 23.3 mA
to at most 207.6 mA, 91 pulses. The trough is the zero comparator's
(Operation). The model gives the same start within 10% on the settling time
and the currents at both corners, in the same CI run (Model below, and
`doc/model.rst`). At the slow corner the model settles in 28.7 us with a
peak of 118.5 mA, 231 pulses; on transistors (outside CI, Results above) it settled
in 26.8 us with a peak of 133.0 mA.

The start from 0 V runs outside CI. `make start-from-zero` at 440742b
(10 mA at the fast corner, extracted core, 117 CPU minutes) ended in SIGNOFF
PASS. The inductor current peaked at 283.8 mA against the plan's 300 mA, never
fell below -0.3 mA, and the output stayed within 2% of 1.2 V from 96.0 us
after `run` rose, ending the record at 1.2013 V. `make fault-mode-start` runs the same start with the zero comparator's
output stuck low (design review S2), from a bench body that
`benches/fault_mode_deck.py` generates from the converter bench and the top
level; its rows ask for `cal_fault` high at the end, the same 300 mA bound and
the output within 2% at the end. Its first run, at 07a023f, had not ended
after 174 CPU minutes, where the start from 0 V took 117, when these results
were written, so its rows have no figure yet. In the CI run
the switching frequency at the typical corner is 50 kHz at 1 mA, 499 kHz at
10 mA, 998 kHz at 20 mA and 1.50 MHz at 30 mA. At each NMOS turn-off up to
39 mA (typ), 37 mA (slow, 2.5 V), 49 mA (slow, 3.3 V) and 31 mA
(fast) still flows, which the body diode then carries.

### CI rows

| Row | Limit | Result | Status |
|---|---|---|---|
| undershoot, 1 to 20 mA step with a 1 us edge | at most 40 mV | 1.36 mV (model, typ) | met |
| model_agreement, switching frequency at 10 mA | at most 15% | 1.28% (model 492.9 kHz, transistors 499.3 kHz, typ) | met |
| logic_bench, failed testbench cases | 0 | 0 of 69 | met |
| logic_reset, unknown output samples | 0 | 0 of 964 | met |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, 0 | 0.376 ns, 0.099 ns, 0 | met |
| zc_threshold | 11 to 19 mV | 14.45 to 15.61 mV, 90 samples | met |
| zc_spread, sigma before trim | at most 8 mV (stretch) | 1.84 to 2.30 mV | met |
| zc_centre, trimmed threshold less 15 mV | -0.8 to 0.8 mV | -0.55 to 0.40 mV, 30 samples at typ | met |
| zc_centre_mean, mean of the same | -0.25 to 0.25 mV | -0.05 mV, 30 samples at typ | met |
| zc_drift_hot, trimmed at -20 C, read at 100 C | 11 to 19 mV | 10.75 to 21.55 mV, 30 samples at typ | open |
| zc_drift_cold, trimmed at 100 C, read at -20 C | 11 to 19 mV | 12.75 to 16.95 mV, 30 samples at typ | met |
| zc_lsb, largest trim step | at most 2 mV | 0.9 mV slow, 1.4 mV fast | met |
| zc_monotonic | every step rises | yes, slow and fast | met |
| zc_range_low, zc_range_high | at most 7 mV, at least 23 mV | 3.35 mV, 27.95 mV (slow) | met |
| zc_threshold_mid, untrimmed | 10 to 24 mV | 15.5 (slow) to 19.9 mV (fast) | met |
| zc_recovery, zc_delay | at most 25 ns, 20 ns | 14.6 ns, 17.8 ns | met |
| ec_offset | -5 to 5 mV | -3.43 to 2.53 mV, 90 samples | met |
| ec_delay at 1 mV overdrive | at most 300 ns | 177 ns | met |
| pc_threshold | 40 to 100 mV | 59.9 to 79.7 mV; 44.7 to 89.9 mV over 90 samples | met |
| pc_recovery, pc_delay | at most 20 ns each | 9.8 ns, 10.7 ns | met |
| ton_ontime at 2.5 V and 3.3 V | 76.5 to 103.5 ns | 86.6 to 92.5 ns | met |
| ton_blanking | 18 to 32 ns | 23.6 to 27.3 ns | met |
| zero_to_gate_off, ctrl and driver | at most 15 ns | 3.0 ns (slow) | met |
| dead zones, both edges | 4 to 8 ns | 5.42 to 7.70 ns | met |
| sleep_ring, sw settled after the NMOS turns off | at most 100 ns | 34 ns (slow) | met |
| rp, rn at typical | 0.35 to 0.5, 0.2 to 0.3 ohm | 0.393, 0.243 ohm | met |
| gate_drive_energy, one pulse at 3.3 V | at most 0.55 nJ | 0.386 nJ | met |
| cal_time, reset release to run | at most 15 us | 9.20 us | met |
| zc_decide, zout settled after a trim step at half an LSB | at most 500 ns (half the 1 MHz clock) | 283 ns (slow) | met |
| cal_fault with vcal open, no ibias, avdd ramping | raised, mid-code, run high | raised, 16, run high at every corner | met |

Each figure is from the CI run at 44955fe and is the worst over typ, slow
and fast unless a corner is named, and the mismatch rows take 30 fixed-seed samples at each corner. The hot
drift row is open and stands in `signoff/pending`. The section on temperature
below gives its cause.

### Layout

The matched core of the zero comparator (`zc_core`: the 3:2 pair, every trim
unit, their steering switches and the two input switches) is drawn
common-centroid by `make layout` and judged by `signoff run signoff/zc.toml`,
which ends in SIGNOFF PASS. `doc/layout.rst` describes the floorplan.

| Check or row | Limit | Result | Netlist | Status |
|---|---|---|---|---|
| drc, the kit's KLayout deck | no violation | no violation | layout | met |
| lvs, Magic and netgen | match | 63 devices and 21 ports match | layout | met |
| zc_core_settle, inp within 1 mV of sw after sw falls from 3.2 V to -45 mV | at most 12 ns | 3.57 ns typ, 5.51 ns slow, 6.05 ns fast | extracted | met |
| fault pair_unit_wrong_gate, one pair unit drawn with its gate on vss | lvs fails | caught by lvs | layout | met |

The extracted core has 1099 fF of wiring capacitance and covers 7264 um2. The
same bench on the schematic core gives 3.81, 10.17 and 6.68 ns. The extracted
core settles faster because the kit's models leave out their own overlap and
fringe estimate on extracted devices (`pre_layout=0`), and at the slow corner,
where the switch's gate drive is lowest, that outweighs the wiring.

CI prints the time of every ngspice run, its budget by bench (`.ci/budget`,
427 minutes planned) against what each bench spent, the model's rising state
against the transistors' (`make compare`), and the CPU time summed over every
simulation. In the CI run above the sum was 297.6 minutes. The analysis
times of the 15 converter runs add up to 231.0 minutes (rising's two 75.7:
38.6 at typ and 37.2 at fast), the cal bench's 93 runs to 28.5,
`model_start`'s three to 3.8 and the model bench to 4.5; they count elapsed
time, so they include any time a run waited for a core. The wall time was
41.0 minutes, and rising at typ decides it: the lock's first row
(`startup`) starts both rising runs at once, every other run fits on the
other six cores within their 38 minutes, and after rising at typ ended the
planted faults and the zc configuration took under two minutes more. The
CPU sum stays over the 200 minutes CI aims at (`cpu_time` in
`signoff/pending`), and on two cores CI would need at least 149 minutes,
over the 120 allowed (`ci_wall_time`). `doc/failures.rst` ("Every converter
bench back in CI", "CI past 120 minutes: the slow corner's rising record")
gives each converter run's record, pulses, points and minutes, and the
levers tried.

The block benches were also run once at four crossings that the locked corners
leave out: ss at 3.3 V and -20 C, ff at 2.5 V and 100 C, and each process with
the other passives. `make crossings` runs them outside CI in about 12 CPU
minutes. All 37 items held there were met (SIGNOFF PASS) with the zero
comparator's core extracted, in a run at 440742b. The closest is
`zc_recovery`, 21.8 ns at ff and 2.5 V against its 25 ns limit.
`doc/corners.rst` gives the table, the rows that stay at the locked corners
and what was not run.

### Logic flow

`make flow` takes the calibration logic through the stock OpenROAD flow for
ihp-sg13g2 to a routed block and times it at the slow and fast Liberty
corners with a 5% derate (`doc/flow.rst`). The figures come from the flow
bench of the CI run, on the routed layout extracted with OpenRCX. Each slack is the worse of setup and hold at that
corner.

| Row | Limit | Result | Status |
|---|---|---|---|
| flow_slack_slow | at least 0 ns | 0.376 ns (hold; setup 47.95 ns) | met |
| flow_slack_fast | at least 0 ns | 0.099 ns (hold; setup 48.57 ns) | met |
| flow_violations | 0 | 0 | met |

The block is 119.8 um square with 172 cells (26 flip-flops). The flow and its
timing took 79 s of CPU time on one core in the CI run.

### Model

The event-driven model (`model/`, described in `doc/model.rst`) takes Rp and
Rn, the dead zones, the on-time and blanking, each comparator's threshold and
delay, and the body diode from block runs at the corner, and runs the
specification's filter with the load as a current. `make model` runs its
command bench at typ, which also simulates the whole converter on transistors
at 10 mA for the switching frequency. The figures below are from the model
bench of the CI run, which spent 4.5 minutes in ngspice, most of it in the
transistor run.

| Figure | typ | From |
|---|---|---|
| switching frequency at 10 mA | 492.9 kHz | model |
| switching frequency at 10 mA | 499.3 kHz | transistors, extracted core |
| undershoot, 1 to 20 mA in 1 us | 1.36 mV | model |
| efficiency at 10 mA | 90.0% (87.7% on transistors) | model |
| start from 0 V at 10 mA: peak inductor current, settling within 2% | 207 mA, 107.3 us | model |
| zero and error comparator threshold jitter | 0.076 and 0.012 mV rms | estimate from `.noise` |

`model_start` runs the same blocks at every corner and then the model from
1.0 V at 10 mA, as the rising bench runs the transistors, for `startup_model`
(Converter, above). `make compare`, which CI runs, holds it against the
rising bench at typ and fast from the same run; `make load-step` runs the
specification's load step on transistors at typ and the model stepped at
the same phase. Goals: settling time within 15%, the rising state's currents
within 20%, the undershoot within 30%. Each figure below is the model's
difference from the transistors in percent of the transistor figure; the CI
run at 44955fe for the rising state (c1e541d's gave the same), and for the
step the transistor run at 215428e against the model at c1e541d. The model met every goal as it stood,
so it was not changed.

| Figure | typ | fast |
|---|---|---|
| settling time (model, transistors) | +3.3% (17.2, 16.6 us) | -9.1% (16.3, 18.0 us) |
| rising state's peak current | -8.5% (195.6, 213.8 mA) | +7.6% (223.4, 207.6 mA) |
| rising state's lowest trough | +6.2% (28.2, 26.6 mA) | +7.3% (19.8, 18.4 mA) |
| rising state's highest trough | +5.0% (32.9, 31.3 mA) | +5.5% (24.6, 23.3 mA) |
| undershoot, 1 to 20 mA in 1 us, at the transistor run's phase | -10.5% (1.36, 1.52 mV) |  |

`model_params` runs the same blocks and the model without the transistor run
(about 2 CPU minutes), and its `model_dead_time` row holds the dead zone that
the model takes between 4 and 8 ns. The planted fault
`tests/faults/dead_zone_zero.patch` removes the driver's interlock. On a
scratch copy with it applied, `model_params` measured -2.50 ns and the row
failed.

## Operation

After reset release the power stage is held off while the calibration logic
trims the zero comparator against the bench level vcal. The logic then puts the
comparator's input switches back on the switch node and asserts `run`.

The search keeps a bit while `zout` stays low, so it ends on the largest code
whose threshold is still below 15 mV, up to one LSB low. A half finger, half
the width of finger 0 and steered by `sel`, sits on the input side of the pair
while the comparator looks at vcal and on the ground side in operation. The
converter therefore sees the trimmed threshold plus half an LSB, which is
15 mV within half an LSB. For example, with a 1 mV step a part that ends the
search at 14.3 mV runs at 14.8 mV.

Each pulse has a charge phase, a discharge phase and a sleep zone. The charge
phase turns the PMOS on for the 90 ns on-time, or less if the peak comparator
sees more than about 60 mV across the PMOS after its blanking time. The
discharge phase turns the NMOS on until the zero comparator, read as a level
after its own blanking time, sees the switch node rise through -15 mV. Both
switches are then off and a damping switch ties the switch node to the output
until the error comparator sees the output fall below the reference again. A
charge phase never starts before the previous discharge has ended. In the
steady state each pulse therefore starts near zero current. Below the
reference the pulses follow each other at once (the rising state), and there
the inductor current does not return to zero: the zero comparator trips
while about 60 mA still flows (15 mV across the NMOS), the NMOS turns off
near 40 mA after the comparator's delay, and the next charge starts at once.
The rising state is continuous conduction whose trough is set by the zero
comparator's threshold and delay, not by the last pulse, so the current
cannot ratchet; a threshold that drifts high raises the trough and the peak
with it. The rising bench and the model print the peak and the trough
(Converter, below).

If the calibration fails (the search ends on code 0 or 31, the comparator never
changes its answer, or the found code does not hold when it is checked again),
the logic uses mid-code, raises `cal_fault` and still starts the converter. With
`cal_fault` high the NMOS turns off at the end of the blanking time and the
next charge waits for the end of the 90 ns discharge delay, so the body diode
empties the inductor and the converter cannot lock with the NMOS on.

## Temperature

The trim holds the temperature of the last reset release. The mid-code
threshold moves only from 16.0 mV at -20 C to 19.2 mV at 100 C, but the trim
step grows from 0.58 mV to 1.46 mV (zc_trim, typical process, schematic), so
the farther a part's code is from mid-code, the more its threshold drifts. In
the CI run (30 samples at typ, extracted core) a part trimmed at 100 C stays
inside 11 to 19 mV at -20 C (12.75 to 16.95 mV), but a part trimmed at -20 C
reads 10.75 to 21.55 mV at 100 C, 5 of the 30 outside. This is open
(`zc_drift_hot` in `signoff/pending`).

A part trimmed at 27 C stays inside the window at both ends. `make drift-room`
at c1e541d (30 samples at each of typ, slow and fast, extracted zero
comparator core, SIGNOFF PASS) reads 13.35 to 16.45 mV at -20 C and 11.96 to 18.25 mV at 100 C
over the 90 samples. A reset release at room temperature therefore holds the
threshold over the whole range; one at either end may not.

## Ports

| Port | Kind | Level | Description |
|---|---|---|---|
| pvdd | supply | 2.5 to 3.3 V | power stage and driver |
| avdd | supply | 2.5 to 3.3 V | controller, apart from pvdd so its current can be measured |
| vss | ground | 0 V | single ground, sensed by the zero comparator at the NMOS source |
| vddl | supply | 1.2 V (1.08 to 1.32) | calibration logic and the low side of the level shifters |
| sw | inout | -1.5 V to pvdd (below -0.9 V for about 6 ns at each PMOS turn-off) | switch node to the external inductor |
| vout | input | 1.2 V | output sense for the error comparator |
| vref | input | 1.2 V | reference |
| ibias | input | 1 uA | bias current, sunk into a diode-connected hv NMOS |
| vcal | input | -15 mV | calibration level |
| clk | input | vddl | calibration clock, 1 MHz |
| rst_n | input | vddl | reset, active low; its release starts a calibration |
| done | output | vddl | calibration finished and `run` asserted |
| cal_fault | output | vddl | the calibration failed and mid-code is used |
| trim[4:0] | output | vddl | trim code, for observation |

vddl, clk and rst_n must come from a supply and a source that are valid before
reset release and do not depend on vout. vddl must never be tied to vout: with
the output at 0 V the shifters hold the power stage off, the logic has no
supply, `run` never rises and the converter can never start.

avdd and pvdd must be within 2.5 to 3.3 V before reset release. A release while
avdd still ramps ends the search with `cal_fault` high and mid-code
(`cal_avdd_ramp`), so the converter starts on the untrimmed threshold in the
fault mode, whose start from 0 V is open (`fault_mode_discharge` in
`signoff/pending`).

At each PMOS turn-off the power PMOS sees up to 4.18 V from gate to drain,
against the kit's 3.3 V maximum for hv gates. This is open (`sw_undershoot` in
`signoff/pending`). The sw range is from the review run of steady20 at typ
(design review D3), and the 4.18 V from a copy of steady20 at bfcf8d2 that also
wrote sw and pg (typ, the worst of the three corners), both on the schematic
netlists with the zero comparator core extracted.

## Blocks

Every analog block is a hand-written SPICE subcircuit in `cells/`, one a file,
on sg13_hv devices. `cells/ticos.spice` is the top level. The calibration logic
is SystemVerilog in `rtl/`, run in ngspice through d_cosim and Verilator.

| Block | File | Contents |
|---|---|---|
| bias | cells/bias.spice | diode from ibias and five 1:1 sinks |
| ec | cells/ec.spice | matched NMOS pair, folded cascode, common-source stage, always on |
| pc | cells/pc.spice | 10:2 NMOS pair near pvdd, folded cascode, common-source stage, woken per pulse |
| zc | cells/zc.spice | zc_core, bias mirrors, folded cascode, common-source and output stages, trim and select inverters |
| zc_core | cells/zc_core.spice, layout/zc_core.py | 3:2 PMOS pair near ground, five binary steered trim fingers, a half finger steered by sel, two hv input switches; drawn, and simulated from its extraction in every run |
| ton | cells/ton.spice | two starved ramps into PMOS capacitors in inversion, trip level from vref; 90 ns and a blanking tap |
| ctrl | cells/ctrl.spice | static CMOS phase latches, blanking, wake-up and damping control |
| driver | cells/driver.spice | non-overlap with a 6 ns dead zone, tapered chains into the power gates |
| power | cells/power.spice | 12000 um PMOS, 5760 um NMOS, sw-to-vout damping switch |
| lshift_up, lshift_down | cells/lshift_*.spice | vddl to avdd and back |
| zc_cal | rtl/zc_cal.sv | SAR with fault checks; rtl/zc_cal_cosim.sv and rtl/zc_cal_logic.spice put it in ngspice |

## Use

The sign-off tool `signoff` must be installed; it judges the project and builds
nothing. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

```
make typ        # steady and rising converter runs at the typical corner, figures printed
make corners    # the converter benches at every corner their rows name, figures printed, as CI runs them,
                # and rising at the slow corner on transistors (about 90 minutes of one core)
make compare    # the model's rising state against the transistors', from the last signoff run's folders
make load-step  # the load step on transistors at typ, then the model stepped at its phase
make test       # builds the logic, runs the unit tests and signoff run on every configuration
make mc         # the calibration bench with 30 fixed-seed mismatch samples
make logic      # the calibration logic's cocotb testbench and reset test in Icarus Verilog
make crossings  # the block benches at the four crossings, outside CI
make drift-room # the zero comparator trimmed at 27 C and read at -20 C and 100 C, outside CI
make start-from-zero  # the converter from 0 V at the fast corner, peak inductor current printed, outside CI
make fault-mode-start # the same start with the zero comparator's output stuck low, outside CI
make model      # the event-driven model at typ against one transistor run at 10 mA
make layout     # draws the zero comparator's matched core into build/layout/zc_core.gds
make cal        # make logic and make flow
make flow       # zc_cal through the stock OpenROAD flow into build/flow, slack and route violations printed
make flow-png   # the routed block's picture, doc/zc_cal_routed.png
make datasheet  # doc/datasheet.rst and its plots from the CI run, its model bench, the drift-room and the load-step runs (needs matplotlib)
```

ngspice 45 with d_cosim, Verilator, Icarus Verilog 13, Python 3 with NumPy,
pytest and cocotb 2.1, and the IHP SG13G2 PDK under `$PDK_ROOT` are needed, and KLayout's Python module for the
layout (`$PYTHON_EXE` if it is set, otherwise `python3`). The flow needs
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys (with its
built-in `read_slang`) and KLayout. `make datasheet` also needs matplotlib, which CI does not install. `.ci/run` is the CI entry. It prints
the open items, the CPU time of every bench run and the wall time of the whole
run.

### Calibration logic bench

`make logic` runs `benches/logic.py`, which signoff runs as the command bench
`logic`. It simulates `rtl/zc_cal.sv` in Icarus Verilog twice and prints
`bench_failures` and `reset_unknowns`, which must both be 0.

The cocotb testbench (`benches/zc_cal_bench.py`) drives the logic from a model
of the comparator on vcal, which answers `zout` high when its threshold at the
probed code is above 15 mV and gives the wrong answer for the first 300 ns after
each clock edge. Every case is compared edge by edge with the search expected
from `benches/zc_cal_model.py`: the codes probed with `sel` high, the code and
`cal_fault` when `sel` falls, and `run` and `done` one clock later and for 12
clocks after. A failed case is printed as a missed case and counted.

| Cases | Count | Expected |
|---|---|---|
| 15 mV crossed just above each code 0 to 31 | 32 | that code, or mid-code with `cal_fault` for 0 and 31 |
| uneven but monotonic steps | 6 | the last code below 15 mV |
| stuck high, stuck low, check low failed, check high failed (also at code 30), both failed | 6 | mid-code with `cal_fault` |
| noise or drift under half an LSB | 9 | one of the two codes at the crossing, no `cal_fault` |
| reset asserted in each state, in SEARCH at each bit, on the fault path and after a failed check | 15 | every register at its reset value, then a whole new search |

The reset test (`benches/zc_cal_reset_tb.sv`) holds `rst_n` low with `zout`
at 0, 1, x and z, releases it, asserts it again during the search and releases
it once more. Every output is sampled every 50 ns and at each change, and
`reset_unknowns` counts the samples with an x or z bit. In the CI run the
logic bench gave 0 of 69 cases missed and 0 of 964 samples unknown. With the planted fault
`tests/faults/sar_wrong_decision.patch` (bit 2 never cleared) the same bench
missed 40 cases.

The design review and its coverage are in `doc/design_review.rst`, and every
design failure met so far, with its cause and fix, is in `doc/failures.rst`.
