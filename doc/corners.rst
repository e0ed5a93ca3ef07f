Corner crossings
================

The locked corners tie process, supply, temperature and passives together. The
slow corner is ss at 2.5 V and -20 C with wcs passives, and the fast corner is
ff at 3.3 V and 100 C with bcs passives. The specification's ranges also allow
the other pairings, so every block bench is run once more at four crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - vddl
   * - ``ss_wcs_3v3``
     - ss
     - 3.3 V
     - -20 C
     - wcs
     - 1.08 V
   * - ``ff_bcs_2v5``
     - ff
     - 2.5 V
     - 100 C
     - bcs
     - 1.32 V
   * - ``ss_bcs_2v5``
     - ss
     - 2.5 V
     - -20 C
     - bcs
     - 1.08 V
   * - ``ff_wcs_3v3``
     - ff
     - 3.3 V
     - 100 C
     - wcs
     - 1.32 V

The first two are slow and cold at the high supply, and fast and hot at the low
supply. The last two set the passives against the transistors.

Running the crossings
---------------------

``make crossings`` runs ``signoff run crossings/crossings.toml -j 2`` and prints
its table. CI does not run it, because CI takes only the configurations at the
top level of ``signoff/``. The block benches and their rows live in
``signoff/include/blocks.toml``, which both ``signoff/ticos.toml`` and the
crossing configuration include, so a row is written once and judged in both.
The benches are ton_block, ctrl_block, driver_block, power_block, ec_block,
pc_block, zc_block, zc_trim, lshift and cal, each at one nominal sample.

A few block rows name the locked corners, and signoff refuses a row whose
corner the configuration does not have, so these rows stay in
``signoff/ticos.toml``. We handle them as follows:

- ``zc_lsb`` and ``zc_monotonic`` are judged at both ends of the temperature
  range. Every crossing lies at one end, so the crossing configuration holds
  them, with the same limits, at all four crossings.
- ``zc_range_low`` and ``zc_range_high`` are judged at -20 C, where the range
  is short. The crossing configuration holds them at the two ss crossings.
- ``gate_drive_energy``, ``rp``, ``rn`` and ``ec_current`` state their
  limits at the typical corner alone, so they have no crossing. Their benches
  still print the figures, which are listed below for reference. The
  30-sample rows ``ec_offset`` and ``pc_threshold_mismatch`` are held at the
  three locked corners, and no mismatch is run at the crossings.

Results
-------

Every figure below comes from ``make crossings`` on the schematic netlists with
their estimated wire loads and the zero comparator's core from its extracted
layout, one nominal sample (no mismatch) at each crossing. The run ended in
SIGNOFF PASS, with all 37 items met, so no block was changed and nothing from
it stands in ``signoff/pending``. An earlier run on the schematic core also
met all 37, and only the zero comparator's rows differ between the two. The ton rows are run at
2.5 V and 3.3 V at each crossing, as at the locked corners, and their cells
give both ends. A row held only at the cold crossings reads "not held" at the
hot ones.

