sipm_tia layout
===============

The amplifier is drawn by ``huiprimitives/blocks/sipm_tia_layout.py`` from the same primitive cells as its schematic. ``sipm_tia_core`` places its 26 parts in two shelves, one above and one below a horizontal routing channel, and the top cell ``sipm_tia`` places the core with ``sipm_tia_rf`` and ``sipm_tia_cf`` to its left. Every part keeps its own guard ring, and every cell is written to ``build/gds`` by ``make views``. ``make picture`` renders ``build/picture/sipm_tia.png`` from the built GDS.

Floorplan
---------

IN and OUT leave the top cell at its left end, on the two channel tracks that run into the core. The input capacitor (the NMOS gate on IN) and the input pair are the two leftmost parts of the upper shelf, so the input track runs 37 um inside the core. Rf and Cf sit below the channel to the left of the core. The compensation capacitor and Rz are the leftmost parts of the lower shelf, under the pair, the cascodes, the mirror load and the driver, and the follower with the pull-up row follows these in the upper shelf. The fold mirror follows Rz in the lower shelf, so the fold nodes run 68 um in the channel. With the input capacitor at the left end of the lower shelf instead, they ran 141 um, and the extracted amplifier of an earlier sizing lost 3.1 degrees of margin with a SiPM and 3.6 MHz of bandwidth at slow (``sipm_tia_design.rst``). The bias core, the VREF resistors and filter and most bias-line capacitors are at the right end.

.. list-table:: Shelves from left to right
   :header-rows: 1

   * - Shelf
     - Parts
   * - upper
     - decap_in, pair, cascode_a, cascode_b, loads, driver, follower, line_out, decap_o, bias_n, bias_wide, start_pull, start_sense, start_kick
   * - lower
     - cc, rz, line_fold, decap_p, line_n, casc_bias, decap_c, rref, rflt, rb, decap_r, bias_p

The plan places the follower next to the output pin. Here it is the seventh part of the upper shelf, 149 um from the left end where OUT is labelled, because the pair must stay next to IN and the mirror load and the driver next to Rz and Cc, and the output runs to it on channel track 2. The wiring of that track lies inside the loop, ahead of the feedback network and the load.

Upper parts are placed as drawn, with their source rail and tracks next to the channel. Lower parts are mirrored about the x axis for the same reason. Parts in a shelf are 2 um apart or more, which keeps the n-wells of PMOS parts on different nets apart.

Routing
-------

Every pin that is not a supply leaves its part to the left and runs to its net's trunk in the channel:

- a Metal3 track is extended to the left through the ring,
- a gate bar or a source rail on another net than the ring's gets a via at its left end, and the rail leaves on Metal2 because the tracks lie over it,
- a MIM array's bottom plate drops from its Metal4 exit straight into the channel.

In the gap left of the part each exit turns into a Metal2 column down (or up) to the trunk. Columns are 0.5 um apart over the whole block, Metal2 exits take the columns next to the part, and no two columns share an x, so two wires on one layer never meet and every crossing is between Metal2 and Metal3. Trunks are 0.24 um Metal3 tracks on a 0.5 um pitch, packed by the left-edge rule. The input and the output (FB) keep tracks 0 and 2 from the left end of the core, so that the top cell continues them to Rf and Cf.

Supply pins go straight to their shelf's rail instead, so that no supply current flows in the channel. The rings are strapped to the rails every 20 um along their far wall, and a source rail on the ring's net is joined to the ring at both ends. VSS runs on a 2 um Metal3 rail and VDD on a 2 um Metal2 rail outside it, above the upper and below the lower shelf, joined at the right end of the core and, in the top cell, at its left end.

The Cc top plate reaches Rz on TopMetal2, and the Cf top plate reaches the input track on TopMetal2 through a via stack in the channel. These are the only wires above Metal3.

Output path and VREF
--------------------

Two parts of the routing follow from the first extractions, in which the supply current of the pull-up and the output current took the channel and the primitives' own tracks.

The pull-up runs in triode with about 70 mV across it, so tens of millivolts of wiring drop change its current. Its drains are joined in the row by a 0.24 um track 198 um long. The layout taps that track, the follower's source rail and ring at intervals of 2 to 4 um through columns of the rows that hold no Metal2, onto a 2 um Metal3 bus above the two rows. The pull-up row's source rail is tapped the same way to the VDD rail.

VREF is VDD less I0 times Rref. With Rref's VDD end on the shared lower rail, the drop of the pull-up current on the VDD rails moved VREF with the output, a positive loop that the loop-gain probe read as a loop gain starting at -179 degrees. Rref's VDD end now runs on a line of its own, a channel trunk that meets VDD only at the rail's left end, where the port is labelled.

Checks
------

Each of the four cells is DRC and LVS clean alone in the sign-off, and ``make check-layout`` checks the guard rings and dummies of every part, LU.b and the wide-metal spacing of the whole cell, and that every device lies in a listed part.
