Zero comparator core layout
===========================

The matched core of the zero comparator (``zc_core``) is drawn by
``layout/zc_core.py``, a KLayout script that places the kit's ``pmosHV`` and
``nmosHV`` PCells one at a time and routes them in Metal1 to Metal3.
``make layout`` writes ``build/layout/zc_core.gds``, and
``signoff/zc.toml`` checks it with the kit's KLayout DRC deck, Magic and
netgen, and simulates the extracted core. The rest of the comparator (bias
mirrors, folded cascode, output stage, logic inverters) stays a schematic in
``cells/zc.spice``, which instantiates ``zc_core``.

.. image:: zc_core_layout.png
   :width: 60%

The picture is made by ``make layout-png`` (``layout/render.py``) from the
GDS that ``make layout`` draws, and is committed with its generator.

Floorplan
---------

Every PMOS of the core has its body on ``tail``, so the three PMOS rows share
one n-well, tied to ``tail`` by a tap strip above and below. The steering
switches and the two input switches are NMOS and sit in one row in the
substrate under the well, with a substrate tap strip (``vss``) below them.

.. list-table::
   :header-rows: 1

   * - Row, top down
     - Devices
     - Order about the centre
   * - upper trim row
     - 16 trim units (w 8 um, l 0.8 um), 2 dummies
     - ``D D f4 f3 f4 f2 f4 f3 f4 | f0 | f1 f3 f4 f2 f4 f3 f4 f4 D``
   * - pair row
     - 5 pair units (w 60 um, l 0.4 um, 8 fingers), 2 dummies
     - ``D b a b a b D``
   * - lower trim row
     - 16 trim units and the half unit (w 4 um), 2 dummies
     - ``D f4 f4 f3 f4 f2 f4 f3 f1 | fh | f4 f3 f4 f2 f4 f3 f4 D D``
   * - switch row
     - 24 steering switches, the sw and vcal switches
     - grouped by finger, no matching needed

In the pair row the two input-side units (``a``, xmia1 and xmia2) and the
three ground-side units (``b``, xmib1 to xmib3) have their centroid on the
centre unit. The trim rows are point-symmetric about the array's centre: the
unit k places left of centre in the upper row and the unit k places right of
centre in the lower row belong to the same finger. Fingers 4 to 1 therefore
have their centroid at the centre too. Finger 0 and the half finger have one
unit each, so they take the centre slots of the two trim rows, on the vertical
axis but one row above and one row below the centre. A gradient along the
rows does not reach them, and a vertical gradient moves each by less than
half an LSB of its own weight.

Every dummy has its gate, source and drain on ``tail``, so LVS drops it.

Routing
-------

Sources and drains of the PMOS rows drop Via1 onto Metal2 tracks that run over
the row (``tail``, ``fa`` and ``fb`` over the pair, ``tail`` and the finger
drains over the trim rows). Each PMOS row has a poly strap and a Metal1 strap
under its fingers, and a channel of Metal2 gate tracks below it. Every switch
brings its drain, gate and source up in Metal1 to a channel of 32 Metal2 tracks
between the switch row and the well. Each net has one Metal3 riser left of the
array, which ties its tracks together and carries its port label.

Checks
------

``signoff run signoff/zc.toml`` runs the kit's DRC deck, Magic's extraction
with netgen's match against ``cells/zc_core.spice``, and the bench
``benches/zc_core_input.sp`` on the extracted core at the typical, slow and
fast corners. The bench holds the fold nodes at 0.3 V, feeds the tail from a
24 uA mirror and sets the trim to mid-code in operation, then drops the switch
node from 3.2 V to -45 mV and times how long ``inp`` takes to come within 1 mV.
The results are in the README's Layout table.

The planted fault ``tests/faults/pair_unit_wrong_gate.patch`` moves the gate of
xmia1 from the ``inp`` track to the ``vss`` track in the script. The copy is
redrawn with ``make -B layout``, and LVS must then fail.

While the script is changed, ``signoff extract signoff/zc.toml`` gives the
match in a second, and ``signoff run signoff/zc.toml --only drc,lvs`` both
checks in about ten. Note that the fault patch holds line numbers of the
script, so it must be made again after an edit near ``PAIR_ROW``.

Back-annotation
---------------

Every converter, calibration and block run in ``signoff/ticos.toml``, and the
runs of ``crossings/``, simulate the extracted core. A ``layout`` key on
``zc_core`` alone is not enough, because signoff takes a listed parent cell
(``zc``) from its schematic whole. So:

- ``signoff/ticos.toml`` and ``crossings/crossings.toml`` list ``zc_core`` and
  not ``zc`` in ``[library] cells`` and in the zc_drift bench's ``cell``, with a
  ``[[cell]]`` entry ``zc_core`` whose ``layout`` is
  ``build/layout/zc_core.gds``. signoff writes the core's extracted netlist
  into each run's ``cells.spice``, and ``zc`` comes from ``cells/zc.spice``
  through the benches' includes.
- ``benches/zc_drift.py`` includes ``cells/zc.spice`` itself, and finds its
  mismatch probe (the first pair unit with its gate on ``inp`` and drain on
  ``fa``) by reading the netlist, because Magic numbers the extracted devices.
- ``cells/zc.spice`` no longer carries the estimated loads ``cw_inp``,
  ``cw_tail``, ``cw_fa`` and ``cw_fb`` of the nets inside the core.

``signoff sim signoff/ticos.toml zc_block --corner typ`` on the extracted core,
with those loads removed, met every row: delay 16.93 ns, recovery 12.02 ns,
threshold at mid-code 17.3 mV, 144.7 uA awake and 0.94 uA asleep. The
extracted core has 128 transistors, one for each finger and dummy, where the
schematic has 63 instances with ``ng``, and 513 capacitors, so each converter
time point costs more; the CPU time of each run is in the CI log.
