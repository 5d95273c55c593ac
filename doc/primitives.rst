Primitives
==========

Every primitive is a frozen parameter class in ``huiprimitives``. One instance gives two views from the same sizes: ``module()`` returns the Hdl21 module with the kit's devices (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd`` and ``cap_cmim``), and ``draw()`` returns the KLayout cell drawn with the SG13_dev PCells. ``write(netlist_dir, gds_dir)`` writes ``CELL.spice`` and ``CELL.gds``. Both views are made in memory first, so a failure writes nothing.

Sizes are given in um on the 5 nm grid. Every parameter is checked when the instance is made, and a bad value raises ``huiprimitives.ParameterError``, whose message names the parameter and its allowed range. The kit is ``ihp-sg13g2``, the only one accepted. The largest sizes are those of the kit's PCell technology parameters (``nmos_maxW``, ``nmos_maxL``, ``nmos_maxNG``, the same for ``pmos``, and ``rppd_maxW``, ``rppd_maxL`` in ``libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json``): a MOS device at most 10 um wide over all its fingers, 10 um long and with 100 fingers, and an rppd unit at most 1 mm wide and long. A larger device is made by repeating units.

Ratios are made by repeating unit devices, never by ``m`` on a subcircuit. Every dummy is drawn, netlisted and tied off, because LVS drops only shorted dummies. Each cell stores its ring net and the boxes of its dummies in the GDS as KLayout meta information under the key ``huiprimitives``. The own layout check (``make check-layout``, described in ``layout_checks.rst``) reads these two facts and finds everything else from the layers.

The library's cells are the primitives that ``sipm_tia`` places, each drawn alone from the same call that the block makes (``huiprimitives/cells.py`` takes them from ``huiprimitives/blocks/sipm_tia.py``). ``make views`` builds them and fails when the ``[library]`` list of ``signoff/sipm_tia.toml`` names another set, so the sign-off judges each placed cell alone in DRC and LVS. They are listed under Library cells below.

guard_ring
----------

``GuardRing`` draws a closed tap ring around an empty box whose lower left corner is at the origin. The ring is Activ, Cont and Metal1, with pSD over a ``ptap`` ring, or an NWell under an ``ntap`` ring that reaches 0.31 um past the ring. The other primitives draw the same ring around their devices.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - ``net``
     - the ring, labelled on Metal1 (``vss`` by default)

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - ``width``, ``height``
     - (required)
     - inner box in um, at least 1.0
   * - ``tap``
     - ``ptap``
     - ``ptap`` or ``ntap``
   * - ``net``
     - ``vss``
     - a net name
   * - ``ring_width``
     - 0.42
     - at least 0.42 um

A lone ring holds no device, which the sign-off's LVS refuses, so no ring cell stands in the library. The ring is judged where it is drawn, around the devices of every library cell: the sign-off's DRC and LVS see it in each cell, and the own layout check requires a closed, contacted and strapped ring on the cell's ring net in each cell and in each part of the composed cells. The unit test of ``GuardRing`` checks that the Activ and Metal1 each form one closed loop around the box, that every side is contacted, that the implant covers the ring and that the net is labelled.

.. code-block:: python

   from huiprimitives.guard_ring import GuardRing

   ring = GuardRing(name="ring", width=10.0, height=6.0, tap="ptap", net="vss")
   ring.write("build/netlist", "build/gds")

mirror
------

``Mirror`` draws a current mirror, a diode-connected reference and one or more outputs whose ratios are set by repeating unit devices. With ``reference=None`` it draws a plain row of devices on one gate, which serves as a source follower or a common-source device. Every unit is one kit device of ``fingers`` fingers of width ``w``, so the netlist carries a total width of fingers × w, ``ng`` = fingers and ``m`` = 1. Instances are named by device and index (``ref_0``, ``out1_0``, ``out1_1``, ``dummy_0``).

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Description
   * - ``ref`` (``g`` in the row form)
     - common gate, and the drain of the reference, on the Metal1 gate bar
   * - ``out1`` ... ``outN``
     - output drains, each on a Metal3 track along the row
   * - ``s``
     - source rail on Metal1, which also ties off the dummies
   * - ``b``
     - bulk, the guard ring

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - ``device``
     - ``sg13_lv_nmos``
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``
   * - ``w``
     - 1.0
     - finger width in um, at least 0.15, a multiple of 10 nm below 0.3 um, with fingers × w at most 10 um
   * - ``l``
     - 0.5
     - 0.13 to 10 um
   * - ``fingers``
     - 2
     - 1 to 100 per unit
   * - ``reference``
     - 1
     - units of the reference, 1 or more, or ``None`` for the row form
   * - ``outputs``
     - ``(1,)``
     - a tuple of unit counts, one per output, each 1 or more (a list is kept as a tuple)
   * - ``dummies``
     - 1
     - dummy units at each row end, 1 or more

