Input pair, cascoded mirror and guard rings
==========================================

The OTA's input pair and its tail mirror are the first MOS primitives. Both are built from one-finger devices of the kit's Magic generator (``sg13g2::sg13_hv_nmos`` and ``sg13g2::sg13_hv_pmos``), abutted at the finger pitch so that neighbours share one source/drain contact column. The primitive adds the gate contacts, the wiring, the dummies and a guard ring. The shared row code is ``leamatch/fingers.py``, and each cell is one module in ``leamatch/primitives/``.

A finger is vertical, with its width along y. The generator draws each finger with a Metal1 and Metal2 strip over both contact columns and no gate contact. Our code extends the poly above or below the Activ to one contact per finger, 0.34 um outside the Activ, and joins the contacts of one gate net on a 0.36 um Metal1 rail. The source and drain nets run on Metal3 rails across the fingers, one band of the finger width for each net, with a column of Via2 cuts wherever a contact column of that net crosses its band. The finger pitch is L + 0.38 um, which is the generator's own spacing of a gate edge to its contact centre (Cnt.f plus half a contact) on both sides.

Input pair
----------

``input_pair`` is an NMOS differential pair at the plan's starting size: L 0.6 um and 12 fingers of 10 um a side (120 um). The fingers come in columns of two around a shared drain, with the sources on the outer contact columns, so that neighbouring columns share a source. The columns follow the pattern ABBA, repeated, and a dummy finger sits at each end of the row:

.. code-block:: text

   D  AA BB BB AA  AA BB BB AA  AA BB BB AA  D

Each ABBA group has the centroids of A and B at its own centre. The gates of A are contacted above the row and those of B below it, and the drain rails follow the same order (``da`` in the upper band, ``s`` in the middle, ``db`` in the lower band). The dummies have their gates on vss and both of their diffusions on the common source. They therefore appear in the schematic as one device with drain and source on ``s``, since signoff's LVS keeps such a device.

The gates are the OTA's summing nodes, so the two gate nets must load alike. Otherwise supply and substrate coupling turns into a differential error. A takes the outer columns at both ends of the row, so a rail drawn only over its own fingers would be two columns longer for A than for B (23.14 um against 19.22 um in the plan pair), and it would pass over every drain column of B while B's rail misses the two outer drain columns of A. Both gate rails therefore run from the first to the last active finger. The left dummy is tied down to the ring and the right one up, so each rail has one dummy contact beside one of its ends. The cell is still not exactly symmetric, because the outer fingers of A face the dummies' gates and those of B never do.

``python -m leamatch.measure.pair_caps`` reads the total capacitance of each gate net and the two gate-to-opposite-drain terms from signoff's extracted netlist, and fails when the gates differ by more than 0.1 fF or the cross terms by more than 0.05 fF. ``make characterise`` runs it on the plan pair (``build/extracted/input_pair.spice``), where it gives the figures below. The first column is the same read-out of signoff's extraction of the earlier layout (commit 2725db1), with the rails drawn over each net's own fingers and both dummies tied down.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Own-finger rails (fF)
     - Equal rails (fF)
   * - C(ga), total
     - 19.575
     - 19.701
   * - C(gb), total
     - 18.997
     - 19.664
   * - C(da, gb)
     - 0.571
     - 0.680
   * - C(db, ga)
     - 0.680
     - 0.680

The residue of 0.038 fF between the gates lies in their capacitance to vss (9.152 fF for ga against 9.114 fF for gb), the net of the ring and of the dummies' gates.

The width was chosen from a sweep of W on the kit's typical model for gm/Id of 10 at 0.35 mA. The pair's bench (``leamatch/measure/pair_gm.py``) runs the schematic netlist at the typical corner with a 0.7 mA ideal tail, both gates at 1.5 V and the drains held at 2.5 V. It steps the differential input by +-1 mV and divides each side's change of drain current by the change of its own gate-source voltage. It gives 3.608 mS a side at 0.350 mA (gm/Id 10.3, with the common source at 0.583 V), which is 3.1 % above the sizing figure of 3.5 mS. The extracted netlist gives the same figure, since extraction adds only capacitance. The test holds both within 10 % of the sizing figure, and a netlist of linear sources with a known 2 mS checks the method.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Port
     - Layer
     - Net
   * - ``ga``, ``gb``
     - Metal1
     - gates of A (above the row) and B (below it)
   * - ``da``, ``db``
     - Metal3
     - drains of A and B
   * - ``s``
     - Metal3
     - common source
   * - ``vss``
     - Metal1
     - the substrate ring and the dummy gates

