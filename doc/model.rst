Event-driven model
==================

The model in ``model/ticos_model.py`` follows the converter from one switch
event to the next. It holds the power stage, the filter and the control, and
takes every parameter from block simulations at the corner it is run at. It
is what the specification judges the load-step undershoot on, and the start
at the slow corner, whose transistor record is too long for CI
(``model_start``, row ``startup_model``). It gives the soft start from 0 V and
the threshold jitter, which are too long or too noisy for a transistor run.
Its switching frequency at 10 mA is held against one transistor run of the
whole converter, and its rising state and load step against the transistors'
(Against the transistors, below).

Equations
---------

The inductor current and the capacitor voltage are the state. The output is
the capacitor voltage plus the ESR times the difference of inductor and load
current, and the load is a current source, piecewise linear in time. The
inductor sees the switch node less the output and its own 0.1 ohm. The switch
node is modelled as a source behind a resistance in each state of the power
stage:

.. list-table::
   :header-rows: 1

   * - State
     - Switch node
   * - PMOS on
     - pvdd less Rp times the current
   * - NMOS on
     - minus Rn times the current
   * - both off, current flowing out of sw
     - the NMOS body diode, minus its knee voltage and its resistance times the current
   * - both off, current flowing into sw
     - the PMOS body diode, pvdd plus the same
   * - both off, no current
     - the inductor current stays at zero (sleep zone)

A pulse runs through these phases:

