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
through every pulse, at about twice the CPU time of a free step. The time of
each run is printed by CI.
