Transmission gate
=================

Every switch of the resonator is the cell ``transmission_gate``, an sg13_hv_nmos and an sg13_hv_pmos in parallel between ``a``, the driven side, and ``b``, the capacitor side. The NMOS gate is on ``clk`` and the PMOS gate on ``clkb``, so the gate is closed while ``clk`` is high. Between them the two devices conduct over the whole signal range. The NMOS carries the low levels, the PMOS the high ones, and in between both are weak, which is where the on-resistance peaks.

When the gate opens, the inversion charge of each main device has to leave its channel, and roughly half of it goes out through each end. The half that reaches ``b`` stays on the capacitor as a signal-dependent error. To cancel it, each main device has a dummy on the ``b`` side with its drain and source both on ``b``. A dummy is half as wide as its main device and has the same length, so its whole channel holds half of the main device's channel charge. Its gate is on the opposite phase (the NMOS dummy on ``clkb``, the PMOS dummy on ``clk``), so it turns on exactly as its main device turns off and draws its channel charge from ``b`` just as the main device dumps its half there. The same sizing also cancels the clock feedthrough. The dummy couples onto ``b`` through two overlaps of half the width, which add up to the one overlap that the main device has on ``b``, and its gate swings the other way.

The schematic is ``xschem/transmission_gate.sch``, and ``make netlist`` writes ``build/netlist/transmission_gate.spice``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Net
   * - ``a``
     - driven side, the main drains
   * - ``b``
     - capacitor side, the main sources and both diffusions of every dummy
   * - ``clk``
     - main NMOS gate and PMOS dummy gate, high while the gate is closed
   * - ``clkb``
     - main PMOS gate and NMOS dummy gate, the complement of ``clk``
   * - ``vdd``
     - PMOS bodies
   * - ``vss``
     - NMOS bodies

.. list-table::
   :header-rows: 1
   :widths: 18 18 14 12 10 7 7 7 7

   * - Device
     - Model
     - W (one finger)
     - L
     - Fingers
     - D
     - G
     - S
     - Body
   * - main NMOS
     - sg13_hv_nmos
     - 4 um
     - 0.45 um
     - 4
     - a
     - clk
     - b
     - vss
   * - main PMOS
     - sg13_hv_pmos
     - 12 um
     - 0.40 um
     - 4
     - a
     - clkb
     - b
     - vdd
   * - NMOS dummy
     - sg13_hv_nmos
     - 4 um
     - 0.45 um
     - 2
     - b
     - clkb
     - b
     - vss
   * - PMOS dummy
     - sg13_hv_pmos
     - 12 um
     - 0.40 um
     - 2
     - b
     - clk
     - b
     - vdd

Sizing
------

The plan asks for at most 200 ohm over the signal range, which gives a time constant of 0.1 ns with Cs. The size came from a one-off sweep in a scratch ngspice deck, which is not kept in the repository. It took the total widths of the bare devices, without dummies (NMOS 12, 16 and 20 um at L 0.45 um against PMOS 36, 48 and 60 um at L 0.40 um), with the clock at each corner's vdd, and found the worst on-resistance from 0.3 V to 2.7 V.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - NMOS / PMOS width
     - Worst Ron at tt
     - Note
   * - 12 / 36 um
     - 228 ohm
     -
   * - 16 / 36 um
     - 224 ohm
     -
   * - 12 / 48 um
     - 196 ohm
     - only 2 % below the target
   * - 16 / 48 um
     - 172 ohm
     - at 2.20 V, the chosen size, with 284 ohm at slow (1.36 V) and 110 ohm at fast
   * - 20 / 48 um
     - 169 ohm
     -
   * - 20 / 60 um
     - 138 ohm
     -

16 / 48 um is the smallest pair with more than 10 % of margin on 200 ohm at tt. The sweep drew each device as one finger of the full width, and the model does not give four fingers exactly the conductance of one finger four times as wide, so the schematic's four fingers come out a few percent lower (see below). These are pre-layout figures.

Characterisation
----------------

``leamatch/measure/switch.py`` runs two benches on any netlist of the cell, the schematic's or signoff's extracted one. The corners are the ``[[corner]]`` tables of the specification (tt, slow and fast, with their process, vdd and temperature), and the MOS models come from the kit's ``cornerMOShv.lib`` (``mos_tt``, ``mos_ss``, ``mos_ff``).

The on-resistance bench closes the gate with ``clk`` at the corner's vdd and ``clkb`` at 0 and sweeps ``a`` and ``b`` together from 0.3 V to 2.7 V in 20 mV steps, one DC sweep a corner. ``a`` sits 0.5 mV above the signal voltage and ``b`` 0.5 mV below it, and Ron is the 1 mV difference over the current. That current is the mean of what enters ``a`` and what leaves ``b``, so the junction leakage of both nodes to the body cancels.

