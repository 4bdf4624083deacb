Capacitor arrays
================

Each resonator keeps all eight of its capacitors in one cap_cmim array: Cs and Ch of paths A and B, in both halves. The unit is a 12.86 um square MIM of 250.1 fF (1.5 fF/um2 and 40 aF/um of edge at the typical corner), so Cs is 2 units and Ch is 10 units in ``cap_array_r5`` (resonator 1) and 8 units in ``cap_array_r4`` (resonator 2). A ring of narrow dummies, both plates on vss, surrounds the active units. The generator is ``leamatch/primitives/capacitor_array.py``, and ``python -m leamatch.build --map CELL`` prints its placement.

Two more arrays are built and signed off with every run to hold the generator to its size limits. ``cap_array_min_unit`` has two unmatched capacitors of four 2.0 x 2.3 um units, the smallest unit it accepts, and ``cap_array_max_unit`` has two matched paths with Ch twice Cs in 30 um units, the largest.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 26 16 38

   * - Port
     - Plate
     - Layer
     - Capacitors
   * - ``<cap>_top``
     - top, summing side
     - TopMetal1
     - cs_ap, cs_an, cs_bp, cs_bn, ch_ap, ch_an, ch_bp, ch_bn
   * - ``<cap>_bot``
     - bottom, driven side
     - Metal5
     - the same eight
   * - ``vss``
     - both plates of the dummy ring
     - TopMetal1
     - dummies

A port name is the capacitor, its path and its half followed by the plate, so ``ch_bn_top`` is the top plate of Ch in path B, negative half.

Placement
---------

The units are placed in quads, four positions at (+-dx, +-dy) about the centre of the array. A quad holds two diagonal pairs, and each pair is point-symmetric, so every capacitor has its centroid exactly at the centre. The resonator needs path A to match path B in each half, so Cs of path A and Cs of path B share their quads, one on each diagonal, and so do the two Ch. A matched pair then sees the same dx^2 and dy^2, which cancels a linear gradient and a bowl-shaped one between the paths. Only a gradient along the diagonals (dx*dy) still acts, with opposite sign on the two paths.

Cs has a single quad in each half and cannot cancel that gradient, so the matched pairs with the fewest units are placed first, in the quads of least \|dx*dy\| and nearest the centre. Among equal quads a pair takes a column it already holds, then an empty one, to keep the TopMetal2 tracks of a column free. In both resonator arrays, and for Ch of 6, 12 or 16 units with Cs of 2, Cs then sits in the quad at (0.5, 0.5) in one half and at \|dx*dy\| = 0.75 in the other, the least that two quads can have. The remaining quads are annealed from a fixed seed over a fixed count of steps, and the quads of each Ch are oriented so that its dx*dy sums to nearly zero.

The rule does not always hold. Where the pinned quads leave no placement within the tracks of the columns, the generator anneals all quads instead and sets ``Placement.centred`` to False, which ``--map`` prints. Cs of 6 units with Ch of 24 units is such a set. Where every matched pair has the same count there is no smaller pair to favour, and ``centred`` is None.

The arrays are 6 x 8 units (``cap_array_r5``) and 4 x 10 units (``cap_array_r4``) inside the ring. Both dimensions are even so that the whole array is made of quads.

Dummy ring
----------

The dummies are cap_cmim devices from the kit's generator, 2.00 um across the ring and as long as the units beside them, with 2.00 um square dummies at the corners. They have the layers of a unit (MIM, its Metal5 plate, the MIM contacts and TopMetal1) and sit at the same plate space from the outer units as the units have from each other, so that every outer unit has a MIM edge at the same distance on all four sides. The kit's generator draws no side below 2.00 um (it widens a shorter one and says so only on stderr), which sets the dummy width, and a 2.00 um square corner is 4 um2, well above the 1.30 um2 of MIM.f. Extraction gives every unit its drawn size, so no read-out can show edge units against inner ones. The ring rests on layout practice, and the kit's mismatch model, which depends on area only, does not see it either.

The dummies are bridged on Metal5 and TopMetal1 and tied to vss through TopVia1 in every bridge. TopMetal1 runs unbroken along each side of the ring, so that no TopMetal1 edge ends near a MIM edge (MIM.e).

Wiring
------

