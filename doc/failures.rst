Design failures
===============

Each entry is a failure met while building Ticos, with its cause and the fix.

Whole-converter operating point
-------------------------------

The operating point of the whole converter did not converge. Gmin and source
stepping both failed, and ngspice fell back to a transient operating point that
took about a minute of each steady run before the first time step. The
converter benches now start from initial conditions (``uic``) with the supplies,
the output, the switch node and the filter charged, so every inner node starts
at 0 V and settles within the first microsecond of reset.

Switch node ringing during calibration
--------------------------------------

The damping switch was only closed while ``run`` was high, so through reset and
calibration the switch node rang with the inductor and the power stage's drain
capacitance. Three microseconds of reset took 35 s of CPU time instead of 10 s.
The damping switch is now closed whenever no phase is active, with or without
``run``. It passes no current while the switch node sits at the output.

Time step too small at the first turn-off
-----------------------------------------

With ``reltol=1e-3`` the first steady run stopped with "timestep too small" at
the end of the first charge phase, where the peak comparator and the on-time
delay trip together. ``reltol=1e-4`` with gear integration runs through it. The
``uic`` start then also needs the switch node, the inductor's ends and both
power gates in the initial conditions, because a step of 1.2 V across the
inductor, or a PMOS that starts on, stopped the run at the first time point.

With the final zero comparator the run still stopped, at a different pulse in
each trial, always where a comparator trips while the largest step had grown to
5 to 10 ns. Looser tolerances, ``rshunt``, ``gmin``, trapezoidal integration
and a first-order method did not help. Holding the largest step at 2 ns runs
through every pulse at the typical corner, at about twice the CPU time of a
free step. The next entry replaces that cap.

Converter stops at the slow and fast corners
--------------------------------------------

The same runs that passed at the typical corner stopped with "timestep too
small" at the slow corner, at the first pulses after the calibration, and at the
fast corner at the first time point. The fast run's first points showed the
cause. The initial conditions set the node between the 1 uF decoupling
capacitor and its ESR to the supply, so the capacitor started empty, and the
supplies behind the measuring sources and every driver node started at 0 V. The
first steps drove pg to -31 V and sw to +12 V.

The converter decks now ramp every supply, the reference and the bias current
from 0 V over 1 us, charge only the filter (output, capacitor, inductor ends and
switch node), and release reset at 2 us, once the supplies have settled. The
avdd and vddl decoupling went from 100 nF to 10 nF behind their 10 ohm, so that
they settle within the first microsecond.

With the consistent start the runs still stopped now and then, at a different
place for every change of options, always at a comparator trip (zero or peak
comparator, or the trip detector of a delay unit) after the step had grown to 3
to 5 ns on the ramp ahead of it. With ``set ngdebug`` the failed step shows a
NaN solution, after which every smaller step fails too. The failure stays with
KLU, with another pivot threshold, with ``itl4=100``, without the calibration
logic and its bridges, and with the impact ionisation, gate current, GIDL or
junction capacitance of the models switched off, so it is a plain transient
step through a steep trip. These runs of steady10 were made (schematic, the
largest step in brackets):

.. list-table::
   :header-rows: 1

   * - Options
     - typ
     - slow
     - fast
   * - reltol 1e-4 (2 ns)
     - not run
     - stops at 12.4 us
     - passes, 527 s
   * - reltol 1e-4 (20 ns)
     - stops at 12.8 us
     - not run
     - stops at 19.7 us
   * - trapezoidal, cshunt 1 fF, gmin 1e-10 or rshunt 1 Gohm (20 ns)
     - stops earlier
     - stops earlier
     - not run
   * - reltol 3e-5 (20 ns)
     - passes, 801 s
     - stops at 21.8 us
     - passes, 779 s
   * - reltol 3e-5 (5 ns)
     - passes, 821 s
     - passes, 1359 s
     - passes, 770 s
   * - trtol 3 (20 ns), logic replaced by fixed levels
     - passes, 659 s
     - not run
     - not run

A tighter truncation tolerance (``trtol=3``, and ``xtrtol=3`` because XSPICE
devices replace trtol by xtrtol) kept the steps short enough on the edges and
let the sleep zone take 20 ns steps. ``trtol=1`` also passed but took 843 s.
That setting passed every converter run at typ and fast, and the next entry
takes up the slow corner.

Converter runs that stop at the slow corner
-------------------------------------------

With ``trtol=3`` and a 20 ns largest step, steady1, steady10 and steady20
stopped at the slow corner at 2.5 V (at 58.5, 13.2 and 15.3 us), while the same
benches at 3.3 V passed. A run that stops always shows the same pattern. The
step is cut by 8 again and again down to 1e-20 s, and even a step that short
does not converge. We read ngspice's transient loop to see why. After a failed
Newton iteration the next try starts from the failed iterate, and the kit's
transistors are compiled Verilog-A models (OSDI), which take their voltages
from that solution vector and have no extrapolation of their own at a new time
point. So once one iteration diverges on an edge, no shorter step recovers. The
PSP model itself gave finite currents at every bias we tried, up to 1 kV. The
cure that is open to us is to keep every edge converging, which takes tight
tolerances everywhere, and that is where the CPU time goes (about 1400 time
points a pulse, the quarter of them rejected).

These runs were made on the slow corner's steady10 deck, cut at 16 us to cover
the calibration and the first 4.5 us of back-to-back pulses (schematic, ngspice
on the deck that ``signoff sim`` writes, options changed by hand):