diff_pair
---------

``DiffPair`` draws two matched devices in common centroid. The upper row holds ABBA and the lower row BAAB, each ``repeat`` times, so each side has 4 × repeat units. The lower row is the upper row turned half round about the centre of the shared source rail, with A and B swapped, and so are its tracks, stubs and row-end joins. Every wiring coupling of side A therefore has an equal on side B.

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Description
   * - ``ga``, ``gb``
     - gates of sides A and B, on Metal3 tracks
   * - ``da``, ``db``
     - drains of sides A and B, on Metal3 tracks
   * - ``s``
     - common source rail between the rows, Metal1
   * - ``b``
     - bulk, the guard ring

``device``, ``w``, ``l``, ``fingers`` and ``dummies`` are as for ``mirror``. ``repeat`` (default 1, 1 or more) sets the number of ABBA groups per row.

Wiring symmetry
~~~~~~~~~~~~~~~

``make check-symmetry`` extracts every pair and mirror cell of the library with ``signoff extract`` and reads the wiring capacitors of each extracted netlist, summed per pair of nets (``huiprimitives/measure/couplings.py``). In a pair, every coupling is compared with its mirror image, the same coupling with ``ga`` and ``gb`` and with ``da`` and ``db`` exchanged. The two must agree within a ratio of 1.10, or within 0.1 fF where both are below 1 fF, and the check fails otherwise. A coupling missing on one side counts as 0 fF there. The report in ``build/checks/symmetry.txt`` gives each mirrored coupling with its ratio and difference and names the worst one.

The amplifier's input pair ``sipm_tia_pair`` (NMOS, 12 units of 2 × 5.0 / 0.13 um a side, ``repeat`` 3) is the library's only pair. The figures below come from ``make check-symmetry`` on the library of commit cd23c86 (run L1). Its worst ratio is 1.000, because the drawing is an exact half-turn image.

.. list-table:: Mirrored couplings of ``sipm_tia_pair``
   :header-rows: 1

   * - Coupling
     - Side A (fF)
     - Side B (fF)
   * - own drain to gate (da-ga, db-gb)
     - 6.605
     - 6.605
   * - opposite drain to gate (db-ga, da-gb)
     - 0.296
     - 0.296
   * - gate to bulk (ga-b, gb-b)
     - 5.358
     - 5.358
   * - gate to source (ga-s, gb-s)
     - 3.517
     - 3.517
   * - drain to source (da-s, db-s)
     - 13.410
     - 13.410
   * - drain to bulk (da-b, db-b)
     - 0.139
     - 0.139

The couplings between the two sides have no mirror image and are reported only: 13.26 fF between the drains, which face each other on the two inner tracks, and 11.53 fF between the gates. A step-charge testbench (``huiprimitives/measure/step_charge.py``) simulates the extracted pair in ngspice. Each driven net steps in turn while every port sits on a DC source through 1 kOhm, with the devices biased off, and the charge through the sensed port's resistor gives the coupling. In run L1 it reads 0.2932, 0.2964, 11.5265 and 13.4084 fF for db-ga, da-gb, ga-gb and da-db, within 1.1 % of the summed C lines, and ``make check-symmetry`` fails where the two differ by more than 10 %.

The symmetry is that of the cell alone. The channel wiring that joins the pair to IN, VREF and the fold nodes in ``sipm_tia_core`` is not compared side against side.

