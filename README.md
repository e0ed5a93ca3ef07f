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

## Operation

After reset release the power stage is held off while the calibration logic
trims the zero comparator against the bench level vcal. The logic then puts the
comparator's input switches back on the switch node and asserts `run`.

Each pulse has a charge phase, a discharge phase and a sleep zone. The charge
phase turns the PMOS on for the 90 ns on-time, or less if the peak comparator
sees more than about 60 mV across the PMOS after its blanking time. The
discharge phase turns the NMOS on until the zero comparator, read as a level
after its own blanking time, sees the switch node rise through -15 mV. Both
switches are then off and a damping switch ties the switch node to the output
until the error comparator sees the output fall below the reference again. A
charge phase never starts before the previous discharge has ended, so every
pulse starts near zero current. Below the reference the pulses follow each
other at once (the rising state).

If the calibration fails (the search ends on code 0 or 31, the comparator never
changes its answer, or the found code does not hold when it is checked again),
the logic uses mid-code, raises `cal_fault` and still starts the converter. With
`cal_fault` high the NMOS turns off at the end of the blanking time and the
next charge waits for the end of the 90 ns discharge delay, so the body diode
empties the inductor and the converter cannot lock with the NMOS on.

## Ports

| Port | Kind | Level | Description |
|---|---|---|---|
| pvdd | supply | 2.5 to 3.3 V | power stage and driver |
| avdd | supply | 2.5 to 3.3 V | controller, apart from pvdd so its current can be measured |
| vss | ground | 0 V | single ground, sensed by the zero comparator at the NMOS source |
| vddl | supply | 1.2 V (1.08 to 1.32) | calibration logic and the low side of the level shifters |
| sw | inout | -0.9 V to pvdd | switch node to the external inductor |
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

## Blocks

Every analog block is a hand-written SPICE subcircuit in `cells/`, one a file,
on sg13_hv devices. `cells/ticos.spice` is the top level. The calibration logic
is SystemVerilog in `rtl/`, run in ngspice through d_cosim and Verilator.

| Block | File | Contents |
|---|---|---|
| bias | cells/bias.spice | diode from ibias and five 1:1 sinks |
| ec | cells/ec.spice | matched NMOS pair, folded cascode, common-source stage, always on |
| pc | cells/pc.spice | 10:2 NMOS pair near pvdd, folded cascode, common-source stage, woken per pulse |
| zc | cells/zc.spice | 3:2 PMOS pair near ground, five binary steered trim fingers, two hv input switches |
| ton | cells/ton.spice | two starved ramps into PMOS capacitors in inversion, trip level from vref; 90 ns and a blanking tap |
| ctrl | cells/ctrl.spice | static CMOS phase latches, blanking, wake-up and damping control |
| driver | cells/driver.spice | non-overlap with a 6 ns dead zone, tapered chains into the power gates |
| power | cells/power.spice | 12000 um PMOS, 5760 um NMOS, sw-to-vout damping switch |
| lshift_up, lshift_down | cells/lshift_*.spice | vddl to avdd and back |
| zc_cal | rtl/zc_cal.sv | SAR with fault checks; rtl/zc_cal_cosim.sv and rtl/zc_cal_logic.spice put it in ngspice |

## Results

RESULTS_TABLE

## Use

The sign-off tool `signoff` must be installed; it judges the project and builds
nothing. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

```
make typ     # steady and rising converter runs at the typical corner, figures printed
make test    # builds the logic, runs the unit tests and signoff run on every configuration
make mc      # the calibration bench with 30 fixed-seed mismatch samples
```

ngspice 45 with d_cosim, Verilator, Python 3 with NumPy and pytest, and the IHP
SG13G2 PDK under `$PDK_ROOT` are needed. `.ci/run` is the CI entry.
