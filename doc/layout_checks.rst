Layout checks
=============

Three checks of the project's own run on every built cell after the views are made. They cover what the kit's DRC deck does not judge, the guard rings and dummies that every primitive must carry, and two of the kit's rules measured a second time by the project's own code: latch-up rule LU.b and the wide-metal spacing rules. ``make check-layout`` runs all three on each library cell (the primitives that ``sipm_tia`` places, from ``huiprimitives/cells.py``) and on the amplifier and its core, prints one line for each finding and one verdict line for each check, writes the same lines to ``build/checks/CELL.txt`` and fails when any cell fails. ``make`` runs it between ``make views`` and the sign-off.

Every finding names the cell, the rule and the place, as the centre of the marker in the cell's own um. This line is one of the 57 guard-ring findings that the amplifier's input pair gave with the planted fault ``tests/faults/drop_guard_ring.patch`` applied, in a run of ``make views`` and ``make check-layout`` on a patched copy of commit cd23c86::

   sipm_tia_pair: GR.a guard ring missing: NMOS gate outside a closed ptap ring at (0.405, -2.870) um

The same run found the same 57 in ``sipm_tia_core`` and ``sipm_tia``, which place the pair, and 28 LU.b findings in the pair cell alone. In the composed cells LU.b passed, because the neighbouring parts' rings keep the pair's N+ within 18.9 um of a substrate tie.

A check that cannot run fails the cell with the reason. A missing or unreadable GDS, a cell absent from its GDS, a KLayout run that ends without its report, a report without one of its sections, and geometry that a measurement cannot decide are all failures, never a pass.

Guard rings and dummies
-----------------------

The KLayout DRC deck ``rules/primitives.drc`` finds the devices and the rings from the layers alone. A ptap is Activ under pSD outside NWell, and an ntap is Activ without pSD inside NWell. A ring is a merged tap polygon with a hole, so a ring with a gap of a single grid step is no ring. The deck writes ``build/checks/CELL.lyrdb``, which the Python check in ``rules/guard_rings.py`` reads.

.. list-table:: Rules of the deck
   :header-rows: 1
   :widths: 10 90

   * - Rule
     - Requirement
   * - GR.a
     - Every NMOS gate (GatPoly over Activ outside NWell) lies inside a closed ptap ring.
   * - GR.b
     - Every PMOS gate (GatPoly over Activ inside NWell) lies inside a closed ntap ring.
   * - GR.c
     - Every rppd body (PolyRes) lies inside a closed ptap ring.
   * - GR.d
     - Every MIM lies inside a closed ptap ring.
   * - GR.e
     - Every part of a ring lies within 1.0 um, in x and in y, of a contact on the ring. The primitives place ring contacts at 0.34 um pitch, so a side without contacts fails.
   * - GR.f
     - Every part of a ring is covered by Metal1.

GR.a to GR.d report "guard ring missing", which is also what the planted fault ``tests/faults/drop_guard_ring.patch`` must produce.

The Python check then reads the cell's generator metadata (the KLayout meta information ``huiprimitives`` that every primitive writes), which supplies only the expected ring net and the boxes of the dummies. A cell without this metadata, or with metadata that does not hold a ring net name and a list of boxes of four numbers, fails with rule META. Connectivity is extracted from the flattened cell with KLayout's LayoutToNetlist, from diffusion and poly through every via up to TopMetal1 and the MIM plate, with net names taken from the text labels on Metal1 to TopMetal1. Diffusion is cut by the gates and poly by the rppd body, so a device's terminals are separate nets unless the wiring joins them.

.. list-table:: Rules of the Python check
   :header-rows: 1
   :widths: 10 90

   * - Rule
     - Requirement
   * - GR.g
     - Every closed ring is on the net that the metadata names, and at least one closed ring exists. A cell with no ring reports "guard ring missing".
   * - DM.a
     - Device units are found from the layers: an Activ island under a gate, an rppd body or a MIM. Units of one kind with the same lower and upper edge form a row, and both ends of every row must be dummies from the metadata.
   * - DM.b
     - Every dummy in the metadata is a device unit drawn at exactly that box.
   * - DM.c
     - Every terminal of a dummy is on one net. For a MOS dummy (gate, and every source and drain stripe) that net must carry a label, or the dummy floats. For an rppd dummy (both heads) and a MIM dummy (both plates) it must be the ring net.

Composed cells
--------------