For a mirror, the report gives the coupling of each output to the gate and to the next output, with no limit. In run E7 the fold sources ``sipm_tia_line_fold`` couple to their gate line with 7.025 fF (out1, fold_a) and 9.629 fF (out2, fold_b), and to each other with 38.86 fF (25 units a side, against 6.744, 9.249 and 37.36 fF with 24 units in run L1). The mirror load ``sipm_tia_loads`` couples its output to the gate with 0.463 fF, the driver 0.615 fF and the follower 7.030 fF (64 units, against 5.272 fF with 48 units in run E6).

MOS layout conventions
----------------------

Both MOS primitives are built from the rows in ``huiprimitives/mos.py``. The units of a row are SG13_dev ``nmos`` or ``pmos`` PCells placed in one orientation at a pitch of the unit's Activ width plus 0.21 um. For fingers of 0.3 um or more the Activ width is fingers × (l + 0.38) + 0.30 um. Sources drop in Metal1 to a 0.30 um rail, 0.22 um below the Activ. The gates of a unit meet on a poly pad above the Activ, which is contacted under a 0.26 um Metal1 bar. In a mirror the bar runs along the whole row and the reference drains rise to it in Metal1. Every other net runs on a 0.24 um Metal3 track at a 0.45 um pitch over the row, reached by Metal2 stubs. In a pair the upper row's tracks run da, db, gb, ga from the rail outward and the lower row's db, da, ga, gb, so the drains sit next to the rail and no drain track lies next to the opposite gate. The inner tracks keep 0.13 um from the rail centre, so two stubs at one x in the two rows clear the Metal2 spacing, and a short stub that would reach closer to the rail is lengthened away from it instead. The upper row contacts each gate bar above its first stripe and the lower row above its last. Metal2 at the row ends joins each net's tracks in the two rows (A nets on the left, B nets on the right).

The mirror spreads each device's units evenly along the row, mirrored about its middle, with the reference in the centre where it can be (reference 1 with outputs (1, 4) gives out2 out2 ref out1 out2 out2). Each row end carries ``dummies`` units whose gate, drain and source are tied to ``s``. A ptap ring, or an ntap ring in an NWell that also covers the devices, closes around everything on net ``b``. The cell's meta information holds ``ring_net`` ``b`` and the Activ box of every dummy in um.

.. code-block:: python

   from huiprimitives.diff_pair import DiffPair
   from huiprimitives.mirror import Mirror

   loads = Mirror(name="sipm_tia_loads", device="sg13_lv_nmos", w=2.0, l=1.0, fingers=2, reference=2, outputs=(2,))
   pair = DiffPair(name="sipm_tia_pair", device="sg13_lv_nmos", w=5.0, l=0.13, fingers=2, repeat=3)
   for cell in (loads, pair):
       cell.write("build/netlist", "build/gds")

resistor_array
--------------

``ResistorArray`` builds a resistor from identical rppd units. Each path holds ``series`` units in series, and ``parallel`` paths are joined at both ends, so the resistance is series / parallel times the unit resistance. Taps bring out the node after a given unit of every path, joined across the paths. The schematic contains one kit ``rppd`` instance per unit and per dummy strip.

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Description
   * - ``p``
     - start of every path
   * - ``n``
     - end of every path
   * - ``tap1`` ... ``tapK``
     - node after unit ``taps[N-1]`` of every path
   * - ``body``
     - substrate ring, dummy strips and the bulk of every unit

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - ``w``
     - 1.0
     - unit width in um, 0.5 to 1000
   * - ``l``
     - (required)
     - unit length in um, 0.5 to 1000
   * - ``series``
     - 1
     - units in series per path, 1 or more
   * - ``parallel``
     - 1
     - paths in parallel, 1 or more
   * - ``taps``
     - ``()``
     - rising unit positions from 1 to series - 1
   * - ``dummies``
     - 1
     - dummy strips at each side, 1 or more
   * - ``device``
     - ``rppd``
     - ``rppd`` only

At the typical corner the unit resistance is close to 260 × l / (w + 0.012) + 70 / w ohm with w and l in um, because the model widens the body twice by 6 nm and adds 35 ohm um of head resistance at each end. The drawn PolyRes width and length are compared with ``w`` and ``l`` after the PCells are placed, and a difference raises ``ParameterError``, because the PCell would otherwise clamp a body under 0.5 um without notice.

