The OTA
=======

The OTA of the resonator is a fully differential folded cascode with an NMOS input pair. Each of its four cascodes has a boosting amplifier that holds the cascode's source at a reference, which gives the gain that a plain folded cascode of the 3.3 V devices cannot reach at 125 C. The output common mode is set through part of the NMOS current sinks, whose gates the switched-capacitor CMFB drives on ``cmc``. The whole cell, boosters and bias included, runs from ``ibias``.

The cell is drawn in ``xschem/ota.sch`` with its symbol ``xschem/ota.sym``. It has no layout yet.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - differential input, the two summing nodes (``outp - outn`` rises with ``inp - inn``)
   * - ``outp``, ``outn``
     - out
     - differential output
   * - ``cmc``
     - in
     - gate of the sinks' common-mode part, driven by the CMFB; raising it pulls both outputs down
   * - ``vbn``
     - out
     - the nominal sink bias, a replica diode at the sinks' current density, for the CMFB's reference
   * - ``ibias``
     - in
     - 20 uA into the cell
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V supply and ground

``vbn`` is not among the ports that the OTA's issue lists. The CMFB charges its refresh capacitors between vcm and the nominal sink bias, and the output common mode then sits at vcm only as far as ``cmc`` settles at that same bias. A reference from the OTA's own bias line keeps the two equal at every corner, so the cell gives it out.

Circuit
-------

Side a of the core carries the device whose gate is ``inp``. Its drain is the folding node ``fa``, where the top source ``top_a`` feeds 1.25 times half the tail current and the PMOS cascode ``pc_a`` takes the rest down to ``outn``. Below ``outn`` the NMOS cascode ``nc_a`` and the split sinks ``sink_a`` (on the bias line) and ``sinkc_a`` (on ``cmc``) carry the same current. Side b is the mirror image and drives ``outp``. The tail is a cascoded mirror (``tail``, ``tailc``).

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 50

   * - Group
     - Device
     - L
     - Sizing rule
   * - input pair ``in_a``, ``in_b``
     - sg13_hv_nmos
     - 0.6 um
     - gm/Id of 10 at tt, fingers in fours for the pair's ABBA columns
   * - tail ``tail``, ``tailc``
     - sg13_hv_nmos
     - 1 / 0.6 um
     - 2.5 uA/um, the cascoded mirror's unit; the cascode is short to keep the tail's two devices within the 0.56 V that the pair leaves at slow
   * - top sources ``top_a``, ``top_b``
     - sg13_hv_pmos
     - 0.6 um
     - 1.25 times the tail, 0.32 V of saturation voltage at slow with 0.45 V across them
   * - PMOS cascodes ``pc_*``
     - sg13_hv_pmos
     - 0.45 um
     - 0.30 V of saturation voltage at slow
   * - NMOS cascodes ``nc_*``
     - sg13_hv_nmos
     - 0.6 um
     - 0.25 V of saturation voltage at slow
   * - sinks ``sink_*``, ``sinkc_*``
     - sg13_hv_nmos
     - 1 um
     - 2.5 uA/um, 40 % of the current in the part on ``cmc``
   * - boosters ``bp*``, ``bn*``
     - both
     - 0.45 um in the signal path, 1 um in the current sources
     - 25 uA in each input device, 50 uA in each folding source, 100 uA a booster
   * - bias
     - both
     - 0.45 to 1 um
     - 5 uA branches from ``ibias``

Boosting amplifiers
-------------------

Each booster is a folded single-ended amplifier. The two that serve the PMOS cascodes (``bpa_*``, ``bpb_*``) have an NMOS input pair, because they sense the folding node 0.45 V below vdd. They fold into PMOS cascodes and an NMOS mirror, and their output drives the PMOS cascode's gate (``gpa``, ``gpb``). The two that serve the NMOS cascodes (``bna_*``, ``bnb_*``) have a PMOS input pair, since they sense the sinks' drains at 0.4 V, and fold into NMOS cascodes and a PMOS mirror (``gna``, ``gnb``). Each compares its node with ``vrefp`` or ``vrefn``, and each inverts, since a cascode's source follows its gate.