Cascoded mirror
---------------

``cascode_mirror`` is the plan's NMOS tail mirror: 0.7 mA out of a 50 uA reference, in units of 25 uA, each two fingers of 5 um at L 1 um. The reference takes 2 units and the output 28, and the cascodes have the same units. On the kit's typical model a unit at 25 uA has about 0.2 V of overdrive. The reference is diode-connected through its cascode, so ``iin`` drives the mirror gates and the cascode gates come out on ``gc``, for a bias from the OTA's bias network.

The mirror devices take the two middle rows and the cascodes the outer two. The first mirror row holds half of each device with the reference units in the middle, and the second row is the first reversed. The cascode rows follow the same pattern. Every device is therefore point-symmetric about the centre of the cell, and the reference and output devices share one centroid in x and y. The mirror rows are one continuous Activ each, since all their units share the source. A reference and an output cascode share no diffusion net, so a cascode row is split into an island for each run of equal units, and each island ends in a dummy whose two diffusions are on its own source net and whose gate is on ``gc``. The mirror rows end in dummies with their gates on ``iin`` and their diffusions on the source rail. The two mirror rows face each other with their gate contacts, which form one Metal1 block. The nets are joined across the rows by Metal4 straps, two a net placed symmetrically about the centre. Where the rows are too narrow for ten straps (a mirror of few units), one strap a net is drawn at a closer pitch. The source rails of the mirror rows run out to the ring on both sides.

The mirror's bench (``leamatch/measure/mirror.py``) runs the netlist at the typical corner with 50 uA into ``iin``, the cascode gates at 1.2 V and the output swept by an ideal source. The cascode gate is the cascode's Vgs with its body effect (0.90 V) plus the mirror device's overdrive (0.21 V) and 0.1 V of margin. With the output 0.6 V above vss, about where the tail node of the OTA sits, the schematic gives:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - output current
     - 0.699 mA
     - 0.15 % below 14 times 50 uA
   * - output resistance
     - 140 kOhm
     - the output cascode has only 0.32 V across it at this point
   * - compliance
     - 0.38 V
     - lowest output voltage with the current within 1 % of its value at 0.6 V
   * - reference mirror drain (x1)
     - 0.29 V
     - above the 0.22 V of overdrive, so the reference is saturated

The extracted netlist gives the same figures at DC, since extraction adds only capacitance. The test holds the output current within 2 % of 0.7 mA on the schematic and the extracted netlist, and a netlist of linear sources with a ratio of 14 and 10 kOhm of output resistance checks the method.

``cascode_mirror_p`` is the PMOS variant of the same size, with the sources on vdd inside a filled n-well ring. It is signed off beside the NMOS cell, for the top sources and the PMOS bias mirrors that follow. The same bench, with the cascode gates 1.7 V below vdd and the output 0.6 V below vdd, gives 0.698 mA (0.36 % low) but only 33 kOhm, because the weak hv PMOS needs about 0.38 V of overdrive at this current density and the output cascode is out of saturation with 0.19 V across it. At this size the PMOS mirror needs about 0.62 V of headroom, which the sizing of the top sources must allow for.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Port
     - Layer
     - Net
   * - ``iin``
     - Metal4
     - reference current in, and the mirror gates
   * - ``out``
     - Metal4
     - output drain
   * - ``gc``
     - Metal4
     - cascode gates
   * - ``vss`` (``vdd``)
     - Metal1
     - the ring and the mirror sources

The internal nets ``x1`` (reference mirror drain) and ``x2`` (output mirror drain) are labelled in the top cell but are no ports.