1. Charge. The PMOS conducts for the on-time, or until the peak comparator
   ends it. Its input is the PMOS drop, Rp times the current, against its
   threshold. The trip is read no earlier than the blanking time after the
   PMOS turned on (and the comparator's wake-up time after it was woken), and
   the PMOS turns off the comparator's delay plus the driver's pon-to-pg
   delay after it.
2. Dead time. Both switches are off for the PMOS-to-NMOS dead zone, and the
   NMOS body diode carries the current.
3. Discharge. The NMOS conducts until the zero comparator sees the switch
   node, minus Rn times the current, come up through its negative threshold.
   The trip is read no earlier than the blanking time after the charge ended,
   and the NMOS turns off the comparator's delay plus the driver's non-to-ng
   delay after it. About 38 mA still flows then, and the body diode carries it
   to zero.
4. Sleep. The inductor current is zero until the error comparator output
   rises, its delay after the output falls below the reference plus its
   offset. The next charge starts the driver's pon-to-pg delay later.

When the error comparator output is still high at the NMOS turn-off, the next
charge starts after the NMOS-to-PMOS dead zone, with the body diode carrying
the current left over. These back-to-back pulses are the rising state.

Between events the filter is advanced by fourth-order Runge-Kutta at 0.5 ns
while a switch or diode conducts, and at 10 ns in the sleep zone, where the
output only integrates the load. A step that a comparator trip or the diode
current's zero crossing falls inside is cut short at that event. The tests
hold the integrator to the filter's closed form within 1 nA and 1 nV over an
on-time, a discharge and a diode interval, and check the sleep step exactly on
a load ramp.

Efficiency counts the energy drawn from pvdd through the PMOS, the driver's
energy for each pulse, half the switch-node capacitance times the square of
the hard PMOS turn-on swing, and the controller's current from avdd. The
controller current is the sum of the error comparator, both delay units and
the sleeping peak and zero comparators, plus their extra current while they
are awake (from the charge request to the end of the pulse).

Left out of the model: the shoot-through of an overlap (a negative dead time
is taken as zero), the ringing of the switch node after the current reaches
zero, the change of a comparator's delay with overdrive, the ctrl gates' own
delay (zout_to_non_ns in ctrl_block, 0.43 ns at typ in the last CI run), the
bias mirrors, and the vddl logic.

Parameters
----------

The ``model`` and ``model_params`` command benches (``model/bench.py``) run
the block decks in ``benches/`` on signoff's netlist at the corner, with the
zero comparator's core extracted, and two short decks of their own. They print
every parameter as ``name = number``. The values below are from
``signoff sim signoff/ticos.toml model --corner typ`` (tt, 3.3 V, 27 C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - Source
   * - on-time ``ton_ns``
     - 87.9 ns
     - ton_block
   * - blanking ``tblank_ns``
     - 23.8 ns
     - ton_block
   * - ``rp_ohm``, ``rn_ohm``
     - 0.393 ohm, 0.243 ohm
     - power_block, 50 mA at 3.3 V drive
   * - switch-node capacitance ``csw_pf``
     - 5.93 pF
     - power_block
   * - dead zones ``dead_pn_ns``, ``dead_np_ns``
     - 5.43 ns, 5.39 ns
     - driver_block, at 0.6 V of gate drive
   * - driver delays ``pon_to_pg_ns``, ``non_to_ng_ns``
     - 1.68 ns, 1.40 ns
     - driver_block
   * - driver energy per pulse ``drive_nj``
     - 0.386 nJ
     - driver_block
   * - body diode ``diode_v``, ``diode_ohm``
     - 0.543 V, 1.96 ohm
     - the bench's own deck, both switches off, 20 and 150 mA out of sw
   * - error comparator ``ec_offset_mv``, ``ec_delay_ns``
     - 0.075 mV, 176 ns
     - ec_block, delay at 1 mV overdrive
   * - peak comparator ``pc_threshold_mv``, ``pc_delay_ns``, ``pc_wake_ns``
     - 67.1 mV, 9.43 ns, 9.20 ns
     - pc_block, delay at 20 mV overdrive
   * - zero comparator ``zc_threshold_mv`` (trimmed), ``zc_code``
     - 14.65 mV, 13
     - the bench's own deck: zc_cal's search at the corner, then the threshold at that code
   * - zero comparator ``zc_delay_ns``, ``zc_wake_ns``
     - 16.9 ns, 19.8 ns
     - zc_block, delay on a 0.3 mV/ns ramp
   * - controller current asleep, and extra while awake
     - 10.1 uA, 280 uA
     - ec_block, pc_block, zc_block, ton_block

The bench also prints ``dead_time_ns``, which is whichever dead zone lies
farther from the 6 ns design value. The ``model_dead_time`` row holds it
between 4 and 8 ns at typ, on the ``model_params`` bench.

Results
-------

From ``signoff sim signoff/ticos.toml model --corner typ``. Each figure says
whether it comes from the model or from the transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - ``model_fsw_khz``, 10 mA
     - 493.3 kHz
     - model
   * - ``converter_fsw_khz``, 10 mA
     - 499.1 kHz
     - transistors, zero comparator core extracted
   * - ``fsw_error_pct`` (row model_agreement, at most 15%)
     - 1.17%
     - model against transistors
   * - ``undershoot_mv``, 1 to 20 mA in 1 us (row undershoot, at most 40 mV)
     - 1.36 mV
     - model
   * - ``model_efficiency_pct``, 10 mA
     - 90.1%
     - model (the transistor run gives 87.7%)
   * - ``model_ripple_mv``, 10 mA
     - 2.54 mV
     - model (the transistor run gives 2.53 mV)
   * - ``model_nmos_off_ma``, current left at the NMOS turn-off
     - 38.1 mA
     - model (the transistor run gives 38.8 mA)
   * - ``model_start_peak_ma``, start from 0 V at 10 mA
     - 206 mA
     - model
   * - ``model_start_settle_us``, to within 2% of 1.2 V for 5 us
     - 107.5 us
     - model
   * - ``zc_jitter_mv_rms_estimate``
     - 0.076 mV rms
     - estimate from ``.noise`` of the zero comparator block
   * - ``ec_jitter_mv_rms_estimate``
     - 0.012 mV rms
     - estimate from ``.noise`` of the error comparator block

The undershoot is the mean output over the last whole cycle at 1 mA less the
lowest output after the step, with the step started at eight points spread
over that cycle, the worst of them kept. It is small because the error
comparator fires within its 176 ns delay, and back-to-back pulses then follow
every 208 ns and carry about 90 mA on average (the model from 1.18 V at
20 mA), four and a half times the new load.

The start from 0 V begins with the supplies up, the calibration done and
``run`` high at time zero, with the 10 mA load on throughout. Near 0 V the
discharge takes microseconds and the next charge starts from the 40 to 60 mA
left at the NMOS turn-off, so the peak comparator ends every charge there
(after about 47 ns near 0 V, and about 76 ns near 1.2 V).
The peak current is its 171 mA trip plus the current's rise through the
comparator and driver delays. On transistors at the fast corner
(``make start-from-zero`` at 440742b, extracted core) the current peaked at
283.8 mA, against the model's 206 mA at typ. The two are not compared as a
row, because the model takes its parameters at typ only, and the peak
comparator's threshold at the fast corner is higher (79.7 mV against 67.1 mV
at typ in the CI run).

Threshold jitter
----------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter is an estimate. A deck of the bench's own holds the
zero comparator (at the trimmed code) and the error comparator at their trip
points, found by a coarse and a fine DC sweep. ``.noise`` gives the output
noise at the node that drives each output buffer, integrated from 10 kHz to
10 GHz, and the AC gain at 10 kHz to that node refers it to the input. The
lower bound is below the 43 kHz lowest switching frequency, so slower noise is
counted as part of the offset, not as jitter. The deck leaves ngspice on its
default sparse solver.

Transistor run
--------------

The transistor figure comes from ``benches/converter.inc`` at 10 mA with the
whole top level, ``cells/ticos.spice``, around signoff's netlist of the leaf
blocks. Its record is shorter than the steady benches' for the same figure.
The filter is precharged to 1.216 V with the load on from time zero. By the
time ``run`` rises near 11.5 us the output has lost 11.5 mV to the load and
about 4 mV back into pvdd through the power stage while pvdd ramps past it, so
it sits just above the error comparator's trip (1.2002 V at 11.5 us at typ,
where the comparator trips near 1.1999 V). The first
pulse then comes from the sleep zone at 12.0 us, exactly as in the steady
state, and the three whole cycles after it run from 14.0 to 20.0 us. The
record stops at 21.5 us, short of the next pulse, and holds five pulses where
steady10's 1.18 V start takes a dozen back-to-back pulses before its first
sleep zone. The precharge must leave the output above the trip when ``run``
rises. An output below it gets a second, back-to-back pulse, because the
comparator output stays high for its delay, and a 1.215 V start ended a cycle
short for that reason. The switching frequency is measured by
``benches/converter_figures.py`` exactly as for the steady benches: charge
start to charge start over whole cycles after the first sleep zone. The run
gave 499.09 kHz, close to the 500 kHz that the README gives from the steady10
bench.