The top plates are wired on TopMetal2 tracks that run over the columns and drop through TopVia2 onto each unit. The TopMetal1 of every unit spans the full width of its Metal5 plate, which leaves room for four tracks over each column, and keeps the kit generator's inset of 0.2 um inside the MIM along the column. The rows are therefore set by the 0.6 um space of wide Metal5 (Mn.f) rather than by TopMetal1, and the columns by the four tracks. A column can hold units of at most four capacitors, and the placement keeps to that. The tracks end on TopMetal1 trunks above and below the ring, where the top ports are labelled. A unit gets two TopVia2 cuts where its TopMetal1 holds both landings (a unit side of 5.3 um or more) and one cut below that.

The bottom plates are wired on Metal4 tracks under the rows, with pairs of Via4 cuts in the Metal5 margin at both sides of each unit. They end on Metal5 trunks left and right of the ring, which carry the bottom ports. The trunks are 1.0 um wide at the 0.24 um space of Mn.e, because no Metal5 beside them is wider than 10 um.

Requests
--------

A request that the generator cannot draw cleanly raises ``ArrayError`` naming the parameter and the limit, and nothing is written. The unit sides are whole 10 nm steps because the kit's cap_cmim generator draws half of each side on either side of the unit's centre on Magic's 5 nm grid, and a side of 12.865 um would come out as 12.87 um.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Limit
     - Reason
   * - ``unit_w``, ``unit_l``
     - 2.0 to 30 um, in 0.01 um steps
     - the sides that the kit's Magic generator draws as asked
   * - ``unit_l``
     - at least 2.3 um
     - TopMetal1 of at least 1.9 um for the landing of one TopVia2 (TV2.a, TV2.c)
   * - unit area
     - 1.30 to 5625 um2
     - MIM.f and MIM.g
   * - corner dummy area
     - at least 1.30 um2
     - MIM.f
   * - ``cell``
     - letters, digits and underscores, starting with a letter
     - a name that Magic and GDS take as it is
   * - ``counts``
     - positive integer counts, lower-case names
     - an odd count only where the array has a centre unit
   * - ``matched``
     - a list of pairs of names, each pair of the same even count
     - each pair shares its quads

The Magic runner also fails a run in which the kit's generator printed one of its own complaints ("Capacitor width must be <= 30.0" and the like), because the generator then draws another size and goes on.

Results
-------

The figures below compare the arrays of the first turn (full-size dummy ring, at commit c63c8f3) with the arrays as now built. Area and wiring capacitance come from ``signoff run signoff/leamatch.toml`` (figures ``CELL.area_um2`` and ``CELL.wiring_fF``). The capacitances come from ``python -m leamatch.measure.array_caps build/extracted/CELL.spice`` on signoff's extraction (``make extracted``), at the typical corner without mismatch, and ngspice on the same netlist (``--ngspice RUN_DIR``) agrees with that hand sum within 1e-6.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ``r5`` before
     - ``r5`` now
     - ``r4`` before
     - ``r4`` now
   * - units (active and dummy)
     - 48 and 32
     - 48 and 32
     - 40 and 32
     - 40 and 32
   * - area (bounding box), um2
     - 26155
     - 17920
     - 24684
     - 16614
   * - share of the box that is active MIM
     - 30 %
     - 44 %
     - 27 %
     - 40 %
   * - wiring capacitance, all nets, fF
     - 1139
     - 1061
     - 1023
     - 918
   * - Cs of path A, half p, fF
     - 503.05
     - 502.65
     - 503.05
     - 502.66
   * - Ch of path A, half p, fF
     - 2515.33
     - 2513.40
     - 2012.27
     - 2010.68
   * - F of the four paths and halves
     - 0.199990 to 0.199993
     - 0.199985 to 0.199990
     - 0.249988 to 0.249990
     - 0.249993 to 0.249995
   * - worst A/B ratio error
     - 0.00012 %
     - 0.0025 %
     - 0.00053 %
     - 0.00053 %
   * - top plate of Ch to vss, fF
     - 27 to 37
     - 20 to 29
     - 27 to 42
     - 20 to 33
   * - top plate of Ch to other nets, fF
     - 92 to 124
     - 80 to 106
     - 67 to 88
     - 64 to 88
   * - top plate of Cs to vss, fF
     - 2.4 to 7.1
     - 1.6 to 6.3
     - 3.5 to 8.4
     - 2.1 to 7.2
   * - top plate of Cs to other nets, fF
     - 25 to 37
     - 21 to 34
     - 24 to 34
     - 21 to 28

The narrow ring and the shorter row pitch bring both arrays within the area plan (19,000 um2 for resonator 1), and the sign-off run holds them there with a goal on each area (at most 19,000 and 17,000 um2).