A clamp pair holds every booster output within 0.3 V of its bias. The PMOS clamp (``*_clu``) has its source on the output and starts to conduct when the output rises 0.3 V above the replica of its bias, and the NMOS clamp (``*_cll``) does the same 0.3 V below. Their gates come from replica branches in the bias, so the clamp levels follow the corner. At the operating point the clamps carry at most 26 nA (the NMOS booster's PMOS clamp at slow), against the booster's 25 uA branches.

Bias
----

``ibias`` enters a reference diode-connected through its cascode (``ref``, ``refc``), and its node is the gate line of every NMOS current source of 1 um. The NMOS sinks of the bias branches are cascoded like the reference, so that their drain voltage does not move their current. A PMOS diode (``d_bpl``) makes the gate line of the PMOS current sources of 1 um, and diodes at chosen densities give the gates of the tail cascode and of the boosters' cascodes at the voltages that the slow corner needs. Each of those cascodes has its source above its body, so the sizing adds the threshold shift that a one-device run of the kit's model gives at that voltage (0.08 V for the tail cascode and 0.17 V for the PMOS booster cascode at slow). The tail's lower device then keeps 0.21 to 0.29 V across it over the corners, against 0.19 to 0.26 V of saturation voltage, which is a small margin. The bias starts by itself: while it carries no current, the source of ``ibias`` pulls that node toward vdd, and the device ``start`` (drain on vdd, gate on ``ibias``, source on ``vbtc``) lifts ``vbtc`` until the reference's cascode conducts, after which its gate sits 0.20 to 0.33 V below its source (``ota_powerup`` at the three corners) and it is off.

The boosters' references come from two rppd strings. On the PMOS side a string from vdd has taps 0.15, 0.45 and 0.75 V below vdd. The middle tap is ``vrefp``, so the folding nodes sit 0.45 V below vdd and ripple on vdd stays common mode. The other taps feed replicas of the PMOS cascode whose gates are the bias of ``gpa`` and ``gpb`` moved 0.3 V up and down, and the clamps' replicas below them give the clamp gates. The NMOS side mirrors this from vss, with ``vrefn`` at 0.4 V. The top sources are biased by a replica of a top source and its cascode, with the replica's drain at ``vrefp`` through a cascode on the replica gate ``grp``, so the top sources carry 1.25 times the tail at their own drain voltage.

Sizing
------

``leamatch/sizing/`` holds the sizing. ``python -m leamatch.sizing.devices`` sweeps one sg13_hv_nmos and one sg13_hv_pmos of 10 um at L 0.45, 0.6 and 1 um, |Vds| 0.4, 0.8 and 1.5 V and the three corners, and writes the tables ``leamatch/sizing/tables/*.csv``: current density, gm/Id, gm/gds, saturation voltage, threshold, the gate capacitance in its parts and the junction capacitances. ``leamatch/sizing/switches.py`` measures the cell ``transmission_gate`` at each corner, its worst on-resistance and its capacitance at ``a`` when closed and when open. ``leamatch/sizing/ota.py`` then sizes every group by the rules above and predicts its figures at each corner by hand equations.

- DC gain: the pair's gm into the two boosted cascodes, each the cascode's intrinsic gain times the resistance below it times one plus its booster's gain.
- The dump phase of the resonator around the OTA, as a half circuit: Cs and Ch of resonator 1's array (0.5 and 2.5 pF from the array's units), the summing node's parasitics (the pair's gate, two closed and four open switches, the shielded route's hand value and 0.15 pF of the array's top-plate wiring), and at the output the next stage's Cs, 0.25 pF for the CMFB, one closed input switch, one closed and three open switches and 20 fF of wiring. The two switches in series with Ch and the two in the Cs path carry their on-resistance.
- GBW and the loop's crossover and phase margin follow from that network with the pair's gm, and the folding node's and sink drain's poles, each lifted by its booster's loop gain at that frequency.
- Each booster's unity-gain frequency is its gm into the cascode's gate capacitance, and its phase margin counts the main folding node's pole and its own folding node's.
- Swing: each output between the saturation edges of its cascodes, less 50 mV, centred on vcm.
- Settling: the plan's equation. Part of a full step of 2.4 V appears at once by charge sharing, the rest slews at half the tail current into the load until the closed loop's own slope takes over, the starved cascode's booster brings its gate back, and the rest settles as the closed loop of the predicted crossover and margin does.

The sizing steps the tail current in 25 uA steps from 0.3 mA and keeps the first that settles within 9 ns at the slow corner, and checks the plan's rules on every figure. ``python -m leamatch.sizing.ota`` prints the sizes, the figures, the settling and the faults' predictions, and exits non-zero when a rule is missed. ``python -m leamatch.sizing.schematic`` writes the sizes into ``xschem/ota.sch`` by instance name, and a test fails when the two disagree.

The sizing picks 0.650 mA of tail current, and predicts 8.96 ns of settling at the slow corner (4.31 ns slewing, 0.51 ns booster recovery, 4.14 ns linear). A transient of the dump phase at the slow corner, with the OTA schematic and the extracted switch and array cells, fails the 10 ns row. The main sizes:

.. list-table::
   :header-rows: 1

   * - Device
     - W
     - L
     - Fingers
     - Current
   * - ``in_a``, ``in_b``
     - 106.32 um
     - 0.6 um
     - 12
     - 325 uA
   * - ``top_a``, ``top_b``
     - 231.84 um
     - 0.6 um
     - 24
     - 812.5 uA
   * - ``pc_a``, ``pc_b``
     - 117.48 um
     - 0.45 um
     - 12
     - 487.5 uA
   * - ``nc_a``, ``nc_b``
     - 110.00 um
     - 0.6 um
     - 11
     - 487.5 uA
   * - ``sink_*`` and ``sinkc_*``
     - 117 and 78 um
     - 1 um
     - 12 and 8
     - 292.5 and 195 uA
   * - ``tail``, ``tailc``
     - 260 um
     - 1 and 0.6 um
     - 26
     - 650 uA

The switch cell loads the summing node far more than the plan assumed. A closed transmission gate of the resonator's size shows 207 fF at its ``a`` side in its schematic at every corner, and 174 fF after extraction, the channel of 48 um of PMOS and 16 um of NMOS against the gate lines. The plan counted about 20 fF for each summing-side switch, which is an open gate's figure (29 fF here). With two closed gates on each summing node and two on each output, beta is 0.63 and the load 2.3 pF, where the plan's settling budget took 0.73 and 1.6 pF. The tail current was chosen with the measured figures.

Figures
-------

``ota_ac`` on the schematic is the ``spec`` check of ``signoff run signoff/leamatch.toml --only spec`` on the sizes above, with signoff's extracted netlist of the switch cell in the bench. The hand figures are those that ``python -m leamatch.sizing.ota`` prints.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand, tt
     - ota_ac, tt
     - Hand, slow
     - ota_ac, slow
     - Hand, fast
     - ota_ac, fast
     - Plan or row
   * - DC gain (dB)
     - 106.1
     - 104.9
     - 100.3
     - 97.7
     - 108.8
     - 107.6
     - at least 66
   * - GBW (MHz)
     - 240.5
     - 276.2
     - 203.3
     - 236.7
     - 269.7
     - 306.3
     -
   * - loop crossover (MHz)
     - 141.0
     - 153.3
     - 112.0
     - 121.7
     - 163.7
     - 176.9
     -
   * - phase margin (degrees)
     - 76.9
     - 76.7
     - 74.8
     - 74.0
     - 78.4
     - 78.4
     - at least 60
   * - PMOS booster margin (degrees)
     - 62.7
     - 63.9
     - 62.8
     - 63.8
     - 63.0
     - 64.5
     - at least 60
   * - NMOS booster margin (degrees)
     - 76.1
     - 63.5
     - 75.0
     - 64.7
     - 76.8
     - 62.5
     - at least 60
   * - PMOS booster unity gain (MHz)
     - 230.6
     - 248.7
     - 189.8
     - 191.9
     - 259.2
     - 297.2
     - above the crossover
   * - NMOS booster unity gain (MHz)
     - 150.0
     - 244.0
     - 129.7
     - 194.8
     - 164.4
     - 284.7
     - above the crossover
   * - current at 3.3 V (mA)
     - 2.12
     - 2.18
     - 2.12
     - 2.13
     - 2.12
     - 2.25
     - at most 2.5
   * - swing (Vpp)
     - 3.38
     -
     - 2.80
     -
     - 3.49
     -
     - at least 2.4
   * - settling (ns)
     - 8.49
     -
     - 8.96
     -
     - 8.22
     -
     - at most 10 (9 by the sizing rule)

Over 30 seeds at tt, the CMRR at 10.7 MHz lies between 62.2 and 86.3 dB, and each booster keeps at least 61.8 degrees of margin. On the symmetric schematic the CMRR reads the bench's floor of 200 dB.

The hand equations and the bench agree on the main loop within 1 degree and 9 % of crossover, and on the PMOS boosters within 2 degrees and 13 % of unity-gain frequency. For the NMOS boosters the hand figure treats the NMOS cascode's whole gate capacitance as the booster's load, while the bench shows about two thirds of it, because the sink drain follows the cascode's gate. The hand unity-gain frequency is therefore low and the hand margin high, and the bench, whose loop-gain run voids the run below 60 degrees, is the judge. The DC gain by hand is 1 to 3 dB above the bench's, and the GBW 12 to 14 % below it. A test holds the pair's gm within 5 %, the gain within 3 dB, the GBW within 20 % and the current within 5 % of the bench at tt.

Planted faults
--------------

The sizing prints, for the design as built, the figure that each of the plan's faults should give.

.. list-table::
   :header-rows: 1

   * - Fault
     - Predicted
   * - input pair W halved, settle row
     - 11.2 ns at slow, against 9.0 ns, so the 10 ns row catches it
   * - input pair W halved, sndr row
     - 98.1 dB of gain and a residue of 1.3e-7 of the step at the phase end, so SNDR cannot move (a listed miss, as the plan predicts)
   * - one Ch unit dropped, sndr row
     - an error of 11.1 % between the paths, a mirror near -25.1 dBc
   * - CMFB bias via opened, startup row
     - the common mode never settles, so the bench prints the window's 2.2 us

The ota_ac bench
----------------

``xschem/ota_ac.sch`` holds the OTA in the dump phase of path A, configuration X. Each summing node drives its gate through an injection source and an injection current, and carries Ch from the opposite output through two closed transmission gates, Cs through its summing-side and driven-side gates to vcm, four open gates, 0.15 pF of array wiring and the route's 19.3 fF to vss and 7.33 fF between the nodes. Each output carries the next stage's Cs through a closed gate, 0.25 pF to ``cmc``, three open gates and 20 fF. The switches are the cell ``transmission_gate`` itself. A DC-only differential loop (1e12 H from each output to the opposite summing node) and a DC-only common-mode loop (a source ``vbn + 0.5 tanh(100 (vocm - vcm))`` into ``cmc`` through 1e9 H, with 1 F to ground) set the operating point and open above a few millihertz. The limited form of the common-mode loop keeps Newton's operating point on the right solution: with a plain gain of 100 some corners converged to outputs near a rail.

The deck prints ``idd_ma`` at its operating point, writes the node voltages with ``wrnodev``, and runs three AC sweeps from 1 Hz to 10 GHz: differential voltage injection, differential current injection and common-mode voltage injection. The post script ``leamatch/measure/ota_ac.py`` reads them.

- ``dc_gain_db`` is the output over the differential gate voltage at the first frequency, and the sweep must be flat within 0.1 dB over its first decade.
- ``gbw_mhz`` is where that gain falls through one, interpolated in log frequency.
- The loop gain comes from Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), and ``phase_margin_deg`` is the least margin at its downward crossings of one.
- ``cmrr_db`` at 10.7 MHz solves the differential and common-mode runs for the differential and common-to-differential gains; 200 dB is its floor.
- For each boosting loop the post script copies the run's netlist with the cascode gates on ``gpa``, ``gpb``, ``gna`` or ``gnb`` moved to a net of their own, injects voltage and current between the two as for the main loop, and prints ``booster_*_pm_deg`` and ``booster_*_ugf_mhz``. The copy starts from the bench's node voltages, which cuts each operating point from about 2 s of gmin stepping to one Newton solve, and its operating point must equal the bench's within 1e-6. A margin below 60 degrees voids the run.

One run of the bench and its post script takes about 9 s of CPU with the schematic switches and about 26 s with signoff's extracted switches, whose fingers are separate devices. ``signoff run`` runs it at three corners, three more at 3.3 V and over 30 seeds for the cmrr row.

The ota_powerup bench
---------------------

``xschem/ota_powerup.sch`` starts the OTA from an unpowered state. The deck first finds the operating point from ngspice's own start. It then ramps the supply and vcm from 0 V in the time of its parameter ``ramp`` (10 ns and 10 us in ``signoff run``) with no ``.ic`` or ``.nodeset``, and simulates 20 us past the ramp with gear integration at a relative tolerance of 1e-4 and a 50 ns maximum step. ``ibias`` comes from a source of 20 uA that cannot pull its node above vdd. Each output feeds the opposite input through 200 kOhm, each input has 200 kOhm to vcm, and each output carries 2 pF to vss and 0.25 pF to ``cmc``, which follows the SC CMFB's law, vbn + Vocm - vcm.

The post script ``leamatch/measure/ota_powerup.py`` prints ``t_bias_us``: the time after the ramp from which the supply current and ``vbtc`` stay within 5 % and 50 mV of the operating point, counted at the first sample of that stretch. When either is outside at the window's end, the bias never started, and the figure is the window's 20 us. An operating point below 0.5 mA is refused, as it is not the working one, and so is a transient that stops short of the deck's stop time or a window shorter than 20 us, either of which would let a bias that never starts read as a short window. The script also prints ``start_off_v``, ``vbtc`` less ``ibias`` at the operating point.

No row of the specification reads this bench, and signoff runs only the benches that rows read. A row of the project's own, ``bias_start`` in ``signoff/leamatch.toml``, therefore runs it at the three corners and both ramps with a bound of 2 us, the CMFB start-up row's. The row is judged after extraction, so while the OTA has no layout a goal holds its schematic figure to the same 2 us, and the fault ``start_device_removed`` takes the device ``start`` out of the schematic and must fail the row.

With ``signoff sim signoff/leamatch.toml ota_powerup --schematic``, the bias is within its bands 0.34, 0.39 and 0.29 us after the 10 ns ramp at tt, slow and fast, and already at the ramp's end after the 10 us ramp. Over 30 seeds at tt after the 10 ns ramp it takes 0.33 to 0.35 us, and ``start_off_v`` lies between 0.22 and 0.28 V.

Open
----

The OTA has no layout, so the dc_gain, phase_margin and current rows stay open with the schematic figures in their reasons, and cmrr is measured on the schematic only. The swing and noise benches, the CMFB and the settle bench come with the next issues. The clamps are drawn and biased, but no bench yet kicks the summing nodes hard enough to show them working.