CPU time at typ, from the bench's own accounting of its ngspice runs (it
prints each as ``NAME_cpu_s``). The whole ``model`` bench took about 10 CPU
minutes, against 20 to 25 for a steady bench.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - block decks, diode and trim decks (all that ``model_params`` simulates)
     - 118 s (87 to 115 s in other runs of the same decks)
   * - noise deck
     - 11 s
   * - transistor converter, 21.5 us, 16253 time points
     - 473 s (489 s in the run before)
   * - the model itself (steady state, load step, soft start)
     - 27 s

Start-up: model_start
---------------------

``python3 model/bench.py start`` (the ``model_start`` bench, every corner)
runs the block decks at the corner, as ``model_params`` does, and then the
model from 1.0 V with 10 mA on, from the end of the calibration until the
output has held the 2% band for 5 us, as the ``rising`` bench runs the
transistors. It prints ``settle_us``, the largest inductor current
(``il_peak_ma``), and the rising state's peak and trough currents measured by
the same code as the transistor bench's (``rising_currents`` in
``benches/converter_figures.py``): the rising state runs from the first charge
to the first release of the error comparator, ``rising_peak_ma`` is its
largest current, and ``il_trough_ma`` and ``il_trough_max_ma`` are the least
and largest of the lowest currents within 50 ns before each charge start
after the first. It also prints the parameters, so that ``model/compare.py``
can rebuild the same model.

Against the transistors
-----------------------

``model/compare.py`` reads the figures that two runs printed and gives the
model's difference from the transistors in percent of the transistor figure.
``make compare`` (run by ``.ci/run`` after the sign-off) compares
``model_start`` with ``rising`` at typ and fast from the folders of one
``signoff run signoff/ticos.toml``; ``make load-step`` runs the transistor step
and then the model with ``model_start``'s parameters at typ, stepped at the
same time after a charge start as the transistor run. The goals are 15% on
the settling time, 20% on the rising state's currents and 30% on the
undershoot.