The charge bench drives ``a`` from an ideal source at 0.3 V, 1.5 V and 2.7 V and loads ``b`` with 0.5 pF to vss, one gate for each level in a single transient at tt. The gate starts closed from the operating point, and at 5 ns ``clk`` falls to 0 while ``clkb`` rises to vdd, both in 0.1 ns. The charge is 0.5 pF times the move of ``v(b)`` from 5 ns to 15 ns, so a positive figure means that ``b`` went up. A run fails when ``b`` is more than 1 mV from ``a`` before the edge, or when ``v(b)`` still moves by more than 0.01 fC between 10 ns and 15 ns. The moves are a few mV on 0.5 pF and the difference is taken far below 0.01 fC, so the deck sets ``chgtol=1e-20`` (the default is 10 fC) and tight node tolerances. The run without dummies uses a copy of the netlist, written into the run folder, in which every MOS with both drain and source on ``b`` has its gate tied to its body. Such a dummy never turns on, but its junctions and overlaps still load ``b``, so the two runs differ only in what the dummies do at the edge. Leaving the dummies out would not do, because Magic's extraction can put the junction area of the whole net ``b`` on one dummy (in the extracted cell one PMOS dummy carries 23.6 pm2 of source area and 163 um of perimeter). The copy fails when it finds no such device.

``make characterise`` runs the command on signoff's extracted netlist (``build/extracted/transmission_gate.spice``), writes ``build/characterise/transmission_gate.txt`` and prints it, and ``make`` and ``make test`` run it. It gives these figures:

.. code-block:: text

   make characterise

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Corner
     - Process, vdd, temperature
     - Worst Ron
     - At signal
   * - tt
     - tt, 3.3 V, 27 C
     - 166.1 ohm
     - 2.26 V
   * - slow
     - ss, 3.0 V, 125 C
     - 280.8 ohm
     - 1.32 V
   * - fast
     - ff, 3.6 V, -40 C
     - 106.1 ohm
     - 2.58 V

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Level of ``a``
     - Charge on ``b`` with dummies
     - Charge on ``b`` with the dummies held off
   * - 0.3 V
     - +6.60 fC
     - -21.29 fC
   * - 1.5 V
     - +2.11 fC
     - -4.11 fC
   * - 2.7 V
     - -3.09 fC
     - +37.42 fC

The typical worst case is 17 % below the target. The command fails when it is above 200 ohm, and only the typical figure is held to the target. At the slow corner the gate has 281 ohm, and that is what the settling sees there. The on-resistance of the extracted netlist is the schematic's, since extraction adds only capacitance.

With the dummies held off, the NMOS alone conducts at 0.3 V and its electrons put -21 fC on ``b``. At 2.7 V the PMOS's holes put +37 fC there, and at 1.5 V the two nearly cancel. The dummies bring the largest charge down from 37 fC to 6.6 fC. At 0.3 V they overshoot and the sign turns, because ``a`` is driven by an ideal source, which takes more than half of the main channel charge out through ``a``, while the dummy still draws its full half from ``b``. In the resonator the summing-side switch of a sampling capacitor opens first, so the charge of its driven-side switch does not reach the capacitor, and the charge that matters is that of the summing-side switches at vcm.

The schematic netlist (``python -m leamatch.measure.switch build/netlist/transmission_gate.spice build/runs/switch_schematic``) gives the same on-resistance and +4.74, -0.19 and -7.14 fC with dummies (-16.24, +4.62 and +59.05 fC held off). The extracted cell differs mostly by its wiring capacitance from ``b`` to the two clocks and its junction areas.

Tests
-----

``tests/test_switch.py`` holds the benches to known answers. A 150 ohm resistor between ``a`` and ``b`` reads back within 1 % at every point of the sweep. An ideal switch that opens as ``clk`` falls through 3.29 V, with 10 fF from ``clk`` onto ``b``, must give -0.5 pF x 10 fF x 3.29 V / 0.51 pF (-32.3 fC) within 1 %, sign included.

Two tests compare the schematic with the model's own parameters at 0.3 V and tt, where the PMOS has only 0.3 V of gate drive and is off.