.. list-table::
   :header-rows: 1
   :widths: 20 16 13 13 13 13 8

   * - Row
     - Limit
     - ``ss_wcs_3v3``
     - ``ff_bcs_2v5``
     - ``ss_bcs_2v5``
     - ``ff_wcs_3v3``
     - Result
   * - ``ton_ontime``
     - 76.5 to 103.5 ns
     - 86.6 to 90.3
     - 88.7 to 92.2
     - 86.6 to 90.3
     - 88.7 to 92.2
     - met
   * - ``ton_blanking``
     - 18 to 32 ns
     - 23.6 to 27.0
     - 24.1 to 26.9
     - 23.6 to 27.0
     - 24.1 to 26.9
     - met
   * - ``ton_reset``
     - at most 5 ns
     - 1.04
     - 1.15
     - 1.26
     - 0.95
     - met
   * - ``ton_idle``
     - at most 1.1 uA
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - met
   * - ``ctrl_sequence``
     - exactly 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``ctrl_damp_order``
     - at least 0 ns
     - 0.13
     - 0.15
     - 0.17
     - 0.11
     - met
   * - ``zero_to_gate_off``
     - at most 15 ns
     - 2.56
     - 3.15
     - 2.99
     - 2.73
     - met
   * - ``dead_time_pn``
     - 4 to 8 ns
     - 5.83
     - 7.49
     - 7.63
     - 5.57
     - met
   * - ``dead_time_np``
     - 4 to 8 ns
     - 5.65
     - 7.50
     - 7.40
     - 5.61
     - met
   * - ``sleep_ring``
     - at most 100 ns
     - 19.1
     - 33.1
     - 34.0
     - 17.2
     - met
   * - ``ec_delay``
     - at most 300 ns
     - 176
     - 174
     - 175
     - 177
     - met
   * - ``pc_threshold``
     - 40 to 100 mV
     - 60.1
     - 79.9
     - 59.9
     - 79.7
     - met
   * - ``pc_delay``
     - at most 20 ns
     - 8.91
     - 6.87
     - 5.13
     - 10.5
     - met
   * - ``pc_recovery``
     - at most 20 ns
     - 8.87
     - 8.46
     - 9.82
     - 8.57
     - met
   * - ``pc_wake``
     - at most 20 ns
     - 10.0
     - 10.7
     - 11.9
     - 11.6
     - met
   * - ``pc_awake``
     - at most 300 uA
     - 133
     - 139
     - 128
     - 143
     - met
   * - ``pc_asleep``
     - at most 2 uA
     - 1.03
     - 1.02
     - 1.01
     - 1.04
     - met
   * - ``zc_delay``
     - at most 20 ns
     - 15.8
     - 15.9
     - 14.9
     - 17.8
     - met
   * - ``zc_recovery``
     - at most 25 ns
     - 11.7
     - 21.8
     - 14.6
     - 7.91
     - met
   * - ``zc_threshold_mid``
     - 10 to 24 mV
     - 15.7
     - 19.1
     - 15.5
     - 19.9
     - met
   * - ``zc_awake``
     - at most 300 uA
     - 138
     - 156
     - 132
     - 158
     - met
   * - ``zc_asleep``
     - at most 2 uA
     - 0.95
     - 0.96
     - 0.97
     - 0.94
     - met
   * - ``cal_time``
     - at most 15 us
     - 9.20
     - 9.20
     - 9.20
     - 9.20
     - met
   * - ``cal_sel_before_run``
     - at least 500 ns
     - 997
     - 996
     - 996
     - 997
     - met
   * - ``cal_done``
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - ``lshift_up_rise``
     - at most 20 ns
     - 0.93
     - 0.45
     - 0.84
     - 0.48
     - met
   * - ``lshift_up_fall``
     - at most 20 ns
     - 3.56
     - 4.25
     - 4.40
     - 3.20
     - met
   * - ``lshift_dn_rise``
     - at most 20 ns
     - 0.48
     - 0.32
     - 0.50
     - 0.30
     - met
   * - ``lshift_dn_fall``
     - at most 20 ns
     - 0.20
     - 0.26
     - 0.27
     - 0.19
     - met
   * - ``lshift_vddl_down``
     - at most 0.1 V
     - 3.1e-12
     - 1.6e-07
     - 2.3e-12
     - 1.7e-07
     - met
   * - ``lshift_powerup``
     - at most 1 V
     - 0.41
     - 0.61
     - 0.39
     - 0.64
     - met
   * - ``lshift_leak``
     - at most 100 nA
     - 21.5
     - 1.44
     - 0.38
     - 37.2
     - met
   * - ``lshift_off``
     - at most 2 us
     - 0.41
     - 0.59
     - 0.79
     - 0.47
     - met
   * - ``zc_lsb``
     - at most 2 mV
     - 0.90
     - 1.40
     - 0.90
     - 1.40
     - met
   * - ``zc_monotonic``
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - ``zc_range_low``
     - at most 7 mV
     - 3.55
     - not held
     - 3.35
     - not held
     - met
   * - ``zc_range_high``
     - at least 23 mV
     - 28.4
     - not held
     - 28.0
     - not held
     - met

No block contains a kit resistor or capacitor. The timing capacitors are MOS
devices and the wire loads are fixed capacitors, so the res and cap corners
change no device in these benches. For that reason ``ss_bcs_2v5`` repeats the
slow corner's figures exactly and ``ff_wcs_3v3`` the fast corner's, and only
``ss_wcs_3v3`` and ``ff_bcs_2v5`` are new conditions. The passive crossings will
start to count once a kit resistor or MIM capacitor is used, or once the wire
loads come from an extraction at the cap corner.

Against the slow and fast corners, five figures get worse at a new crossing,
none of them past its limit:

- ``zc_recovery`` is 21.8 ns at ``ff_bcs_2v5`` (14.6 ns at the slow corner,
  16.6 ns there on the schematic core). The blanking tap at that crossing is
  26.9 ns, which leaves about 5 ns.
