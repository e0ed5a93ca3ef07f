Calibration logic through OpenROAD
==================================

The calibration logic (``rtl/zc_cal.sv``) is taken from RTL to a routed block
by the stock OpenROAD-flow-scripts flow for ``ihp-sg13g2``, unchanged, with our
own ``flow/config.mk`` and ``flow/constraint.sdc``. ``make flow`` runs
``flow/run.py``, which calls the flow's own Makefile up to ``6_final``, times
the routed block at the slow and fast corners and prints three figures. The
``flow`` bench in ``signoff/ticos.toml`` runs the same script, so CI holds the
block to the rows ``flow_slack_slow``, ``flow_slack_fast`` and
``flow_violations``. Everything the run writes stays under ``build/flow/``,
and ``$FLOW_HOME`` is only read.

.. image:: zc_cal_routed.png
   :width: 60%

The picture shows Metal1 to Metal5, the devices and the TopMetal supply ring of
``6_final.gds``. It is made by ``make flow-png`` (``flow/render.py``, KLayout's
Python module) and is committed with its generator. The GDS is not.

Flow settings
-------------

Yosys reads the SystemVerilog through its built-in ``read_slang``. The flow
runs on one thread (``NUM_CORES=1``).

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CORNERS``
     - ``slow fast``
     - the platform's ``SLOW_LIB_FILES`` (1.08 V, 125 C) and
       ``FAST_LIB_FILES`` (1.32 V, -40 C), which span vddl
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - a little room over the final extraction
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35%, 0.6
     - a small die that still routes without a violation
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the 3.78 um rows
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - with the tracks above, routing takes a third of the time
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock too
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - the kit's decap cells are a known trap as fill after routing

The tracks and the layer adjustment are there for CPU time. With the
platform's own ``make_tracks.tcl`` and ``fastroute.tcl`` the same block took
553 s of CPU time to ``6_final`` (85 s in global and 399 s in detailed
routing, five router iterations), against about 180 s with ours. Both ended
with no routing violation.

Constraints
-----------

The clock is the product's 1 MHz. The ports are timed against the comparator
loop: a trim change must reach the comparator, settle, and come back as
``zout`` before the falling edge samples it, 500 ns after the change. We give
the outputs 50 ns, the level shifters and the comparator 400 ns, and the
input path the last 50 ns. Every output drives one ``lshift_up`` input, about
20 fF of hv gates.

.. list-table::
   :header-rows: 1

   * - Object
     - Constraint
   * - ``clk``
     - 1000 ns period, uncertainty 1.0 ns setup and 0.1 ns hold
   * - every output
     - valid 50 ns after the rising edge (output delay 950 ns max, 0 min), 25 fF load
   * - ``zout``
     - input delay 450 ns max, 0 min, captured on the falling edge
   * - ``rst_n``
     - input delay 100 ns max, 0 min, so recovery and removal are both checked
   * - every input
     - driven by ``sg13g2_buf_2``
   * - derate
     - ``set_timing_derate`` early 0.95 and late 1.05 on cell and net delays

The derate is in the SDC itself, so every step of the flow repairs against it
and the timing step reads it again. Note that ``rst_n`` is asynchronous in
use, and the logic lets only its ``released`` register change on the first
edge after the release. We still time it against ``clk``, which leaves the
flow a removal check to repair (one delay gate at ``rst_n``).

Timing and violations
---------------------

After the flow, ``flow/timing.tcl`` extracts the routed ``6_final.odb`` with
OpenRCX and the platform's rules, and then opens one OpenROAD session for each
corner with only that corner's Liberty loaded, the committed SDC and
propagated clocks. ``check_setup`` must report nothing (no unconstrained
endpoint, loop or missing clock). Each corner's figure is the worse of its
setup slack (recovery included) and its hold slack (removal included), so
``slack_slow_ns`` is not always a setup figure. ``route_violations`` is the
last violation count of the detailed router's log, which must equal the
number of entries in its DRC report. A failed step, a missing report or a
line that does not parse stops the script with a non-zero exit and no figure.

Results
-------

From ``signoff sim signoff/ticos.toml flow --corner typ``, routed layout
extracted with OpenRCX. ``make flow`` printed the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 119.8 x 119.8 um
   * - core
     - 84.5 x 83.2 um (7025 um2)
   * - standard cells
     - 172 (26 flip-flops, 5 clock buffers, 3 hold delay gates), 2700 um2, 38% of the core
   * - worst setup slack, slow
     - 47.952 ns (``trim[4]`` to its output)
   * - worst hold slack, slow
     - 0.376 ns
   * - worst setup slack, fast
     - 48.565 ns
   * - worst hold slack, fast
     - 0.099 ns (``run`` to itself)
   * - ``slack_slow_ns``, ``slack_fast_ns``
     - 0.376 ns, 0.099 ns (limit at least 0)
   * - ``route_violations``
     - 0 (limit 0)
   * - time
     - 176 s of CPU time and 172 s of wall time, one core

What is not run
---------------

The flow's ``make lvs`` fails as installed and is not used, and the flow's
KLayout DRC (``make drc``) is not run either. The block is not judged by the
sign-off tool's own timing checks, because ``signoff/ticos.toml`` is an analog
configuration, so the three rows above are the whole timing sign-off of the
logic. Both corners use the one nominal set of extraction rules that the
platform ships. The only wire margin is the 5% net derate.