Guard rings
-----------

``guard_ring.ring`` draws a closed ring around any box: a p+ substrate tap tied to vss, or an n+ tap in an n-well tied to vdd. The Activ is 0.6 um wide with one row of contacts along its middle and Metal1 over its whole width. The n-well ring keeps 0.62 um of NWell on both sides of its tap (NW.e1, the larger value, since ThickGateOx is near), and a filled ring covers its whole box with NWell for PMOS devices inside. The MOS primitives place their ring 1 um outside the devices with their ThickGateOx or NWell and every shape they draw.

The cells ``ring_substrate`` and ``ring_nwell`` are the two rings around an empty 70 x 70 um box, the plan's OTA with its boosting amplifiers, CMFB and bias (about 5,000 um2).

Every NMOS must lie within 20 um of a substrate tie (LU.b), and every PMOS within 20 um of an n-well tie (LU.a). The primitives check the farthest point of every device's Activ from the taps of their ring and refuse a request that breaks the rule, naming the parameters that set the size. In the pair the farthest point is 6.52 um from the ring (half a finger, the gate contact offset, half a gate rail and the ring's clearance). The n-well ring's tap lies 0.62 um further out than a substrate ring's, so a PMOS mirror reaches the limit about 1 um before its NMOS twin: with (2, 6) units of 10 um fingers, a PMOS mirror is refused from L 1.99 um on, where the NMOS one is still at 19.1 um.

Checks
------

``leamatch/checks/mos_layout.py`` reads a cell back from its GDS with KLayout. It flattens the cell, extracts the transistors with their nets (named by the labels of the top cell) and finds the taps. The tests then hold each built cell to its design:

- the pair's finger pattern from left to right, with the nets of every finger, and the common centroid of A and B;
- the common centroid of the reference and output mirror devices and of the two cascodes, in both mirrors;
- a closed ring of the right kind around all devices, under Metal1 along its whole length, with a contact within 0.5 um of every point of its centre line and on the right net;
- every NMOS Activ within 20 um of a substrate tap, and every PMOS Activ within 20 um of an n-well tap.

``make check-layout`` (``python -m leamatch.checks.mos_layout``) runs the same checks on the built cells, and ``make test`` runs it. The expected finger pattern is written in the check, apart from the generator. Two faults of ``signoff/leamatch.toml`` hold the check to what DRC and LVS cannot see. In one the pair's columns of A and B are drawn side by side, and in the other the mirror's reference units sit at one end of both mirror rows. Both layouts pass DRC and LVS, and the check must fail with "finger pattern" and "common centroid".

The rings are also held to a committed list, because RC extraction sees neither a guard ring nor a shield. ``layout/guards.toml`` names for each cell the rings it must have, each with its kind, its net and what it must enclose (every NMOS or every PMOS Activ of the cell, or a box for the two ring cells), and the routes that must be shielded. ``leamatch/checks/guards.py`` reads the built GDS against it and prints one line for each failure, and ``make check-guards`` runs it in ``make test``. ``mos_layout`` calls the same ring check. A tap is any p+ Activ outside NWell (substrate) or n+ Activ inside NWell (n-well), so a tap butted against a device still counts. The message of a failed ring starts with or contains the words of the table, and each gap or stretch is named by its corners in um.

.. list-table::
   :header-rows: 1

   * - message
     - the ring
   * - ``missing substrate ring``, ``missing nwell ring``
     - no closed tap ring of any kind lies around the target
   * - ``open substrate ring``, ``open nwell ring``
     - the Activ of the right kind would close if its gaps were bridged
   * - ``wrong kind``
     - a closed tap ring lies around the target, but some or all of it is of the other implant or well
   * - ``does not enclose``
     - part of the target lies outside the hole, or a transistor's Activ crosses the ring
   * - ``not tied to NET``
     - the taps reach no label of the ring's net
   * - ``lacks Metal1``, ``no contact within 0.5 um``
     - a stretch has no Metal1 over it, or a stretch of the centre line has no cut within 0.5 um