- ``zero_to_gate_off`` is 3.15 ns at ``ff_bcs_2v5`` (2.99 ns).
- ``dead_time_np`` is 7.50 ns at ``ff_bcs_2v5`` (7.40 ns), 0.5 ns inside its
  limit.
- ``lshift_up_rise`` is 0.93 ns at ``ss_wcs_3v3`` (0.84 ns).
- ``zc_range_low`` is 3.55 mV at ``ss_wcs_3v3`` (3.35 mV).

The figures of the rows that are held at typical alone, printed by the same
run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit at typical
     - ``ss_wcs_3v3``
     - ``ff_bcs_2v5``
     - ``ss_bcs_2v5``
     - ``ff_wcs_3v3``
   * - ``rp_ohm``
     - 0.35 to 0.5
     - 0.49
     - 0.46
     - 0.56
     - 0.36
   * - ``rn_ohm``
     - 0.2 to 0.3
     - 0.22
     - 0.35
     - 0.26
     - 0.29
   * - ``drive_nj``
     - at most 0.55
     - 0.37
     - 0.22
     - 0.20
     - 0.40
   * - ``ec_current_ua``
     - at most 8
     - 6.08
     - 6.03
     - 5.98
     - 6.12

Rp reaches 0.56 ohm at ``ss_bcs_2v5``, as at the slow corner, and Rn reaches
0.35 ohm at ``ff_bcs_2v5``, where 2.5 V of gate drive meets the hot channel.
Both rows are set at 3.3 V drive and typical process, so neither is judged
here. Their effect on efficiency would show in the converter rows, and the
converter is not run at the crossings.

The ctrl_block operating point fails to converge at every crossing, as it does
at the typical corner, and ngspice continues from a transient operating point.
The scripted sequence still finds no wrong output.

The run took 572 s of wall time on two cores that it shared with one other
simulation. The earlier run on the schematic core took 12.4 minutes of CPU
time (726 s of ngspice analysis, of which ctrl_block takes 219 s and zc_trim
210 s).

The rising state at the slow corner on transistors
--------------------------------------------------

``make corners`` runs the converter benches at every corner their rows name,
as CI does, and then ``signoff sim signoff/ticos.toml rising --corner slow``:
10 mA from the 1.0 V precharge at ss, 2.5 V and -20 C, about 190
back-to-back pulses, a record too long for CI. CI judges that corner's start
on the model (``startup_model``, the ``model_start`` bench). The last run of
it was ``signoff sim signoff/ticos.toml rising --corner slow`` at 215428e,
whose rising deck, cells and figures are those of c1e541d (zero comparator
core extracted, the rest schematic). ``startup`` would be met there: 26.8 us
against 100 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, slow
     - Model, slow (CI run at c1e541d)
     - Difference
   * - ``settle_us``, end of calibration to within 2% for 5 us
     - 26.84 us
     - 28.68 us
     - +6.8%
   * - ``rising_peak_ma``, largest inductor current of the rising state
     - 133.0 mA
     - 118.5 mA
     - -10.9%
   * - ``il_trough_ma``, ``il_trough_max_ma``, the troughs
     - 21.27 to 25.98 mA
     - 22.37 to 27.12 mA
     - +5.1%, +4.4%
   * - ``rising_pulses``, from ``run`` to the first sleep zone
     - 190, over 30.8 us
     - 231, over 32.8 us
     - +21.6%

The model is within the goals that doc/model.rst sets at typ and fast (15% on
the settling time, 20% on the currents) here too, and it has more pulses
because its peak, and the charge of each pulse with it, is lower. The run
took 365,902 accepted time points (161,856 rejected, 1,656,559 Newton
iterations) and 86.4 CPU minutes on one core. It shared the machine with
up to three other converter runs for its first 40 minutes and was then held
stopped for about 51 minutes while the CI run at c1e541d ran, so ngspice's
analysis time (8,206 s) counts that pause and is not its cost.

What was not run
----------------

- The converter benches (steady1, steady10, steady20, steady30, rising) and the
  locked rows of the specification at the crossings.
- The calibration fault benches (cal_open_vcal, cal_no_ibias, cal_avdd_ramp).
- Mismatch. Every crossing is one nominal sample, so the 30-sample rows
  (``ec_offset``, ``zc_threshold``, ``zc_spread``) are not run here.
- Extracted layouts other than the zero comparator's core, which is the only
  block drawn.
- A trim made at one temperature and measured at another. The CI run does
  that at the typical corner (``zc_drift``, with ``zc_drift_hot`` in
  ``signoff/pending``), and ``make drift-room`` trims at 27 C.