.. list-table::
   :header-rows: 1

   * - Options (largest step)
     - Result
   * - trtol 3 (5 ns), with or without itl4 40
     - passes, 719 s
   * - trtol 3 (10 ns)
     - passes, 714 s
   * - trtol 2 (10 ns)
     - passes, 784 s
   * - trtol 1 (20 ns)
     - passes, 950 s
   * - trtol 3 (20 ns), itl4 40
     - stops at 13.2 us, as without itl4
   * - trtol 7 (1 ns), trtol 10 (2 ns), trtol 30 (1 ns)
     - stop at 13.0, 12.4 and 14.1 us
   * - trapezoidal, reltol 2e-4, chgtol 1e-13, or abstol 1e-9 with vntol 1e-4 (10 ns)
     - each stops at the first pulse, 11.6 us

The converter decks now take a 10 ns largest step. In the whole run of
``signoff run signoff/ticos.toml`` that followed, steady20 at the slow corner
passed at 2.5 V as well as 3.3 V, so ``function`` is met at the three corners,
but steady1 at 2.5 V stopped at 48.5 us, steady10 at 19.9 us and steady30 at
18.5 us, and rising had not finished after its 60 minutes. A third attempt,
``reltol=5e-5`` with a 10 ns step, ran the slow steady1 deck at 2.5 V whole
(ripple 1.69 mV, 99.8 kHz, 1249 s of CPU, outside signoff); steady10 and
steady30 with it were stopped unfinished to free the machine. The rows stay in
``signoff/pending`` with these figures.

Moving the zero comparator's core into a cell of its own changed only the
order of the netlist, and the stops moved with it: in the next whole run
steady10 at the slow corner ran to its end (1.2002 V, 1.6 mV), steady1 at
2.5 V stopped at 58.5 us and steady30 at 28.7 us.

The first run with the 10 ns step also showed that steady1's 90 us record held only two whole
cycles at typ and fast with the 10 ns step, because the first sleep zone after
the recovery lasts about 27 us. The record is now 110 us.

CPU time
--------

The budget is 180 CPU minutes for the whole of CI. The whole run with the 10 ns
step took about 420 CPU minutes and 91 minutes of wall time on 8 cores, with
other simulations sharing the machine. Three quarters of a steady run's time
points fall in the recovery after the calibration. The filter starts at 1.18 V
and the load draws through the 9.5 us of calibration, so the converter first
runs back-to-back pulses to make up 20 to 50 mV (steady10 at typ: 32,000 of
44,700 accepted points between 11 and 15.5 us). The calibration itself costs
about 300 points a microsecond and a sleep zone about 100. A faster calibration
clock would cut the sag and save about a fifth, but the clock is an input of
the IP at 1 MHz, so it was left. The rising bench charges the filter from
1.0 V in about 200 pulses and takes 33 to 35 CPU minutes at typ and fast. The
looser tolerances that would halve the points a pulse stop the runs, as the
table above shows, so ``cpu_time`` stays in ``signoff/pending``.

CI did not land
---------------