A cell that places primitive cells, such as ``sipm_tia_core`` or the top cell ``sipm_tia``, carries metadata with the names of its parts instead of a ring net. Every listed part must be a cell under it in the same GDS, and each is checked on its own with its own metadata, as above, with its findings named after the part. A part that is itself composed is checked the same way one level down, and a part reached twice is checked once. LU.b and the wide-metal spacing run on the whole composed cell, where the routing is drawn.

.. list-table:: Rule of composed cells
   :header-rows: 1
   :widths: 10 90

   * - Rule
     - Requirement
   * - PT.a
     - Every device unit of the flattened cell lies inside the box of a placed instance of a listed part. A device drawn in the composed cell itself, or inside an instance of a cell that is not listed, fails.

Metadata with both a ring net and parts, with neither, with a parts entry that is not a list of names, or naming a part that is not in the GDS, fails with rule META. The placement rule looks at instance boxes only, so a loose device drawn inside the box of a listed part is not caught, and the guard ring deck does not run on the composed cell itself.

LU.b
----

Every part of an N+ area outside a well must lie within 20 um of a substrate tie (rule LU.b of the kit). ``rules/lu_b.py`` takes N+ as Activ without pSD outside NWell, and a substrate tie as Activ under pSD outside NWell that overlaps a contact. For every merged N+ area it measures the greatest Euclidean distance from any of its points to the nearest tie, by bisection on the radius of a 512-sided disc swept along the tie edges, to about 1 nm. An area more than 20 um from a tie fails, and exactly 20 um passes. N+ in a cell with no tie at all fails. The kit's own deck grows the ties in 0.5 um steps and only flags N+ areas that the grown ties do not reach at all, whereas this check flags any part of an area that lies too far.

Wide-metal spacing
------------------

``rules/wide_space.py`` measures the space beside wide lines. A wide line is the part of the merged metal that survives opening by half the width limit, so a line exactly at its width limit is not wide. Facing edges with a projection closer than the space limit are found within the whole layer, notches included, and each pair is cut to the stretch that runs along a wide line. The run is the length over which the two edges overlap. A run exactly at its limit does not count, and a space exactly at its limit passes.

.. list-table:: Wide-metal spacing rules
   :header-rows: 1

   * - Rule
     - Layer
     - Line wider than
     - Run above
     - Space at least
   * - M1.e
     - Metal1
     - 0.30 um
     - 1.0 um
     - 0.22 um
   * - M1.f
     - Metal1
     - 10.0 um
     - 10.0 um
     - 0.60 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39 um
     - 1.0 um
     - 0.24 um
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10.0 um
     - 10.0 um
     - 0.60 um
   * - TM2.bR
     - TopMetal2
     - 5.0 um
     - 50.0 um
     - 5.0 um

The kit's deck checks the metal against its wide part in a two-layer separation check, and the wide part's own edges then shield two wide lines from each other. In a run of the kit's ``run_drc.py --no_feol --no_density`` on a test cell with two 2 um wide Metal2 lines 0.22 um apart over 10 um, and beside them a 2 um line next to a 0.2 um line at the same space, only the second pair was reported as M2.e. This check takes the space within the layer and reports both cases. Metal with edges off 45 degrees cannot be opened exactly and fails as undecided. TM2.bR is applied everywhere, inductor areas included, which the kit exempts.

Worst finding
-------------

When a check fails, its verdict line repeats the worst finding. For LU.b that is the area farthest past 20 um, and for the spacing rules the pair with the largest shortfall against its limit. The tests build both findings in both drawing orders and on both sides, so the choice does not follow the order of the shapes.

Tests
-----

The tests in ``tests/test_layout_check.py``, ``tests/test_lu_b.py`` and ``tests/test_wide_space.py`` draw small layouts in memory and write them to pytest's temporary folder, so no GDS is committed. They hold a clean case of every primitive, a case just past and just inside each limit (a ring gap of one 5 nm grid step, a contact reach of 1.005 and 0.995 um, a tie at 20.005 and 19.995 um on an axis and on a diagonal, and for every spacing rule the space 5 nm under and at its value and the width and run 5 nm over and at their thresholds), and missing or garbled inputs that must fail. Two figures are compared with a hand calculation of the same geometry. An N+ box from (0, 0) to (1, 1) um and a tie from (10, 20) to (11, 21) um give 22.361 um, the distance from (0, 0) to (10, 20). A 2 um and a 0.2 um Metal2 line 0.2 um apart that overlap from y = 6.5 to 10 um give a space of 0.200 um over a run of 3.500 um.
