Shielded route
==============

The two summing nodes of the resonator run from the top plates of the capacitor array to the OTA's input gates and to the switches that touch them. They are the most sensitive nets of the block, so they travel as a pair on the cell ``shielded_route``. Two wires, ``sa`` and ``sb``, run side by side on one metal along a Manhattan path. A ``vss`` shield runs beside the pair on each side on the same metal, and a ``vss`` plane lies under the whole width on the metal below. Via strips tie each shield to the plane along its length, so the pair is enclosed on every side but the top. No aggressor on the metal below, and no wire beside the pair, can then couple into one summing node more than the other.

The path gives the centre line between the two wires. ``sa`` runs on the left of the path's direction and ``sb`` on the right. At a bend every band of the route reaches across the corner square that its two segments share, so wires, shields and plane stay closed around the corner. The via strips stop 0.5 um short of the square where they would meet. An L-shaped contact area in Magic gets two cut arrays that need not keep their spacing across the corner.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Net
   * - ``sa``
     - left wire, a port at the first point of the path and labelled again at the last
   * - ``sb``
     - right wire, likewise
   * - ``vss``
     - shields and plane, a port on the plane at the first point

The resonator's route is 150 um long with two bends that turn opposite ways, so both wires have the same length and the same neighbours. Its parameters, and the limits that the generator enforces, are below. A request past a limit raises ``RouteError`` naming the parameter and the limit, and nothing is written.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Parameter
     - Plan
     - Limit
   * - ``path``
     - (0, 0), (60, 0), (60, 30), (120, 30)
     - at least two points on the 5 nm grid; every segment horizontal or vertical and at least as long as the route is wide; no segment turns back on the one before; segments that are not neighbours stay 0.24 um apart (Mn.e), except the two legs of an S-bend
   * - ``metal``
     - ``metal4``, plane on Metal3
     - ``metal2`` to ``metal5``
   * - ``width``
     - 0.3 um
     - at least 0.20 um (Mn.a)
   * - ``space``
     - 1.0 um
     - at least 0.21 um (Mn.b), or 0.24 um (Mn.e) once a wire or shield is wider than 0.39 um; a whole number of 10 nm steps, so that the pair sits on the grid either side of the path
   * - ``shield_width``
     - 0.4 um
     - at least 0.29 um, the via strip that ties the shield to the plane

The route is 4.4 um wide. The kit's KLayout deck (``run_drc.py`` without density) found nothing on the planned route, on the narrowest route that the limits allow (0.2 um wires, 0.21 um spaces, 0.29 um shields) with a U-turn and a return at exactly 0.24 um and an S-bend of two 1.61 um segments, and on routes on Metal2 and Metal5. Those runs were made once while the primitive was written. CI runs signoff's DRC on the planned cell alone.

Capacitance
-----------

signoff's extraction of the planned route (``make extracted``), read by ``python -m leamatch.measure.route_caps build/extracted/shielded_route.spice``, which ``make characterise`` runs, gives the figures below beside the hand values.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Extracted
     - Hand
   * - between ``sa`` and ``sb``
     - 7.33 fF
     - 7.40 fF
   * - ``sa`` to ``vss``
     - 19.3 fF
     - 17.85 fF
   * - ``sb`` to ``vss``
     - 19.3 fF
     - 17.85 fF

The hand values (``leamatch.capacitance.route_capacitance``) take the kit's nominal Magic extraction rules for Metal4 over Metal3. The coupling between two facing edges is 49.5 aF/um divided by their separation in um, which gives 7.40 fF between the wires over 150 um at 1.0 um. The same coupling goes from each wire to its shield. To that come the plate of 67.2 aF/um2 under the 0.3 um wire (3.0 fF) and the fringe of 49.5 aF/um from each edge to the plane. Because each edge faces a neighbour 1.0 um away, which takes part of that fringe field, we count half of it (7.4 fF). The half is an estimate, not a field solution. With the whole fringe counted the hand value would be 25.3 fF, 31 % above the extraction. ``route_caps`` fails when an extracted figure lies more than 30 % from the hand value, and the tests hold it to that on the built cell. The two wires load ``vss`` equally to the six digits that the netlist prints (19.2345 fF each, with 0.06 fF through the substrate).

In the differential half circuit each summing node therefore carries 19.3 fF to ``vss`` and twice the 7.3 fF between the wires, about 34 fF in all, which the OTA's settling equation counts with the switches and the array's own top-plate wiring. The whole cell has 72.3 fF of wiring (``shielded_route.wiring_fF``) and a bounding box of 4,128 um2 (``shielded_route.area_um2``), both from ``signoff run signoff/leamatch.toml --only drc,lvs,pex``. The bends leave most of that box empty.

LVS
---

signoff's LVS refuses a cell whose schematic holds no device, and a route holds only wires, so the cell's LVS item stays in ``signoff/pending`` with a reason starting ``tool:``. The schematic ``xschem/shielded_route.sch`` has the three ports alone.

In its place the guard check (``make check-guards``, described in the MOS primitives document under *Checks*) reads the route back from the GDS against ``layout/guards.toml``. ``sa`` and ``sb`` must each be one net from the port at the first point to the label at the last, no two labels may share a net, every side of both wires must see a shield on ``vss`` or the other wire within 1.0 um, and Metal3 on ``vss`` must lie under every part of both wires. The fault ``shield_removed`` of ``signoff/leamatch.toml`` leaves 10 um of the plane out under the first segment, and the check must fail it with "plane missing". The faults ``ring_substrate_removed`` and ``ring_nwell_removed`` do the same for the substrate ring of ``input_pair`` and the n-well ring of ``transmission_gate``, which must fail with "missing substrate ring" and "missing nwell ring".