The CI run of the tree with the extracted core did not finish within its 120
minutes. It took 683 CPU minutes, 132 minutes of wall time on 8 cores, and CI
may run on 2 cores. Of the 683 minutes, the 21 converter runs (five benches at
three corners, and steady1 and steady20 again at 3.3 V for the efficiency rows,
which signoff runs at typ and fast too) took about 450. A converter run cannot
be made short enough. A steady run holds the ramp of the supplies and the 9.5
us calibration (about 5,000 accepted points), the recovery from the 1.18 V
precharge in back-to-back pulses (12 pulses at 10 mA, 21,700 points) and three
whole cycles (2,200 points each at 10 mA), and every pulse costs about 1,750
points at about 43 ms a point (3.2 Newton iterations of 7.7 ms to load some
640 PSP transistors, and a quarter of the points rejected). The points sit on
the switching edges, each about 300 to 800, while the slopes between them take
steps of 1 to 2 ns (steady10 at typ, the CI run's waveform). The looser
tolerances that would cut them stop the runs (see above), so each steady run
costs 20 to 30 CPU minutes and the rising bench, about 200 pulses, over an
hour. Twenty-one of them cannot fit 180 CPU minutes.

The converter benches now run outside CI, in ``crossings/converter.toml``
(``make typ`` and ``make corners``), whose rows repeat the converter rows of
the specification. CI lists those rows in ``signoff/pending`` with the last
figures. The model bench, which CI runs, still simulates the whole converter
on transistors at 10 mA at the typical corner. The calibration, trim-step and control
benches use KLU, which cut one calibration sample from 56 s to 40 s, zc_trim
at the slow corner from 308 s to 153 s and ctrl_block from 120 s to 92 s with
the same figures (``signoff sim``, machine shared with other runs); the
converter deck does not, because ngspice stopped a KLU run of steady10 with "out of
memory" before its first step. CI's own budget is in ``.ci/budget``, and
``.ci/run`` prints it with what each bench spent. A whole ``.ci/run`` of this
tree in a clean clone, held to two cores with ``taskset`` on a machine shared
with other runs and before the model and flow benches were added, took 115.6
CPU minutes and 62 minutes of wall time, and ended in SIGNOFF OPEN for ticos
and SIGNOFF PASS for zc, with both planted faults of ticos caught.

steady20 back in CI
-------------------

The CI run of the tree without the converter benches (``.ci/run`` on a clean
clone, held to two cores with ``taskset``, nothing else on those cores) took
72.5 CPU minutes and 38.5 minutes of wall time, against 115.6 and 62 minutes
for the same benches on a machine shared with other runs. ``make corners`` on
the same tree, with its 21 runs on six cores and nothing else on them, showed
what the converter runs cost when each has a core to itself (ngspice's
analysis time):

.. list-table::
   :header-rows: 1

   * - Bench
     - typ and fast
     - slow, 2.5 V
     - slow, 3.3 V
   * - steady1
     - 11 to 15 minutes
     - stops at 11.59 us, 2 minutes
     - 16 minutes
   * - steady10
     - 15 minutes
     - stops at 11.59 us, 2 minutes
     - not run
   * - steady20
     - 11 to 12 minutes
     - stops at 11.59 us, 2 minutes
     - 16 minutes
   * - steady30
     - 17 to 18 minutes
     - stops at 11.59 us, 2 minutes
     - not run
   * - rising
     - 46 to 48 minutes
     - stops at 19.05 us, 23 minutes
     - not run

The 21 runs took 321 CPU minutes, not the 500 estimated from shared runs, and
signoff runs steady1 and steady20 twice at typ and fast, once for the rows at
the corner's own supply and once for the rows stated at 3.3 V. steady20's six
runs take about 65 minutes, which fits beside the 72.5 minutes of the rest, so
steady20 runs in CI again. It carries ``function``, ``function_typ`` and the
20 mA efficiency rows. The other 15 runs (256 minutes) stay outside CI. The
CI run that followed, at 57915ca on two cores, took 108.8 CPU minutes and 56
minutes of wall time, of which steady20's six runs took 52 minutes.

Tighter tolerances at 2.5 V only
--------------------------------

The converter deck was given a branch that tightens the options only where
the supply is below 3 V, so that the slow corner's 2.5 V runs, which are the
ones that stop, pay for it alone. Two settings were run with ``signoff sim``
on steady20 and steady30 at the slow corner, with the extracted zero
comparator core and the load switched on after the calibration (next entry),
eight runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Options at 2.5 V (largest step)
     - steady20, slow
     - steady30, slow
   * - reltol 5e-5 (10 ns)
     - not finished after 60 minutes
     - not finished after 60 minutes
   * - reltol 3e-5 (5 ns)
     - not finished after 60 minutes
     - not finished after 60 minutes

The same steady20 deck at the slow corner at 3.3 V with the standard options
took 2650 s (71,900 accepted points). Both settings need more than the bench's
60 minutes, so neither was kept, and the 2.5 V runs use the standard options.

Slow corner at 2.5 V with the extracted core
--------------------------------------------

Every converter run at the slow corner at 2.5 V still stops with "timestep
too small", the steady runs at 11.59 us and rising at 19.05 us. These
options were tried on copies of the slow steady10 deck cut at 14 us (ngspice
on the deck that ``make corners`` wrote, one core each):

.. list-table::
   :header-rows: 1

   * - Change at 2.5 V
     - Result
   * - none
     - stops at 11.59 us after 68 s
   * - ``gmin=1e-11``
     - stops at 11.59 us
   * - ``newtrunc``
     - stops at 11.59 us
   * - ``maxord=1`` (backward Euler)
     - had not reached 14 us after 28 CPU minutes, stopped by hand
   * - largest step 5 ns
     - reaches 14 us, 414 s
   * - largest step 2 ns
     - reaches 14 us, 426 s

With the largest step at 5 ns at 2.5 V, the whole slow runs (``signoff sim
crossings/converter.toml ... --corner slow --at vdd=2.5``) stopped later
instead: steady1 at 67.97 us, steady10 at 18.34 us, steady20 at 18.17 us and
steady30 at 20.15 us, each after 12 to 18 CPU minutes. A shorter step only
moves the failing trip, as the 10 ns step did before, so the deck keeps
10 ns. The rows stay in ``signoff/pending``.

Newton iterates hundreds of volts outside the rails
--------------------------------------------------

The stop at the slow corner at 2.5 V was followed into the Newton iteration.
A small C wrapper around the kit's compiled PSP model (built outside the
repository and loaded in place of the kit's file for this probe only; it calls
the kit's own evaluation and changes nothing) printed every transistor whose
terminal or internal voltages left -3.2 to 3.2 V, on the deck that ``signoff
sim signoff/ticos.toml steady20 --corner slow`` wrote at d7cec68. Every
iterate of the run stayed inside the rails up to the failed step at 11.5953 us,
3.5 ns after the last accepted point, where the on-time ramp crosses vref.
In that one step the trip detector, its output inverter and the control
block's gates behind it all switch. The first iterate put ``tend`` at 4.1 V,
and the next ones put the control block's ``tepb`` at -13 V, then -1086 V and
+1623 V, and internal nodes of the transistors past 10 kV, until the solution
was NaN. ngspice retries each shorter step from that iterate, so every retry
fails and the run stops. The kit's transistors are compiled without limiting
(the model source uses no ``$limit``), where SPICE's own MOSFET models bound
the change of each gate voltage per iteration.

The fix keeps a trip from sharing one long step with the logic behind it. The
converter decks now carry a step guard: while ``pon`` or ``non`` is high, a
behavioural source drives a 100 MHz sine onto a 1 pF capacitor of its own,
whose truncation error holds the step under 0.61 ns through each charge and
discharge phase, up to the trip that ends it. It reads ``pon`` and ``non``
through voltage-controlled sources and loads no node of the circuit. The cost
was measured on steady20 at typ, run side by side with and without it: 606 s
and 41,093 accepted points without, 716 s and 50,159 with (18% more). Runs at
3.3 V have not stopped with the present options, so the guard acts only where
the supply is below 3 V.

With the guard on every run, ``signoff sim crossings/converter.toml rising
steady1 steady10 steady20 steady30 --corner slow --at vdd=2.5`` (five runs on
five cores, extracted core) ran steady1, steady10, steady20 and steady30
whole at the slow corner at 2.5 V, the first time any of them did since the
core was extracted: 1088 s, 1045 s, 1614 s and 2248 s. Two looser settings
were tried with the guard, to win back its cost, on steady20 at typ: ``trtol=7``
stopped at 16.31 us and ``reltol=3e-4`` at 16.29 us, so the options stay.

steady20's record at 2.5 V was 27 us, from before the load was switched on
after the calibration. In the run above its window held 19 whole cycles at
2.0 MHz after the first sleep zone at 17.1 us, where 3 are needed, so the
record at 2.5 V is now 21 us, as at 3.3 V. It is the longest run of CI.

With the guard acting below 3 V only and that record, ``signoff sim
crossings/converter.toml rising steady1 steady10 steady20 steady30 --corner
slow -j 7`` at 07a023f ran every steady run whole and met every converter row
it measured at the slow corner. Seven runs shared seven cores: steady1 1377 s
(1076 s at 3.3 V), steady10 1331 s, steady20 1477 s (1095 s at 3.3 V) and
steady30 2670 s. rising was stopped there to free a core. The same rising
deck at 2.5 V, run earlier by ``signoff sim`` with the guard on every run,
ran whole in 6214 s, but the figure failed: the output entered the 2% band
40.07 us into the record (28.56 us after ``run`` rose) and the 44 us record
held it for 3.93 us, where ``settle_time`` needs 5 us. The record at 2.5 V is
now 46 us.

In the CI run at 90334c0 (six cores, two more busy with runs outside CI)
steady20 met ``function`` at every corner, 0.095% at the slow corner at 2.5 V,
and its six runs took 82.3 CPU minutes, 22.2 of them at the slow corner at
2.5 V. The whole run took 149.5 CPU minutes and 35.3 minutes of wall time. At
237e924 on seven cores the same table took 182.2 CPU minutes (steady20 105.7,
28.0 at 2.5 V) and 39.7 minutes: with one more job at a time the runs slow
each other down through shared memory, and CPU time counts that. signoff
queues runs in the order of the locked rows, so the slow run at 2.5 V starts
after the 90 calibration samples, 8.7 to 10.5 minutes in, and the wall time
passes the 30
minutes aimed at. Listing ``steady20`` ahead of the block benches in
``signoff/ticos.toml`` did not change that order, so the list is back as it
was.

Back-annotated core and CPU time
--------------------------------

The extracted zero comparator core has one transistor for each finger and
dummy (122 in all, 22 of them dummies) and 513 capacitors, where the schematic
core has 63 instances. steady10 at typ took 1516 s on it against 1288 s on
the schematic core, run side by side (``signoff sim``, old load), with the
same 45,900 accepted points, so each point costs 18% more. The zc_drift bench,
which solves about 40 operating points with gmin stepping, took 40 s a sample
on it against 13.5 s on the schematic core.

The drift bench's fine sweep went from 20 uV to 0.1 mV steps, which moved no
threshold of one sample by more than 0.04 mV and cut its time by 30%. The trim
at 27 C (design review R7) runs outside CI, by ``make drift-room``.

Load switched on after the calibration
--------------------------------------

With the load drawing from time zero, the output sagged through the 9.5 us of
calibration (steady10 at typ: 1.1646 V when ``run`` rose) and the converter
then ran 18 back-to-back pulses, 30,400 of the run's 45,900 accepted points,
before its first sleep zone. The steady benches now switch the load on at
12 us, after ``run`` has risen (11.5 us at every corner, because the logic
counts clock cycles), and take their figures after the first sleep zone as
before; rising keeps its load from time zero. With that, steady20 at the slow
corner at 3.3 V reached its first sleep zone at 14.6 us after 20 pulses, and
its 27 us record held 13 whole cycles where 3 are needed. Records at 3.3 V are
now 21 us for steady20 and 20 us for steady30 (at typ and fast the fourth charge start after the first sleep zone came at 18.3 to 18.5 us in steady20 and at 17.8 us in steady30); the 2.5 V runs, whose pulses
carry about half the charge, keep 27 and 31 us. rising at 3.3 V ends at 40 us
instead of 44 us: the output settled 17.6 us (typ) and 19.1 us (fast) after
``run`` rose at 11.5 us, and the figure needs 5 us of hold after that.

Slow corner: one stop for every steady run
------------------------------------------

In the CI run that followed (extracted core, load switched on at 12 us), all
four steady runs at the slow corner at 2.5 V stopped with "timestep too small"
at the same instant, 11.5918 us, in the first pulse after ``run`` rose. With
the load held off until 12 us the four decks are the same up to that point,
so one failed Newton iteration now takes all four with it, where before each
run stopped or passed on its own. The same deck cut at 13 us ran through that pulse
with any one change: the load on from time zero, ``reltol=5e-5``, or the
schematic core in place of the extracted one (ngspice on copies of the CI
run's deck). The rows they feed stay in
``signoff/pending``.

steady1 record after the load moved
-----------------------------------

In the same CI run steady1 at typ gave only two whole cycles in its 110 us
record, so ``efficiency_1ma_typ``, ``efficiency_1ma`` and
``controller_current`` had no value there. With no load through the
calibration the output recovered to its first sleep zone at 13.8 us, and that
sleep zone lasted 36.6 us at 1 mA; the next three charge starts came at 50.4,
70.5 and 90.5 us, 20 us apart, so the fourth, which closes the third cycle,
falls near 110.5 us, just after the record ended. The record is now 125 us.

Trim fault after the back-annotation
------------------------------------

In the same CI run the planted fault ``trim_finger_wrong_side`` was no longer
caught: its patch changed the schematic of the core, but every run now
simulates the core from its layout, which the patch left as drawn. The patch
now swaps the same two drain switches in ``layout/zc_core.py`` too, and the
fault redraws the core (``make -B layout``). On a patched copy with the core
redrawn, ``signoff sim signoff/ticos.toml zc_trim --corner slow,fast`` gave
``zc_monotonic`` 0 at both corners (steps of -6.3 and -9.8 mV), so the row
fails as the fault expects; the whole fault check has not been rerun.

Drift probe on the extracted core
---------------------------------

Magic numbers the extracted devices (X0, X1, ...), so the drift bench's probe
``xmia1`` named no device once the core was extracted. The bench now reads the
netlist it is given and probes the first transistor of ``zc_core`` with its
gate on ``inp`` and its drain on ``fa``, which is ``xmia1`` in the schematic
and one finger of the same unit in the extracted core.

Drift bench after the core split
--------------------------------

The zc_drift bench reads the mismatch draw of one pair unit at both
temperatures to make sure that it simulates the same part twice. When the core
moved into ``zc_core`` the device's path gained a level, so the probe named no
device and every run of the bench stopped with an ngspice error. The probe now
names ``xdut.xcore.xmia1``. At typ, 30 samples (``signoff sim``, schematic),
the bench gives 12.1 to 21.9 mV trimmed at -20 C and read at 100 C and 12.2 to
15.8 mV the other way round.

Calibration missed a comparator that woke up late
-------------------------------------------------

With the fault rule of the plan alone (a rail code or no change), a reset
released while avdd still ramps ended on code 3 with ``cal_fault`` low, because
the comparator started to work partway through the search. After the search the
logic now tests the found code one LSB below (``zout`` must be low) and two
LSBs above (``zout`` must be high), and a failed test gives mid-code and
``cal_fault``. To fit the checks in time, ``zout`` is sampled on the falling
clock edge, so the comparator settles for half a clock.

Up shifter leaker
-----------------

A single long PMOS leaker that holds the up shifter's output low with vddl
absent drew 1 uA while the input was high, and two diodes in series were too
weak to flip the latch at the slow corner. One diode with a feedback NMOS that
completes the flip draws 0.4 to 37 nA, and the output falls within 0.8 us of
vddl collapsing.

Delay unit
----------

The first on-time after a long idle was 73.6 ns and a repeat 80 ns, because the
switched mirrors' drain swings kicked the high-impedance reference diode. The
trip detectors now have their own switched long-channel bias, and the mirror
gate area is small, so a first and a repeated pulse agree within 0.3 ns. A weak
comparator tail at 2.5 V gave 100.6 ns against 95.5 ns at 3.3 V, which a
stronger tail and a smaller capacitor fixed.

Driver and control
------------------

The sense and chain delays alone gave almost no dead zone, so two loaded delay
stages were added on each side. ``damp`` pulsed high for about 1 ns between
one discharge and the next charge in the rising state. Four plain inverters on
the end of the discharge were too short, and long-channel inverters moved the
glitch to the other edge. The delay now ends in a NOR with the undelayed
discharge latch.

Comparators
-----------

- The peak comparator's cascode bias sat at 0.28 V because a 20 uA pull went
  into a weak PMOS diode. A diode from avdd with a 5 uA feed fixed it and also
  brought the wake-up from 24 ns to 9 ns.
- The zero comparator's pair ran in moderate inversion and gave 27.5 mV at
  mid-code. A larger W/L per unit of current brought it to 17 mV at typical.
- The zero comparator's first stage swung about 1.8 V, so its ramp delay was
  60 ns. A clamp and a triode NMOS that limits the first-stage gain brought it
  under 17 ns. A PMOS version of that resistor lost its drive at the slow
  corner and was replaced by an NMOS with its gate at avdd.
- With the low first-stage gain, one extra sink unit moved the threshold by
  15 mV. The common-source stage is now two copies of the load, every NMOS
  mirror uses the same finger width, and mid-code is centred with the sink
  ratio.
- Trim units of W 2u, L 0.4u mismatched enough to make the code 15 to 16 step
  non-monotonic in 5 of 30 samples at the slow corner. Units of W 8u, L 0.8u
  are monotonic in 30 of 30.
- The zero comparator drew 8.5 uA asleep after the select level was moved onto
  the bias rail, because the next inverter crowbarred. The select line got its
  own avdd buffer.

Trimmed threshold below vcal
----------------------------

The search keeps a bit while ``zout`` is low, so it ends on the largest code
whose threshold is below the 15 mV of vcal. The trimmed threshold sat 0 to
1 LSB low, 13.84 to 14.94 mV over 30 samples at three corners. A half finger,
steered by ``sel``, now sits on the input side during the search and on the
ground side in operation. The cal bench gives 14.33 to 15.53 mV with a mean
within 0.05 mV of 15 mV (``signoff sim``, cal, typ, slow and fast, 30 samples,
schematic).

Trim step grows with temperature
--------------------------------

A part trimmed at -20 C and read at 100 C reads anywhere from 8.1 mV to
23.3 mV over 90 samples at three corners (``zc_drift``), far wider than the
drift of the untrimmed threshold. With the typical process the mid-code
threshold moves from 16.0 mV to 19.2 mV over the range, but the trim step
grows from 0.58 mV to 1.46 mV (``zc_trim`` at -20 C and 100 C), so a part
whose code is far from mid-code drifts most. The trim units are twice as long
as the pair units. In a trial copy with units of the pair's length and the
same W/L, the step grew 1.45 times instead of 2.5 times, close to the ratio of
absolute temperatures, so the longer units are the cause. This is open, and
``zc_drift_hot`` stands in ``signoff/pending``.

KLU and the inductor's node
---------------------------

ngspice's KLU mode stopped the converter deck before its first step with "out
of memory". The deck set an initial condition on ``sw_l``, the node between
the current probe ``vil`` and the inductor. Only those two elements touch it,
both through their branch rows, so the node has no diagonal element, and KLU
cannot add one for the ``.ic``. The node is now left off the ``.ic`` line,
because ``vil`` holds it at ``sw``. With KLU the figures of steady10 matched the
Sparse run to 3 uV, 0.0001 points of efficiency and 0.002% of frequency, and
the run's time fell 4 to 13%, because factorisation and solve roughly halve.

Calibration clock at 4 MHz
--------------------------

A 4 MHz calibration clock would cut the calibration from about 9.2 us to
2.3 us, and with it the sag of the output and the recovery pulses that follow.
The logic changes the trim on a rising edge and samples ``zout`` on the next
falling edge, so at 4 MHz the zero comparator must decide within 125 ns. Row
``zc_decide`` measures the decision with half an LSB of overdrive. ``zc_block``
steps ``sel`` from the switch node at 1.2 V onto vcal, and the trim from code
15 to 16 and back, with vcal halfway between the two trip points. It takes the
last crossing of ``zout`` before the next step, because the trim fingers kick
the folded cascode as they switch.

The decision takes longer than 125 ns at every corner (``signoff sim``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Overdrive
     - onto vcal
     - 15 to 16
     - 16 to 15
   * - typ
     - 0.43 mV
     - 24 ns
     - 274 ns
     - 29 ns
   * - slow
     - 0.39 mV
     - 41 ns
     - 277 ns
     - 36 ns
   * - fast
     - 0.60 mV
     - 29 ns
     - 139 ns
     - 34 ns

The step up to code 16 is the slow one. The four trim level inverters whose
outputs rise take their high level from the comparator's 1 uA bias line
(``ib``), which droops by about 0.27 V and needs some 300 ns to recover. The
tail current follows it, and ``zout`` rises, falls and rises again before it
settles. The search itself never crosses the carry at half an LSB, but the
check above the found code does at 1 to 2 LSB. In a trial copy of the bench at
the slow corner, the step from 14 to 17 took 129 ns at 1.5 LSB and 143 ns at
1 LSB, and single-bit steps between 16 and 17 took 34 and 45 ns. The clock
therefore stays at 1 MHz, where the comparator has 500 ns, and ``zc_decide``
holds the decision to half the period of the clock in use, so a faster clock
must first bring it under its own half period. A level of their own for the
trim level inverters, one diode below avdd as the bias line is, would be the
first thing to try (``calibration_clock`` in ``signoff/pending``).

Wire loads and the trip comparators' tails
------------------------------------------

Many nets of the converter's schematic cells had no wire load, and some of
them swung far outside their rails in a pulse: the on-time units' trip
comparator tails (``tail_end``, ``tail_blank``) floated while ``start`` was
low and the channel charge of their long tail devices pulled them to about
-1 V as ``start`` rose, the 2 fF nodes behind them slewed at 30 V/ns, and
``zout_l``, the down shifter's input and the control block's stack nodes
overshot their rails. Every net of ctrl, driver, ec, pc, zc, ton,
lshift_down and the top level without a load now has one, with its length
and layer beside it (1 fF for a stack node, 2 to 5 fF for 20 to 50 um of
Metal1 inside a cell, 10 to 20 fF for 100 to 200 um of Metal2 between
blocks), and each trip comparator's tail has an NMOS keeper that holds it at
vss while ``start`` is low. The peak comparator's tail rises up to 0.5 V
above avdd when sw overshoots pvdd at the NMOS turn-off: it is the common
source of the sw-side gates and follows them one threshold down, within a
diode drop of the rail, so it was left. A copy of the steady10 deck at typ,
cut at 14.5 us and saving these nodes, showed them after ``run`` rose
(11.5 to 14.5 us, the recovery pulses): the trip comparators' tails -0.23 to
3.47 V, where they had reached -0.96 V, ``zout_l`` -0.16 to 1.31 V (it had
swung -0.41 to 1.61 V), the control block's ``nd_peak_x`` down to -0.40 V
and its damping chain up to 3.74 V, and the peak comparator's tail up to
3.82 V, each within 0.7 V of its rails. The same copy at the slow corner at
2.5 V kept them within 0.5 V of theirs (tails -0.31 to 2.65 V, ``zout_l``
-0.12 to 1.16 V). Every block row was met again at
typ, slow and fast with the loads (``signoff sim`` of the block, calibration
and model benches, extracted core); ``zc_decide`` at the slow corner moved
from 277 to 283 ns.

The loads do not make a pulse cheaper. One steady10 run at typ and one at
the slow corner at 2.5 V, before (the tree with KLU) and after the loads,
gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Record
     - Pulses
     - Accepted points
     - Rejected
     - Accepted points a pulse
     - Newton iterations an accepted point
   * - typ, before
     - 25 us
     - 17
     - 37,529
     - 29.7%
     - 2,208
     - 4.54
   * - typ, after
     - 24.5 us
     - 17
     - 37,733
     - 29.4%
     - 2,220
     - 4.49
   * - slow, 2.5 V, before
     - 25 us
     - 33
     - 74,800
     - 30.5%
     - 2,267
     - 4.43
   * - slow, 2.5 V, after
     - 21.5 us
     - 30
     - 65,872
     - 30.4%
     - 2,196
     - 4.39

Points a pulse are the record's accepted points over its pulses, calibration
and sleep zones included. The figures of the runs matched to 0.01 mV of
ripple and 0.02 points of efficiency. The step is held by the power stage's
own edges (sw and the gates slew at some volts a nanosecond into about 6 pF),
not by the nodes that the loads calm, so the cost stays where it was. The
slow run's points fell with its shorter record, not with the loads.

The step guard below 3 V stays. The stop it prevents (a Newton iterate that
diverges, at a time that moves with the order of the netlist) would take
three whole slow runs without it to rule out, at about 20 CPU minutes each,
and none was made (``step_guard`` in ``signoff/pending``).

Step guard keyed to the on-time trips
-------------------------------------

The step guard held every step under 0.6 ns through the whole of each charge
and discharge phase below 3 V. Three whole runs at the slow corner at 2.5 V
without it (the deck at 9ff057b with the guard's elements deleted, ``signoff
sim signoff/ticos.toml steady10 steady20 steady30 --corner slow -j 3``, three
runs beside the CI run's rising runs) all stopped with "timestep too small":
steady10 at 19.51 us, steady20 at 17.73 us and steady30 at 19.84 us, each
about 86 ns into a charge pulse, where the on-time unit's ramp crosses vref,
the same place as the stop traced in "Newton iterates hundreds of volts
outside the rails". So the guard stays, and it now acts only near that trip:
while ``pon`` or ``non`` is high and the ramp of its on-time unit is above
about 0.83 V, the last 25 ns or so of the phase. The same three runs with the
keyed guard (``signoff sim``, the deck of 8e2c857 but for comments)
ran whole with the figures of the CI run at 9ff057b to 0.003 mV of ripple and
0.006 points of efficiency:

.. list-table::
   :header-rows: 1

   * - Run, slow, 2.5 V
     - Accepted points, whole phases
     - Accepted points, keyed
     - Fewer
   * - steady10
     - 65,872
     - 62,748
     - 4.7%
   * - steady20
     - 75,249
     - 71,780
     - 4.6%
   * - steady30
     - 95,694
     - 91,205
     - 4.7%

The whole-phase counts are those of the CI run at 9ff057b. The points that
remain sit on the power stage's own edges, which the guard never set. In the
CI run at 8e2c857 every run at the slow corner at 2.5 V ran whole with the
keyed guard, rising's 201 pulses among them (381,607 accepted points, where
the guard over whole phases took 401,162).

Every converter bench back in CI
--------------------------------

steady1, steady10, steady20, steady30 and rising run in CI again at typ, slow
and fast, with steady1 and steady20 once more at the slow corner at 3.3 V for
the efficiency rows. The levers tried, each on copies of the converter decks
run by ``signoff sim``, one thread a run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - What it gave
   * - KLU, with ``sw_l`` off the ``.ic`` line ("KLU and the inductor's node")
     - 4 to 13% less time a run, the same figures
   * - No duplicate runs: steady1 and steady20 once at typ and fast, where the
       efficiency rows now hold at the corner's own 3.3 V
     - four runs fewer, about 40 CPU minutes
   * - steady10 records from its charge starts (24.5 us at typ, 21.5 us at the
       slow corner at 2.5 V)
     - 2% of the points at typ and 14% at the slow corner at 2.5 V
   * - A calibration clock of 4 MHz ("Calibration clock at 4 MHz")
     - not adopted: the zero comparator decides in 283 ns at the slow corner
       with the wire loads, where 4 MHz leaves it 125 ns
   * - Wire loads on every net and keepers on the trip comparators' tails
       ("Wire loads and the trip comparators' tails")
     - the same points a pulse
   * - ngspice options
     - none that helps: ``itl4`` below 100 is raised to 100, ``num_threads=2``
       cuts a run's wall time 1.43 times for 48% more CPU, and looser
       tolerances stop the runs ("Converter runs that stop at the slow corner")
   * - Every steady record from the charge starts of the CI run at 0554e3f:
       one cycle after the third whole cycle past the first sleep zone
     - 9 to 38% of the points at the slow corner at 2.5 V, 10% for steady30
       at typ (the table below)
   * - A step guard keyed to the on-time trips ("Step guard keyed to the
       on-time trips")
     - 4.7% of the points at the slow corner at 2.5 V

The records that followed the CI run at 0554e3f (``signoff sim`` of each deck
at the slow corner, and at typ for steady30; the figures and the charge starts
of the window were those of the longer runs):

.. list-table::
   :header-rows: 1

   * - Run
     - Record before
     - Record now
     - Accepted points before
     - Accepted points now
   * - steady1, slow, 2.5 V
     - 125 us
     - 80 us
     - 83,585
     - 69,488
   * - steady20, slow, 2.5 V
     - 21 us
     - 19.5 us
     - 82,568
     - 75,249
   * - steady30, slow, 2.5 V
     - 31 us
     - 21.3 us
     - 154,986
     - 95,694
   * - steady30, typ
     - 20 us
     - 18.6 us
     - 46,358
     - 41,795

steady1's record at 3.3 V grew from 125 to 131 us, because its third whole
cycle past the first sleep zone ended later than the old record at typ and
fast, and steady20's at 3.3 V fell from 21 to 20 us.

The CI run at 8e2c857 (``.ci/run`` on a clean clone, all eight cores, the
last run of the CI at 9ff057b beside it for its first 40 minutes) judged
every converter row at every corner and met each. Its converter runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Record
     - Pulses
     - Accepted points
     - Points a pulse
     - Iterations a point
     - Minutes
   * - steady1
     - typ
     - 131.0 us
     - 17
     - 48,530
     - 2,855
     - 3.95
     - 10.5
   * - steady1
     - slow
     - 80.0 us
     - 28
     - 66,520
     - 2,376
     - 4.22
     - 16.0
   * - steady1
     - slow_vdd_3.3
     - 131.0 us
     - 23
     - 60,557
     - 2,633
     - 4.12
     - 14.8
   * - steady1
     - fast
     - 131.0 us
     - 17
     - 46,233
     - 2,720
     - 3.88
     - 10.5
   * - steady10
     - typ
     - 24.7 us
     - 17
     - 37,753
     - 2,221
     - 4.49
     - 9.6
   * - steady10
     - slow
     - 21.5 us
     - 30
     - 62,748
     - 2,092
     - 4.44
     - 16.0
   * - steady10
     - fast
     - 24.7 us
     - 18
     - 35,519
     - 1,973
     - 4.44
     - 8.7
   * - steady20
     - typ
     - 20.0 us
     - 18
     - 39,113
     - 2,173
     - 4.53
     - 10.5
   * - steady20
     - slow
     - 19.5 us
     - 34
     - 71,780
     - 2,111
     - 4.46
     - 17.8
   * - steady20
     - slow_vdd_3.3
     - 20.0 us
     - 25
     - 52,720
     - 2,109
     - 4.60
     - 14.1
   * - steady20
     - fast
     - 20.0 us
     - 19
     - 38,351
     - 2,018
     - 4.50
     - 10.2
   * - steady30
     - typ
     - 18.6 us
     - 20
     - 41,794
     - 2,090
     - 4.55
     - 10.6
   * - steady30
     - slow
     - 21.3 us
     - 45
     - 91,205
     - 2,027
     - 4.48
     - 23.4
   * - steady30
     - fast
     - 18.6 us
     - 21
     - 40,031
     - 1,906
     - 4.51
     - 9.9
   * - rising
     - typ
     - 40.0 us
     - 93
     - 172,108
     - 1,851
     - 4.65
     - 40.3
   * - rising
     - slow
     - 46.0 us
     - 201
     - 381,607
     - 1,899
     - 4.53
     - 89.1
   * - rising
     - fast
     - 40.0 us
     - 98
     - 167,539
     - 1,710
     - 4.62
     - 39.9

Minutes are ngspice's analysis time of each run, which counts elapsed time
and is about its CPU time when the run has a core to itself; up to nine runs
shared the eight cores in the first 40 minutes. Pulses are the charge starts
over the whole record. Points a pulse, calibration and sleep zones included,
are 1,700 to 2,900 (steady1, with its long sleep zones, is highest), with
about 4.5 Newton iterations an accepted point, as before the levers: the
points sit on the power stage's own edges, which none of the levers moved.
Only fewer and shorter runs, and the keyed guard, cut the time.

The 17 converter runs' analysis times add up to 352.0 minutes, 169.3 of them
in rising's three, and the CPU time summed over every simulation was 395.7
minutes (the analysis times of every run add up to 421.3, more than the CPU
time, because runs waited for a core at the start). The rising run at the
slow corner at 2.5 V, 201 back-to-back pulses from the 1.0 V precharge, took
89.1 minutes, with other runs beside it for its first 42 minutes and alone
for the last 48. It started 25 minutes in, because signoff queues runs in the
order of the locked rows, and it decides the wall time of 116 minutes. Its
pulses took 381,607 accepted points, where the CI at 9ff057b, with the guard
over whole phases, took 401,162 (5.1% more). That CI took 435.2 CPU minutes
and 124 minutes of wall time, with rising at the slow corner at 96.5 minutes
and up to four runs of other work beside it in its last hour.

Both stay over what CI aims at, 200 CPU minutes and 60 minutes on eight cores
(``cpu_time`` and ``ci_wall_time`` in ``signoff/pending``). CI has not been
run held to two cores: 395.7 CPU minutes need at least 198 minutes of wall
time there, over the 120 allowed. A 4 MHz calibration clock would cut each
steady run's calibration and recovery but not rising's pulses, which the
charge of the filter from 1.0 V sets.

CI past 120 minutes: the slow corner's rising record
----------------------------------------------------

A ``.ci/run`` of the tree at 9860d5b on a clean clone, all eight cores, with
``startup`` moved to the head of the lock's rows, did not end within CI's 120
minutes. rising took 66.4 minutes at typ and 66.3 at fast beside seven other
runs, and at the slow corner (about 200 back-to-back pulses at 2.5 V) it had
not ended after 127 minutes, with the other CI runs beside it for its first
70. The steady runs took 1.4 times what they take alone, because eight PSP
runs share the memory bandwidth. The CI at 8e2c857 had the same run at 89.1
minutes, 48 of them alone: it is too long for CI wherever it is queued.

Cause: one record, the charge of the filter from 1.0 V at the slow corner's
2.5 V, is longer than CI's time, and none of the levers of "Every converter
bench back in CI" shortens it.

Fix: the slow corner's start is judged in CI on the model (``model_start``,
row ``startup_model``), with its parameters from block runs at that corner,
and the model's rising state is compared with the transistors' at typ and
fast from the same CI run (``make compare``, doc/model.rst). The transistor
run at the slow corner moved to ``make corners``, which doc/corners.rst
records. rising's load now comes on with the rising state, from the 1.0 V
precharge, so its record holds the start at 10 mA as the row states it.

The CI run at c1e541d on a clean clone, all eight cores, took 47.5 minutes
of wall time and 337.0 CPU minutes, and the one at 44955fe, with the same
figures, 41.0 minutes and 297.6 CPU minutes. In both, rising at typ (44.4 and
38.6 minutes of analysis) and at fast (43.2 and 37.2) started first and
decided the wall time; the 13 steady runs, the 93 calibration runs and the
rest fitted on the other six cores in that time. The model's start at the
three corners took 3.8 minutes in all.