A shielded route lists its nets (a differential pair is one group), their metal, the shield net and a distance. Every side of every wire must see metal of the same layer on the shield net or on another net of the group within that distance, measured square to the side. The ends of a wire (edges no longer than its width) are exempt. At a concave corner of a wire the stretch of side next to the corner looks along the channel of the side round the corner, so it passes as far as that channel is wide. The metal below must lie under every part of every wire on the shield net, and each shielded net must be one piece with no other label on it. The messages contain ``shield missing`` or ``plane missing`` with the place and length of the stretch, or ``open`` or ``short`` for the nets.

The tests draw small cells with KLayout from the shapes in ``tests/cases/guards_shapes.toml`` and change one thing in each. A closed ring passes, and the same ring with a gap of one grid step (5 nm) fails, as does one without pSD. Contacts 1.16 um apart along the centre line pass, because that is the widest spacing at which every point is within 0.5 um of a cut, and 1.165 um fails. A shield exactly at the listed distance passes and one a grid step further out fails. A shield gap of one grid step, a floating shield and a plane missing under 1 um of route fail. A plane whose edges lie on the wire's edges passes, and one a grid step inside the wire fails.

More planted faults are built by the tests into folders of their own and must fail: a swapped finger of the pair, a reference unit moved by one place in one mirror row, a ring with a 1 um gap, a stretch of ring without contacts and one without Metal1, and a ring on the wrong net. A request below a limit (a length below 0.45 um for sg13_hv_nmos or 0.40 um for sg13_hv_pmos, a width below 0.15 um or below what the rails need, zero fingers or units, an odd count where the pattern needs an even one, an unknown kit) raises an error that names the parameter and the limit, and nothing is written. A width or length must also be a whole number of 10 nm steps, because the kit's generator draws half of it on each side of the gate's centre on Magic's 5 nm grid and rounds an odd half without a message (L 0.455 um would come out as 0.46 um). A guard ring is also refused around a box too small for the hole it leaves, which means a side below 0.21 um (Act.b) or an area below 0.15 um2 (Act.e) for a substrate ring, and a side below 0.62 um (NW.b) for an n-well ring that is not filled. In a ring wider than 0.3 um, a hole whose facing sides run over 1 um must be 0.22 um across (M1.e). The kit's deck passes a 0.21 um hole in a 0.6 um ring over 40 um, but the primitive keeps the written rule.

Sign-off
--------

In ``make test`` (``signoff run signoff/leamatch.toml``) the three MOS cells pass DRC, LVS and extraction, and the two ring cells pass DRC and extraction. Their areas are 428 um2 (``input_pair``), 1,522 um2 (``cascode_mirror``) and 1,782 um2 (``cascode_mirror_p``).

signoff's LVS refuses a cell whose schematic holds no device, and a ring around an empty box holds only taps, which it counts as wires. The LVS items of ``ring_substrate`` and ``ring_nwell`` therefore stay on ``signoff/pending`` with a reason that starts with ``tool:``, and the ring check above stands in for them. The same rings inside the pair and the mirrors are compared by LVS there, through the dummy gates and the source rails that they tie.

signoff does not run the kit's antenna rules, so ``make antenna`` (``python -m leamatch.checks.antenna CELL ...``) runs the kit's ``run_drc.py --antenna_only`` on the pair, both mirrors, the two rings and the transmission gate (*Transmission gate*), each in a run folder of its own under ``build/antenna``, and ``make test`` runs it. The check reads the deck's report itself. It fails a cell on any marker, naming the rule and its count, and on a run that did not complete, which covers a missing GDS or cell, a missing or unreadable report, a report without all 31 rule categories of a complete run and a non-zero exit of the deck. On the cells as built the deck finds nothing, in 4.0 to 4.9 s a cell on an idle machine, most of it the deck's start-up. In the tests an hv NMOS gate of 0.5 um2 on a Metal1 wire fails with ``Ant.b_Metal1`` at a ratio of 201 and passes at 199, because Ant.b allows less than 200, and the longer wire passes with a contacted n+ diffusion on its net, which the deck takes for a protection diode.
