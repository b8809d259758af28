LIMQA floorplan
===============

The core is not drawn as one cell. Its six blocks are drawn and extracted one by
one, and ``limqa_core`` joins them with the wiring that this floorplan implies.
The sizes below are the drawn blocks' bounding boxes, and the wire loads in
``limqa_core`` are estimated from the lengths here with the kit's Magic
coefficients (metal 4 8.4 aF/µm² and 37 aF/µm of edge, metal 5 29 mΩ/sq, metal 4
47 mΩ/sq, about 0.09 fF/µm for a narrow signal line).

Placement
---------

::

                   tank_p pin (coil)
                         |
     +-------------------v------------------+
     |  tank_p bus       landing            |-----+ tank_p strap
     |                                      |     |
     |            limqa_capbank             |     |   +--------+  +-------+  +------+
     |              123 x 110               |     |   |  negm  |  | gain  |  | bias |
     |                                      |     |   | 66x96  |  | 76x31 |  | 41x39|
     |                                      |     |   +---++---+  +--++---+  +------+
     |                                      |     +==== tank_p spine ========
     |                                      |     +==== tank_n spine ========
     |                                      |     |   +--++--+   +---++-----+
     |  tank_n bus       landing            |     |   |buffer|   | detector |
     +-------------------^------------------+-----+   |34x19 |   | 123x149  |
                         |                  tank_n    +------+   +----------+
                   tank_n pin (coil)        strap

The bank sits at the coil's pins. Each pin lands on the middle of the bank's
tank bus on its own side (tank_p at the top, tank_n at the bottom), where the
bank labels its port, so the tank current of the coil and the bank, nearly all
of the tank current, never flows in the spine. The other four blocks sit on
both sides of a spine that leaves the bank's east edge at half its height. Each
block is turned so that the edge carrying its tank ports faces the spine. The
bias block sits beyond the gain stage, away from the tank, with its outputs on
its edge facing the blocks. The gain stage's inputs and the buffer's outputs
leave on the blocks' far edges to the core's pins on that side.

Tank route
----------

Every ohm in series with the LC loop costs about R·(6.44 mS)² ≈ 41 µS, so the
route is held to 0.25 Ω a side. It is drawn on metal 5 over metal 4, 20 µm wide
a side (17.9 mΩ/sq together), with the two straps 5 µm apart.

.. list-table::
   :header-rows: 1

   * - Piece
     - Length
     - Series R a side
     - In ``limqa_core``
   * - Coil pin to the bank's landing
     - 10 µm
     - 0.01 Ω
     - ``r_route_p``, ``r_route_n``
   * - Landing along the bank's edge to the spine
     - 116 µm
     - 0.10 Ω
     - part of ``r_spine_p``, ``r_spine_n``
   * - Spine, to the nearest (buffer) and farthest (gain) landing
     - 17 to 114 µm
     - 0.02 to 0.10 Ω
     - part of ``r_spine_p``, ``r_spine_n``

The farthest landing is 0.21 Ω from the coil's pin. ``limqa_core`` carries the
spine as one resistor of 0.16 Ω a side, the mean over the four landings, with
all four blocks on its far end. The model adds ``r_route`` to the coil's own
resistance. The spine carries only the four blocks' own currents (some 0.3 pF
and the slices' conductance), so its loss is under 1 µS and falls in the model's
rest term.

Each strap carries about 76 fF to ground (about 280 µm of metal 4 under metal 5),
split between the two ends of the spine, and 8 fF between the two straps where
they run side by side. The bank's fixed MIM is trimmed for that capacitance and
for the blocks' own, so the tuning range stays centred over the corners.

Other nets
----------

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Estimate
   * - in_p, in_n
     - gain stage's far edge to the core's pins, 50 µm
     - 5 fF each
   * - out_p, out_n
     - buffer's far edge to the core's pins, 50 µm
     - 5 fF each
   * - ib_gain, ib_buf, ib_negm, ib_det
     - bias block to each block, 90, 70, 150 and 45 µm
     - 8, 6, 14 and 4 fF
   * - iref
     - bias block to its pin, 50 µm
     - 5 fF
   * - tail0 to tail4, cap0 to cap3, det_en, az, det
     - the logic's pins beside each block, 50 µm
     - 5 fF each

The blocks' own wiring, up to their ports, comes with their extractions.