Attempt 1, and the only one: the model as it stood, with no change for the
comparison, against ``signoff sim signoff/ticos.toml rising`` at 215428e
(typ and fast, four ngspice runs sharing eight cores, zero comparator core
extracted) and ``model_start`` at the same corners. Every figure was within
its goal, so the model was not changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ model
     - typ transistors
     - typ difference
     - fast model
     - fast transistors
     - fast difference
   * - ``settle_us``
     - 17.19
     - 16.65
     - +3.3%
     - 16.34
     - 17.98
     - -9.1%
   * - ``rising_peak_ma``
     - 195.6
     - 213.8
     - -8.5%
     - 223.4
     - 207.6
     - +7.6%
   * - ``il_trough_ma``
     - 28.25
     - 26.60
     - +6.2%
     - 19.77
     - 18.43
     - +7.3%
   * - ``il_trough_max_ma``
     - 32.89
     - 31.33
     - +5.0%
     - 24.60
     - 23.32
     - +5.5%
   * - ``rising_pulses``
     - 93
     - 86
     - +8.1%
     - 77
     - 91
     - -15.4%

The trough follows the zero comparator: it trips near 15 mV across the NMOS,
and the current falls on through the comparator's and the driver's delays
before the NMOS turns off and the next charge starts. The model takes the
trimmed threshold, the comparator's delay on a ramp and the driver's delay
from the block runs at the corner, so its trough is within 8% at both
corners. The peak comes from the on-time and the peak comparator, which the
model takes in the same way. The count of pulses differs more (15% at fast)
than the settling time. The model's peak is lower than the transistors' at
typ and higher at fast, and the charge of each pulse with it, so the model
needs more pulses at typ and fewer at fast; no goal is set on the count.

At the slow corner, which CI judges on the model alone, the transistor run
of ``make corners`` (``signoff sim signoff/ticos.toml rising --corner slow``
at 215428e) against ``model_start`` at slow from the CI run at c1e541d: the
settling time +6.8% (28.68 against 26.84 us), the peak -10.9% (118.5 against
133.0 mA), the troughs +5.1% and +4.4%, and 231 pulses against 190
(``doc/corners.rst``).

The CI runs at c1e541d and 44955fe (``make compare`` in ``.ci/run``) gave
the same figures to the digit at both corners, because their runs are the
same decks and the same model with nothing changed in them.

The load step, 1 to 20 mA with a 1 us edge at typ: ``signoff run
crossings/load_step.toml`` at 215428e (transistors, zero comparator core
extracted, 858 s of analysis beside three other runs), then
``model/compare.py step`` on ``model_start``'s figures at typ at c1e541d,
which is what ``make load-step`` now runs after it. The transistor step came
9.55 us after a charge start, in a 20.0 us period at 1 mA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Difference
   * - ``undershoot_mv``, stepped at the transistor run's phase
     - 1.362 mV
     - 1.523 mV
     - -10.5% (goal 30%)
   * - period before the step
     - 20.28 us
     - 20.02 us
     - +1.3%
   * - the model's worst over eight phases (row ``undershoot``)
     - 1.359 mV
     - 1.523 mV
     - -10.7%

The model's undershoot hardly depends on the phase: the error comparator
fires within its delay wherever the step falls, and the back-to-back pulses
that follow carry several times the new load. Where the transistors' 0.16 mV
more comes from was not looked into; the model leaves out, among others, the
change of the comparator's delay with overdrive and the ctrl gates' delay
(Equations, above).

Planted fault
-------------

``tests/faults/dead_zone_zero.patch`` ties the driver's interlock inputs to
pvdd, so neither gate waits for the other and the dead zone is gone. On a
scratch copy with the patch applied, ``signoff sim signoff/ticos.toml
model_params --corner typ`` measured ``dead_pn_ns`` = -2.50 ns and
``dead_np_ns`` = -2.08 ns, so ``dead_time_ns`` = -2.50 ns and the
``model_dead_time`` row failed. ``signoff run signoff/ticos.toml --only
faults`` planted the patch in its own copy and failed the row with the same
figure. Its clean baseline reruns every row of the configuration, so it was
stopped before it finished, and the row's pass on the clean tree comes from
``signoff sim signoff/ticos.toml model_params --corner typ`` (5.39 ns). The model then took no dead time and predicted
478.3 kHz and 92.8% at 10 mA, against 493.3 kHz and 90.1% on the clean
driver. No body diode conduction is left between the switches, and the
shoot-through current that the overlap draws is not modelled, so the model's
efficiency rises where the circuit's would fall.