Every strip is an SG13_dev ``rppd`` PCell in one orientation, with the body running vertically, at a pitch of w + 0.34 um, so neighbouring strips share one pSD, EXTBlock and SalBlock. The dummy strips come first and last, and between them the paths are placed one after another. Series joins are made in Metal1 between neighbouring contact heads, at the top after even unit positions and at the bottom after odd ones. Every port except ``body`` is a horizontal Metal3 track, 0.29 um wide at a 0.6 um pitch, beyond one end of the array, reached from the contact head through Via1, a Metal2 stub and Via2. Both contacts of every dummy strip are wired in Metal1 into the ptap ring on ``body``, whose inside edge is kept 0.45 um from the PCell outline so that the ring's pSD clears the EXTBlock by more than 0.31 um.

.. code-block:: python

   from huiprimitives.resistor_array import ResistorArray

   rf = ResistorArray(name="sipm_tia_rf", w=1.0, l=19.19, series=2, parallel=2)
   rf.write("build/netlist", "build/gds")

cap_array
---------

``CapArray`` places equal ``cap_cmim`` units on a grid and connects the active ones in parallel between ``top`` and ``bottom``. The active grid is surrounded by rings of dummy units of the same size, and a ptap ring on ``vss`` encloses every MIM. The netlist holds rows × columns active devices and (rows + 2 × dummies)(columns + 2 × dummies) - rows × columns dummies, each with both plates on ``vss``.

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Description
   * - ``top``
     - top plates (``PLUS``), joined on TopMetal1 and labelled there
   * - ``bottom``
     - bottom plates (``MINUS``), joined on Metal5 and brought out on Metal4 at the lower cell edge, where it is labelled
   * - ``vss``
     - guard ring and every dummy plate, labelled on the ring's Metal1

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - ``w``, ``l``
     - (required)
     - unit MIM size, 1.14 to 30 um, with w × l at least 1.3 um2 (MIM.f)
   * - ``rows``, ``columns``
     - 2, 2
     - active units, 1 to 8 each
   * - ``dummies``
     - 1
     - rings of dummy units, 1 to 3
   * - ``device``
     - ``cap_cmim``
     - ``cap_cmim`` only

The lower left corner of the lower left MIM is at the origin. MIM edges are 1.95 um apart in both directions, so the pitch is w + 1.95 um by l + 1.95 um for active and dummy units alike, which keeps the top plate 1.64 um from the dummies' TopMetal1 and leaves room for the bottom exit. The active top plates are covered by one TopMetal1 rectangle, widened to 1.64 um over a single small unit, and the active bottom plates share one Metal5 rectangle 0.6 um larger than the MIMs. The dummy plates are merged into one Metal5 band and one TopMetal1 band around the active area. The 0.42 um ring lies 0.31 um outside the outer MIM edge, under the dummies' Metal5 rim, and a kit ``via_stack`` from Metal1 to TopMetal1 at the end of every gap between dummies ties both dummy bands to it. The bottom plate reaches Metal4 through two Via4 cuts 0.81 um below the lower left active MIM and leaves on a 0.7 um Metal4 strip under the dummies. The top plate can be reached only from above, through TopVia2.

.. code-block:: python

   from huiprimitives.cap_array import CapArray

   cf = CapArray(name="sipm_tia_cf", w=2.83, l=2.83, rows=1, columns=1)
   cf.write("build/netlist", "build/gds")

Library cells
-------------

The library holds the 25 primitive cells that ``sipm_tia`` places, each built alone by ``make views`` from the call that the block makes. The sign-off judges each in DRC, LVS and extraction. The areas are those that ``signoff run signoff/sipm_tia.toml`` reports for the library of commit 1b558e3 (run E6, ``make`` on that commit, SIGNOFF PASS). Unit sizes are fingers × finger width / length.

