Capacitor arrays
================

Each resonator keeps all eight of its capacitors in one cap_cmim array: Cs and Ch of paths A and B, in both halves. The unit is a 12.86 um square MIM of 250.1 fF (1.5 fF/um2 and 40 aF/um of edge at the typical corner), so Cs is 2 units and Ch is 10 units in ``cap_array_r5`` (resonator 1) and 8 units in ``cap_array_r4`` (resonator 2). A full ring of dummy units, both plates on vss, surrounds the active units. The generator is ``leamatch/primitives/capacitor_array.py``, and ``python -m leamatch.build --map CELL`` prints its placement.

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

The units are placed in quads, four positions at (+-dx, +-dy) about the centre of the array. A quad holds two diagonal pairs, and each pair is point-symmetric, so every capacitor has its centroid exactly at the centre. The resonator needs path A to match path B in each half, so Cs of path A and Cs of path B share their quads, one on each diagonal, and so do the two Ch. A matched pair then sees the same dx^2 and dy^2, which cancels a linear gradient and a bowl-shaped one between the paths. Only a gradient along the diagonals (dx*dy) still acts, with opposite sign on the two paths, so the generator keeps Cs in the quads nearest the centre and orients the quads of each Ch so that dx*dy sums to nearly zero. It anneals the quads from a fixed seed over a fixed count of steps.

The arrays are 6 x 8 units (``cap_array_r5``) and 4 x 10 units (``cap_array_r4``) inside the ring. Both dimensions are even so that the whole array is made of quads.

Wiring
------

The top plates are wired on TopMetal2 tracks that run over the columns and drop through TopVia2 onto each unit. TopMetal1 covers the whole Metal5 plate of every unit, which leaves room for four tracks over each column. A column can therefore hold units of at most four capacitors, and the placement keeps to that. The tracks end on TopMetal1 trunks above and below the array, where the top ports are labelled.

The bottom plates are wired on Metal4 tracks under the rows, with pairs of Via4 cuts in the Metal5 margin at both sides of each unit. They end on Metal5 trunks left and right of the array, which carry the bottom ports. The dummy ring is bridged on Metal5 and TopMetal1 and tied to vss through TopVia1 in every bridge.

Results
-------

The figures below come from ``signoff run signoff/leamatch.toml`` (area and wiring) and from ``python -m leamatch.measure.array_caps build/extracted/CELL.spice`` on signoff's extraction (``make extracted``), at the typical corner without mismatch. ngspice on the same netlist (``--ngspice``) gives the same capacitances to the digits printed.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ``cap_array_r5``
     - ``cap_array_r4``
   * - units (active and dummy)
     - 48 and 32
     - 40 and 32
   * - area (bounding box)
     - 26155 um2
     - 24684 um2
   * - wiring capacitance, all nets
     - 1139 fF
     - 1023 fF
   * - Cs of path A, half p
     - 503.05 fF
     - 503.05 fF
   * - Ch of path A, half p
     - 2515.33 fF
     - 2012.27 fF
   * - F of the four paths and halves
     - 0.199990 to 0.199993
     - 0.249988 to 0.249990
   * - worst A/B ratio error
     - 0.00012 %
     - 0.00053 %
   * - top-plate wiring capacitance of Ch to other nets
     - 120 to 152 fF
     - 99 to 124 fF
   * - top-plate wiring capacitance of Cs to other nets
     - 28 to 42 fF
     - 29 to 38 fF

The wiring adds about 2.8 fF to each Cs and 14 fF (11 fF in ``cap_array_r4``) to each Ch between its own plates, equally for every capacitor, which is why F stays within 0.01 % of its design value. The A/B ratio error above is systematic and comes from the wiring alone. Random mismatch of the units (sigma about 0.085 % between the paths by the kit's model) is much larger and is left to the sndr bench under mismatch.

Most of the top-plate wiring capacitance couples one summing-side plate to another, through the TopMetal2 tracks that cross other units and the sidewalls of neighbouring TopMetal1 plates. The Ch figure loads a summing node while that Ch is in the feedback loop, and the Cs figure while that Cs dumps, so the OTA's settling equation must count both together with the switches and the shield.