The wiring adds about 2.4 fF to each Cs and 12 fF (10 fF in ``cap_array_r4``) between its own plates, nearly equally for every capacitor, which is why F stays within 0.01 % of its design value. The A/B ratio error above is systematic and comes from the wiring alone. In ``cap_array_r5`` it grew from 0.00012 % to 0.0025 %, from wiring differences between the paths of 0.006 fF on Cs and 0.03 fF on Ch. That is still about a thirtieth of the random mismatch of the units (sigma about 0.085 % between the paths by the kit's model), which is left to the sndr bench under mismatch.

Most of the top-plate wiring capacitance couples one summing-side plate to another, through the TopMetal2 tracks that cross other units and the sidewalls of neighbouring TopMetal1 plates. The Ch figures load a summing node while that Ch is in the feedback loop, and the Cs figures while that Cs dumps, so the OTA's settling equation must count both together with the switches and the shield. In the arrays now built the whole top-plate load of one Ch is 96 to 126 fF, against 99 to 152 fF before.

Each capacitor
~~~~~~~~~~~~~~

The same read-out for every capacitor, before and now. C is the capacitor between its own plates, wiring included, and the last four columns are the wiring capacitance of its top plate to vss (the vss port and the substrate) and to every other net.

``cap_array_r5``, in fF:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Capacitor
     - C before
     - C now
     - to vss before
     - to vss now
     - to other nets before
     - to other nets now
   * - cs_ap
     - 503.05
     - 502.65
     - 5.0
     - 1.6
     - 30.2
     - 21.1
   * - cs_an
     - 503.05
     - 502.65
     - 7.1
     - 6.3
     - 33.2
     - 31.3
   * - cs_bp
     - 503.05
     - 502.65
     - 2.4
     - 2.4
     - 25.2
     - 27.2
   * - cs_bn
     - 503.05
     - 502.65
     - 4.9
     - 1.8
     - 37.1
     - 34.1
   * - ch_ap
     - 2515.33
     - 2513.40
     - 27.4
     - 21.4
     - 100.2
     - 90.7
   * - ch_an
     - 2515.37
     - 2513.37
     - 28.1
     - 20.0
     - 123.8
     - 105.2
   * - ch_bp
     - 2515.34
     - 2513.43
     - 27.5
     - 28.9
     - 92.4
     - 80.2
   * - ch_bn
     - 2515.38
     - 2513.39
     - 37.2
     - 20.6
     - 112.3
     - 105.5

F = Cs/Ch of ``cap_array_r5`` for each path and half, and the A/B ratio error of each half:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - before
     - now
   * - f_ap
     - 0.1999924
     - 0.1999897
   * - f_an
     - 0.1999904
     - 0.1999893
   * - f_bp
     - 0.1999927
     - 0.1999847
   * - f_bn
     - 0.1999903
     - 0.1999880
   * - A/B ratio error, half p
     - -0.00012 %
     - +0.00252 %
   * - A/B ratio error, half n
     - +0.00003 %
     - +0.00064 %

``cap_array_r4``, in fF:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Capacitor
     - C before
     - C now
     - to vss before
     - to vss now
     - to other nets before
     - to other nets now
   * - cs_ap
     - 503.05
     - 502.66
     - 8.4
     - 4.3
     - 29.6
     - 20.7
   * - cs_an
     - 503.05
     - 502.66
     - 5.0
     - 7.2
     - 23.8
     - 23.6
   * - cs_bp
     - 503.05
     - 502.66
     - 3.5
     - 2.1
     - 34.2
     - 21.8
   * - cs_bn
     - 503.05
     - 502.66
     - 4.9
     - 3.4
     - 25.6
     - 28.2
   * - ch_ap
     - 2012.27
     - 2010.68
     - 30.8
     - 32.6
     - 88.2
     - 64.4
   * - ch_an
     - 2012.29
     - 2010.67
     - 34.2
     - 19.9
     - 66.8
     - 88.3
   * - ch_bp
     - 2012.28
     - 2010.67
     - 41.9
     - 29.7
     - 82.5
     - 66.7
   * - ch_bn
     - 2012.29
     - 2010.67
     - 27.2
     - 21.2
     - 71.6
     - 82.4

F = Cs/Ch of ``cap_array_r4`` for each path and half, and the A/B ratio error of each half:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - before
     - now
   * - f_ap
     - 0.2499895
     - 0.2499941
   * - f_an
     - 0.2499883
     - 0.2499934
   * - f_bp
     - 0.2499890
     - 0.2499942
   * - f_bn
     - 0.2499897
     - 0.2499947
   * - A/B ratio error, half p
     - +0.00021 %
     - -0.00005 %
   * - A/B ratio error, half n
     - -0.00053 %
     - -0.00053 %