.. list-table::
   :header-rows: 1

   * - Cell
     - Placed as
     - Primitive
     - Sizes
     - Area (um2)
   * - ``sipm_tia_bias_n``
     - bias_n
     - mirror, NMOS
     - 1 : 1 : 1 : 1, units of 2 × 4.0 / 2.0 um
     - 218.4
   * - ``sipm_tia_bias_wide``
     - bias_wide
     - mirror row form, NMOS
     - 8 units of 2 × 4.0 / 2.0 um
     - 357.5
   * - ``sipm_tia_bias_p``
     - bias_p
     - mirror, PMOS
     - 2 : 2 : 2, units of 2 × 4.0 / 1.0 um
     - 192.7
   * - ``sipm_tia_rb``
     - rb
     - resistor_array
     - 1 unit of 1.0 × 18.5 um
     - 133.5
   * - ``sipm_tia_start_pull``
     - start_pull
     - mirror row form, PMOS
     - 1 unit of 0.3 / 10.0 um
     - 113.6
   * - ``sipm_tia_start_sense``
     - start_sense
     - mirror row form, NMOS
     - 1 unit of 1.0 / 0.5 um
     - 20.3
   * - ``sipm_tia_start_kick``
     - start_kick
     - mirror row form, NMOS
     - 1 unit of 1.0 / 0.5 um
     - 20.3
   * - ``sipm_tia_line_n``
     - line_n
     - mirror, NMOS
     - 1 : 20 : 1, units of 2 × 4.0 / 2.0 um
     - 844.5
   * - ``sipm_tia_line_fold``
     - line_fold
     - mirror, PMOS
     - 2 : 25 : 25, units of 2 × 4.0 / 1.0 um
     - 1227.6
   * - ``sipm_tia_line_out``
     - line_out
     - mirror, PMOS
     - 2 : 20 : 36, units of 2 × 4.0 / 1.0 um
     - 1362.6
   * - ``sipm_tia_casc_bias``
     - casc_bias
     - mirror row form, PMOS
     - 1 unit of 4.0 / 1.0 um
     - 51.7
   * - ``sipm_tia_decap_p``
     - decap_p, decap_c, decap_o
     - mirror row form, PMOS
     - 1 unit of 10.0 / 10.0 um
     - 444.6
   * - ``sipm_tia_rref``
     - rref
     - resistor_array
     - 1 unit of 1.0 × 11.5 um
     - 108.0
   * - ``sipm_tia_rflt``
     - rflt
     - resistor_array
     - 1 unit of 0.5 × 50.0 um
     - 244.1
   * - ``sipm_tia_decap_r``
     - decap_r
     - mirror row form, NMOS
     - 6 units of 10.0 / 10.0 um
     - 1116.2
   * - ``sipm_tia_decap_in``
     - decap_in
     - mirror row form, NMOS
     - 4 units of 2 × 4.4 / 2.0 um
     - 231.6
   * - ``sipm_tia_pair``
     - pair
     - diff_pair, NMOS
     - 12 units of 2 × 5.0 / 0.13 um a side
     - 306.3
   * - ``sipm_tia_cascode``
     - cascode_a, cascode_b
     - mirror row form, PMOS
     - 8 units of 2 × 5.0 / 0.3 um
     - 161.9
   * - ``sipm_tia_loads``
     - loads
     - mirror, NMOS
     - 2 : 2, units of 2 × 2.0 / 1.0 um
     - 97.0
   * - ``sipm_tia_driver``
     - driver
     - mirror row form, NMOS
     - 7 units of 2 × 3.25 / 0.13 um
     - 89.2
   * - ``sipm_tia_follower``
     - follower
     - mirror row form, PMOS
     - 64 units of 2 × 5.0 / 0.13 um
     - 617.4
   * - ``sipm_tia_rz``
     - rz
     - resistor_array
     - 1 unit of 1.0 × 10.0 um
     - 82.0
   * - ``sipm_tia_cc``
     - cc
     - cap_array
     - 4 × 4 units of 13.5 × 13.5 um
     - 8650.9
   * - ``sipm_tia_rf``
     - rf
     - resistor_array
     - 2 series × 2 parallel units of 1.0 × 19.19 um
     - 233.4
   * - ``sipm_tia_cf``
     - cf
     - cap_array
     - 1 × 1 unit of 2.83 × 2.83 um
     - 214.6

``tests/test_library_cells.py`` simulates ``sipm_tia_rf`` and ``sipm_tia_cf`` in ngspice at the typical corner and compares them, within 1 and 2 %, with the closed-form sheet-resistance and plate-area formulas written out in the test. On cd23c86 the netlists gave 5000.3 Ohm and 12.466 fF, and the formulas 5000.2 Ohm and 12.466 fF.
