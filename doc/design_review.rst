Design review
=============

Before any design work the plan went through a design review that worked
concrete cases through it by hand and kept only the faults it could show. A
second reading of the plan added three more cases (S1 to S3).
The table keeps each failing case, its severity, the fix and the test or run
that covers it now. Where a case is not covered yet, the reason is given and
the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The peak and zero comparators start each phase in the state that ends
       it, so an edge-read comparator ends the charge as it starts, and the
       discharge ends at once with the current left in the body diode.
     - high
     - Blanking taps from the delay units (``tblank``, about 24 ns), longer
       than each comparator's recovery and shorter than the earliest
       crossing, then level reading in ``ctrl``.
     - Rows ``pc_recovery`` (2.1 V to 40 mV) and ``zc_recovery`` (3.2 V to
       -45 mV) against ``ton_blanking`` at every corner, ``ctrl_sequence``
       for the level reads, and ``efficiency_1ma`` on the converter.
   * - R2
     - A rising state with a fixed discharge slot runs away below about 0.7 V
       of output.
     - high
     - No fixed slot. A charge never starts before the zero comparator has
       ended the discharge. In the rising state that is continuous
       conduction with the trough set by the zero comparator (E1), not a
       start from zero current.
     - ``ctrl_sequence`` checks that no charge starts before the discharge
       ends. The ``rising`` bench (10 mA from 1.0 V) runs the rising state.
       ``make start-from-zero`` (``crossings/start_from_zero.toml``, fast
       corner, extracted core, peak inductor current printed, at most 300 mA
       as a row of the project's own) ended in SIGNOFF PASS at 440742b: the
       current peaked at 283.8 mA, and the output settled within 2% of 1.2 V
       96.0 us after ``run`` rose.
       The soft start from 0 V on the model (``model`` bench, typ) peaks at
       206 mA and settles within 2% at 107.5 us.
   * - R3
     - A failed calibration still asserts ``run`` with a rail code, which
       reverses current or wastes efficiency.
     - high
     - A search that ends on a rail, sees no change, or whose code does not
       hold one LSB below and two LSBs above sets mid-code, raises
       ``cal_fault`` and still starts.
     - Benches ``cal_open_vcal``, ``cal_no_ibias`` and ``cal_avdd_ramp`` with
       rows on ``cal_fault``, ``trim_code`` and ``run_high`` at every corner.
       The logic bench (``make logic``, row ``logic_bench``) runs both rails,
       stuck comparators and each check failing alone and together, and the
       planted fault ``sar_wrong_decision`` fails it.
   * - R4
     - Fingers added to one side give a one-sided logarithmic range and a
       residual near the whole window at 100 C.
     - high
     - Five binary fingers steered from one side of the pair to the other.
       A half finger, steered by ``sel``, sits on the input side during the
       search and on the ground side in operation, so the residual is centred
       within half an LSB.
     - ``zc_trim`` at slow and fast (every code, monotonic, largest step,
       both ends of the range), and ``cal`` with 30 samples at three corners
       with rows ``zc_centre`` (every sample within 0.8 mV of 15 mV) and
       ``zc_centre_mean``. The planted fault ``trim_finger_wrong_side``
       fails ``zc_monotonic``. Run with ``signoff sim`` on the schematic:
       trimmed thresholds 14.33 to 15.53 mV, centring mean -0.05 to 0.00 mV.
   * - R5
     - A starved inverter tripping at avdd/2 gives 68 ns at 2.5 V for 90 ns at
       3.3 V, and 30 mA fails at the slow corner.
     - medium
     - Starved current from the bias, PMOS capacitors in inversion, trip
       level from vref.
     - Row ``ton_ontime`` at every corner and at 2.5 V and 3.3 V each, and
       ``vout_mean_30ma`` at the slow corner.
   * - R6
     - The zero comparator's lead before zero current is about 36 ns at the
       slow corner, while the comparator, logic and driver are slowest there.
     - medium
     - The path from ``zout`` to the NMOS gate is designed for the slow
       corner.
     - Row ``zero_to_gate_off`` (ctrl and driver) and ``zc_delay`` at every
       corner. The converter benches print ``nmos_off_ma``, the inductor
       current at each NMOS turn-off: 31 to 49 mA in the steady runs at the
       three corners (schematic), which the body diode then carries.
   * - R7
     - The trimmed threshold follows kT/q, and CI trims and measures at one
       temperature.
     - medium
     - The datasheet states the drift and the condition for a new reset.
     - ``make drift-room`` (``crossings/zc_drift_room.toml``, the
       ``zc_drift`` bench with its ``room`` argument) trims each sample at
       27 C and reads the same code at -20 C and 100 C: 30 samples at each of
       typ, slow and fast, on the extracted zero comparator core. Read at
       -20 C: 13.35 to 15.85 mV typ, 13.45 to 15.55 slow, 13.35 to 16.45 fast.
       Read at 100 C: 12.45 to 17.35 mV typ, 13.25 to 18.25 slow, 11.96 to
       17.35 fast. All 180 reads stay within 11 to 19 mV, and signoff ends in
       SIGNOFF PASS. The same bench without ``room`` trims at one end and
       reads at the other (S3). ``doc/datasheet.rst`` states the drift and
       the rule for a new reset release in its section on temperature.
   * - R8
     - CI time does not close, partly because the switch node rings through
       the sleep zone.
     - medium
     - A damping switch from sw to vout, on whenever no phase is active.
       Faults aimed at short block benches.
     - Row ``sleep_ring``. The ring is damped. Every converter bench runs in
       CI at each corner its rows name (D8), and ``.ci/run`` prints the
       budget of ``.ci/budget`` against the time each bench spent, the CPU
       time summed over every simulation and the wall time: 297.6 CPU
       minutes and 41.0 minutes of wall time in the CI run at 44955fe on
       eight cores, within the 60 minutes aimed at there and over the 200
       CPU minutes (``cpu_time``); CI has not been run on two cores
       (``ci_wall_time``).
   * - R9
     - The charge per pulse in the plan's table was wrong (23 nC at 3.3 V).
     - low
     - Table recomputed.
     - ``fsw_khz`` printed by ``steady10``: 500 kHz at typical, so a pulse
       carries 20 nC against the table's 23 nC. Row ``model_agreement``
       (``model`` bench, typ): the model gives 493.3 kHz at 10 mA against
       499.1 kHz on transistors, 1.17% apart.
   * - S1
     - If vddl is taken from vout, the converter can never start from 0 V.
     - high
     - The port table and the datasheet require vddl, clk and rst_n to be
       valid before reset release and independent of vout.
     - Stated in the README's port table. No simulation, because the case
       follows from the shifters' required behaviour (``lshift_vddl_down``).
   * - S2
     - After a failed calibration the converter can lock with the NMOS on,
       because only ``zout`` ends a discharge.
     - high
     - With ``cal_fault`` high, ``ctrl`` turns the NMOS off at the blanking
       tap and ends the discharge phase at the 90 ns tap.
     - ``ctrl_sequence`` checks the fault-mode sequence on the control
       block alone. ``make fault-mode-start`` runs the whole converter from
       0 V with ``zout`` stuck low at the fast corner, on a copy of the top
       level generated by ``benches/fault_mode_deck.py``, with rows for
       ``cal_fault`` high, the 300 mA peak and the output within 2% at the
       end. Its first run, at 07a023f, had not ended after 174 CPU minutes
       when this table was written. Listed as ``fault_mode_start``.
   * - S3
     - The trim scales with absolute temperature while a Vth mismatch does
       not, so a part trimmed at one end of the range leaves the 4 mV window
       at the other, and the cal bench cannot see it.
     - medium
     - Not decided yet. Retrimming by at most one code against vcal in the
       sleep zones is one way. Trim units of the pair's own length, so that
       the step follows the pair over temperature, is another.
     - Rows ``zc_drift_hot`` and ``zc_drift_cold`` (bench ``zc_drift``, 30
       samples at typ, slow and fast, ``signoff sim``, schematic). Trimmed at
       100 C and read at -20 C, every sample is inside (11.9 to 17.5 mV).
       Trimmed at -20 C and read at 100 C, 17 of 90 are outside (8.1 to
       23.3 mV), so ``zc_drift_hot`` stands in ``signoff/pending``. Moving
       the core into its own cell moved every mismatch draw. In the last CI run, on the
       extracted core at typ (30 samples), trimmed at -20 C it reads 10.75 to
       21.55 mV at 100 C, so ``zc_drift_hot`` stays open; ``zc_drift_cold``
       is met. A trial copy with trim units of the pair's length cut the
       step's growth from 2.5 to 1.45 times over the range, but the mid-code
       threshold itself moves from 16.0 to 19.2 mV, so shorter units alone
       would leave under 1 mV of margin at 100 C (``doc/failures.rst``). A
       threshold that does not drift, or a retrim in the sleep zones, is
       needed, and neither is started. A trim at 27 C holds inside the window
       at both ends (R7).

Review of the landed design
---------------------------

Once the specification was first built, the landed tree was read again, this
time as a designer reads a circuit at a design review, and the worst cases
were run on the whole converter at the typical corner. D1 to D5 are not
built yet and D7 only in part, and they stand in ``signoff/pending`` under
the names given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Without the bias current the search raises ``cal_fault`` and still
       releases ``run``, and an unbiased converter never ends a charge (vout
       3.09 V and rising at 25 us in the review run).
     - high
     - R3 amended: ``run`` stays low without bias, and a maximum on-time
       that does not depend on it.
     - Not built (``no_bias_start``). The rows ``cal_run_no_ibias`` still
       ask for ``run`` high.
   * - D2
     - The fault-mode discharge is a fixed slot, so from 0 V the current
       ratchets up as in R2.
     - high
     - A discharge that ends near zero current.
     - Not built (``fault_mode_discharge``, ``fault_mode_start``).
   * - D3
     - At each PMOS turn-off sw falls to -1.50 V and ng to -0.42 V, so the
       power PMOS sees 4.1 V from gate to drain.
     - high
     - Hold ng at ground and keep every hv device within its gate voltage
       maximum.
     - Not built (``sw_undershoot``). The port tables give sw's measured
       range, and the datasheet's Ports section states the PMOS's 4.18 V
       gate to drain as open.
   * - D4
     - The logic's bridges drive the shifters from a parameter, so a run
       with vddl missing (S1) shows nothing.
     - medium
     - The kit's standard cells on the vddl node between the bridges and
       the shifters.
     - Not built (``vddl_missing``).
   * - D5
     - The trim DAC's rows run without mismatch.
     - medium
     - ``zc_trim`` with 30 fixed-seed samples at slow and fast.
     - Not built (``trim_mismatch``).
   * - D6
     - Nets of the converter's cells had no wire load, and some left their
       rails: the on-time units' trip comparator tails floated and reached
       -0.96 V, ``zout_l`` swung from -0.41 to 1.61 V on the 1.2 V domain.
     - medium
     - An estimated load with its length and layer on every net, and a
       keeper on each trip comparator's tail.
     - Every block bench at typ, slow and fast and steady10 at typ and slow
       with the loads (``doc/failures.rst``, "Wire loads and the trip
       comparators' tails"), then the CI run. A probe copy of steady10 at typ
       put every one of those nodes within 0.7 V of its rails.
   * - D7
     - The calibration holds the power stage off for 9.2 us after a reset
       release, so a release under load lets vout sag (1.177 V at 20 mA in
       the review run), and at 30 mA it would leave the 2% band.
     - medium
     - A faster calibration clock, which first needs the zero comparator
       to decide within its half period.
     - Row ``zc_decide`` (at most 500 ns, half the 1 MHz clock in use) on
       ``zc_block`` at every corner: 283 ns at slow, so the clock stays at
       1 MHz. Not built: no reset bench under 30 mA (``reset_under_load``,
       ``calibration_clock``).
   * - D8
     - Seven binding converter rows and ``startup`` were judged only outside
       CI, so a change that missed them could still land.
     - high
     - Every converter bench back in ``signoff/ticos.toml`` at each corner
       its rows name, on cheaper runs (KLU, shorter records, no duplicate
       runs at typ and fast, a step guard keyed to the on-time trips).
     - The CI run at 44955fe in the README, which judges every converter row
       at each corner it names and meets each, with the slow corner's start
       on the model (E2). Its 297.6 CPU minutes stay over the 200 aimed at
       (``cpu_time``); its 41.0 minutes of wall time on eight cores are
       within the 60 aimed at, and CI has not been run on two cores
       (``ci_wall_time``).

Review after CI stopped landing
-------------------------------

Nothing landed after 9860d5b, because ``.ci/run`` ran past CI's 120 minutes.
The landed tree was run through ``.ci/run`` on a clean clone on all eight
cores, and its converter records were read again. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The rising state does not start each pulse from zero current, as R2's
       fix and the README said: at typ, from 1.03 to 1.17 V, each pulse ran
       from a trough of 27 to 30 mA to a peak of 196 to 212 mA. The zero
       comparator fires near 60 mA, the NMOS turns off near 40 mA, and the
       next charge starts at once. The trough follows the comparator's
       threshold, not the last pulse, so the current cannot ratchet, but a
       threshold that drifts high raises trough and peak.
     - medium
     - The README, the datasheet and R2 state the rising state as continuous
       conduction with its trough set by the zero comparator. The rising
       bench and ``model_start`` print the peak and trough; a row of the
       project's own bounds the current.
     - Rows ``rising_current`` (``rising.il_peak_ma``, at most 300 mA, typ
       and fast) and ``model_start_current`` (the model, every corner). In
       the CI run at 44955fe the rising state at typ ran from a trough of
       26.6 to 31.3 mA to a peak of 213.8 mA, and at fast from 18.4 to
       23.3 mA to 207.6 mA; the model peaked at 223.4 mA at fast and 118.5 mA
       at slow. The README's Operation section, the datasheet's introduction
       and R2 above now say so.
   * - E2
     - The rising run at the slow corner (about 200 back-to-back pulses at
       2.5 V) takes about 90 minutes alone and longer beside other runs, and
       signoff started it late, so CI could not land within 120 minutes.
     - high
     - ``startup`` first in the lock, at typ and fast on transistors;
       ``startup_model`` on the model at every corner; the slow corner's
       transistor start in ``make corners``; ``function`` on steady30, so
       steady20 leaves the slow corner at 2.5 V; the project's rows ordered
       longest first.
     - The CI run at 44955fe (``.ci/run`` on a clean clone, eight cores):
       41.0 minutes of wall time, decided by rising at typ (38.6 minutes,
       started first; 47.5 and 44.4 in the run at c1e541d before it), with ``startup`` met at typ and fast (16.6 and
       18.0 us) and ``startup_model`` at every corner (28.7 us at slow).
       The transistor run at the slow corner is in ``make corners`` and
       ``doc/corners.rst``. On two cores CI has not been run
       (``ci_wall_time``).
   * - E3
     - The model judged the slow corner's start but had been compared with
       the transistors on the switching frequency at 10 mA only.
     - medium
     - Compare its settling time, trough and peak with the transistors'
       rising runs at typ and fast from the same CI run, and its undershoot
       with a transistor step at typ (``model/compare.py``, ``make compare``,
       ``make load-step``).
     - doc/model.rst, "Against the transistors", and the datasheet. In the
       CI run at 44955fe (``make compare``) the model's settling time was
       within 3.3% at typ and 9.1% at fast and its peak and trough currents
       within 8.5%; its undershoot at the transistor step's phase
       (``make load-step``, transistors at 215428e) was 10.5% below the
       transistors'. At the slow corner the transistor run of ``make
       corners`` and the model agree within 11% (doc/corners.rst). The model
       was not changed.