- The on-resistance must lie within 30 % of a hand value. The channel part is BETN Cox (Vgs - Vt), with BETN (the zero-field mobility times Weff/Leff) reduced by the model's vertical-field factor (MUE Eeff)^THEMU. In series with it is the model's RS on both ends, lowered by RSG with gate drive. Cox comes from the model's oxide thickness, and Vt, Weff and Leff from the operating point that ngspice prints for the device.
- The dummies' channel charge must lie within 25 % of half the main NMOS's inversion charge, Weff Leff Cox (Vgs - Vt). The dummies' share of the charge on ``b`` is the bench with dummies less the bench without. From it we take off their overlap coupling, which is cgsol plus cgdol of each dummy integrated over its gate swing in a DC sweep of the clock phases with ``a`` and ``b`` held at 0.3 V. The NMOS dummy's rising gate adds that part and the PMOS dummy's falling gate removes its own. What is left is the NMOS dummy's channel charge, since the PMOS dummy stays off at 0.3 V. The overlap part is large (about 21 fC for the NMOS dummy and 27 fC for the PMOS dummy in that sweep), so without this step the comparison would mean little.

The typical worst on-resistance of the schematic and of the extracted netlist must be at most 200 ohm. Each test fails, naming ``make netlist`` or ``make extracted``, when its netlist is missing.

Layout
------

``leamatch/primitives/transmission_gate.py`` draws the cell from one-finger devices of the kit's generator, with the row code of the input pair and the mirror (*Input pair, cascoded mirror and guard rings*). The NMOS row sits at the bottom inside a substrate ring tied to vss, and the PMOS row above it inside a filled n-well ring tied to vdd. The two rings are 1 um apart (the substrate ring's Activ to the NWell of the n-well ring), so each device is within the 20 um of LU.a or LU.b of its own ring.

The main fingers of a row alternate between ``b`` and ``a`` columns and start and end on ``b``. The dummy fingers abut the two end columns, one at each end for the cell's four main fingers, so a dummy shares its inner column with the main device and its outer column is ``b`` too. With an odd number of dummies the right end takes one more. The main gates are contacted on the side of the row that faces the other row and the dummy gates on the outer side, each with a Metal1 rail. The ``a`` and ``b`` columns run out on Metal3 rails across each row, and four Metal4 straps (``a``, ``clk``, ``clkb``, ``b``, at a pitch of 0.9 um) join the two rows. ``clk`` lands on the NMOS main rail and the PMOS dummy rail, and ``clkb`` on the PMOS main rail and the NMOS dummy rail.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Port
     - Layer
     - Net
   * - ``a``, ``b``
     - Metal4
     - the two sides of the switch
   * - ``clk``, ``clkb``
     - Metal4
     - the two phases
   * - ``vdd``
     - Metal1
     - the n-well ring
   * - ``vss``
     - Metal1
     - the substrate ring

The cell is 12.26 um by 28.52 um (350 um2 in signoff's figure), most of it the two rings. Each cell carries its own rings so that it passes DRC and LVS alone. In the resonator the switches will share rings, since 48 such cells alone would take about 17,000 um2 against the plan's 3,000 um2 for the switches and phase buffers.

signoff's extraction gives 38.9 fF of wiring capacitance in all. The largest part is 13.7 fF from ``a`` to ``b``, which stays across the gate when it is open. It comes from the generator's Metal1 and Metal2 strips over neighbouring ``a`` and ``b`` columns and from the Metal3 rails, which cross the columns of the other net. While a hold capacitor floats, a move of the driven side reaches its plate through it, so the resonator benches on the extracted netlist will show its cost. ``b`` also sees 2.5 fF from ``clk`` and 3.3 fF from ``clkb``, which the charge figures above include.

``leamatch/checks/mos_layout.py`` reads the built GDS back (``check_switch``, run by ``make check-layout``). It finds the main devices of each kind from ``a`` to ``b`` with their gate on their own phase, and the dummies with both diffusions on ``b`` and their gate on the other phase. It fails on any other transistor, on dummies whose width is not half the main width or whose length is not the main length, on a kind without dummies, and on a missing or open ring around each row. The tests build three faulty switches into folders of their own, with full-size dummies, with the dummies' gates on the main phase and with the dummies on ``a``, and the check must fail on each. Requests that the kit cannot draw (``l_n`` below 0.45 um, ``l_p`` below 0.40 um, a width below 0.15 um or below the 1.18 um that the two Metal3 rails need, an odd or zero count of fingers, a device beyond LU.a or LU.b, an unknown kit) raise an error that names the parameter and the limit, and nothing is written. ``w_n``, ``w_p``, ``l_n`` and ``l_p`` must also be whole 10 nm steps, as in the input pair, and the dummies need no check of their own because their fingers have the main width and length.

In ``make test`` the cell passes signoff's DRC, LVS and extraction, and the kit's antenna deck (``make antenna``) finds nothing on it.
