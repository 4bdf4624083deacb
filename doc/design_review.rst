Design review
=============

The plan for the resonator, its OTA and its CMFB had a design review before any cell was drawn, and the plan was changed as each finding required. The table below restates the findings of *Design review of the plan* in our own words. Findings 9 to 11 come from its section "Change after the review: a gain-boosted OTA", which covers the move to a gain-boosted folded cascode. Findings 12 to 16 come from its section "Review of the second turn's changes" and stand in the last section below. Every fix now stands in the plan (*leamatch architecture*). Only the capacitor arrays and the behavioural model are built so far. The model's tests and report cover findings 1, 2 and 14 in part, and every other test or run that covers findings 1 to 15 is still planned.

None of findings 1 to 11 is tied directly to the arrays. Finding 8 reads the extraction of ``cap_array_r4``, but the run that covers it is the sndr bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A skew of 0.1 % of T (23.4 ps) between paths A and B mirrors a tone 50 kHz above f0 to 50 kHz below it at -62 dBc. A loop run with it peaked at 61.8 dB of SNDR.
     - high
     - The datasheet asks for 0.05 % jitter and at most 0.005 % of T (1.2 ps) of generator skew, taken from one master edge. The block's own skew is measured on the extracted resonator under mismatch and added to the generator's share. The total is kept within 0.01 % of T (2.3 ps), and the SNDR budget carries the mirror, which is -76.6 dBc together with the worst A/B error of F1 (finding 14).
     - A model test in which a synthetic mirror at -62 dBc caps the estimator at 62 dB (in ``tests/test_model_spectrum.py``), a loop test of the skew mirror against pi f dt, and the sndr bench printing the skew it used (planned).
   * - 2
     - The resonator was written as -F z^-2/(1+z^-2), but the switching gives F z^-1/(1+z^-2). With that form and no DAC delay the loop has roots at 1.097 and 0.911 and is unstable.
     - high
     - The resonator is F z^-1/(1+z^-2), as in equation (3) of the paper *Model with Behavior Simulation*, the reference for the modulator. The DAC charge of resonator 1 enters with its input sample and that of resonator 2 one sample later, which puts the poles at 0.93.
     - Model tests of the pole radius and the NTF zeros from a linearised run of the loop (in ``tests/test_model_loop.py``), and the impulse response of the schematic resonator against the model in sample index and sign (planned).
   * - 3
     - The PSRR bench measured the start-up state and the ripple phase instead of supply coupling. Ch and the SC CMFB are open at DC, and a 2 mV offset puts the outputs on the rails. The lossless resonator keeps that state for the whole record, and a ripple phase near 88 degrees hides one path's coupling by 29 dB.
     - high
     - Pinned start with ``.ic`` (outputs at vcm, summing nodes and Ch plates at zero differential). For each seed the ripple is run at 0 degrees in both signs and at 90 degrees, the quiet response is removed and the worst phase is taken exactly. The relative tolerance is 1e-5.
     - Post-script tests with a constant fs/4 term, a ramp and unequal coupling of A and B, and the psrr row over 30 seeds (planned).
   * - 4
     - The locked rows and the planted faults needed 78 long resonator transients (about 190 us simulated), which is 125 to 310 CPU-minutes and too much for 60 minutes on 2 cores.
     - high
     - Pinned starts, so that only the startup bench simulates the CMFB start-up. Short psrr runs, and a budget of 120 CPU-minutes for the whole run, counted in runs and simulated time.
     - One settle run and one psrr run timed on 2 cores once the resonator is extracted, with the budget table updated from them (planned).
   * - 5
     - Halving the W of the input pair cuts gm by about 25 %, and settling at the slow corner moves from 9 ns to about 10.3 ns, a narrow catch. SNDR moves by less than 0.1 dB because the model samples at the end of the 22.5 ns phase.
     - medium
     - Every fault has a prediction in the plan. The sndr leg of this fault is a listed miss from the start, the sizing code prints each fault's predicted figure, and no design change may be made only to keep a catch.
     - The fault entries, with the miss on the pending list (planned).
   * - 6
     - The settling budget left out the summing-node switches and used the wrong slew rate. The six transmission gates and the shield lower beta from 0.76 to 0.73, each output slews at 226 V/us rather than 450 V/us, and the slow corner needs 9.8 to 10.3 ns against the planned 9 ns.
     - medium
     - The settling equation counts charge sharing, slewing down to SR tau, the switch and shield capacitance and the switch resistance. The summing-side switches are sized with the OTA, ota_ac includes the switch resistance and settle prints the overshoot.
     - The settle row at three corners, and a unit test of the settling equation against an exponential (planned).
   * - 7
     - The planted CMFB via fault either left a node without a DC path, which voids the run, or cut one switch of one bank and still started up in 0.64 us.
     - medium
     - The via is now the bias feed into the refresh switches of both banks. Startup prints the window length when the common mode never settles, and the top cell labels the 16 plate nets of Cs and Ch.
     - The fault entries for lvs and for the startup row (planned).
   * - 8
     - The sndr bench had no source for the ratio of resonator 2, which is not assembled, so F2 and its A/B mismatch were missing from the netlist handed to the command.
     - medium
     - The sndr bench holds ``ota``, ``resonator`` and ``cap_array_r4`` and reads both arrays from their extractions.
     - The sndr row, with F1 and F2 printed for each path (planned).
   * - 9
     - With the top sources equal to the tail, a full slew at the slow corner cuts off a PMOS cascode for about 1.9 ns. Its booster lifts the gate by about 0.75 V and linear settling starts 1.5 ns late, which turns 9 ns into 10 to 11 ns.
     - high
     - Top sources at 1.25 times the tail (0.875 mA each, cascodes and sinks at 0.525 mA, 2.2 mA in all). Booster outputs are clamped to about 0.3 V around their bias, and booster slewing is part of the settling equation.
     - The settle row at the slow corner and the prediction printed by the sizing code (planned).
   * - 10
     - Boosters with 1 um devices in the signal path have a fold-node pole near 280 MHz where a unity-gain frequency near 345 MHz is needed. That leaves about 20 degrees of margin and a 1 % ring with a 2 ns time constant after each slew.
     - medium
     - Devices of 0.45 um in the boosters' signal path and 1 um only in their current sources. At least 60 degrees of booster-loop margin at the slow and fast corners, checked in the sizing code and by a loop-gain run in ota_ac.
     - The loop-gain run in ota_ac and the settle row (planned).
   * - 11
     - The swing budget came from ideal boosters at another bias point. At the slow corner the PMOS cascode needs 0.35 to 0.47 V of saturation voltage, which caps the output at 2.13 to 2.25 V and leaves a centred span of 2.5 to 3.0 Vpp instead of 3.2 Vpp.
     - medium
     - The swing line is restated from the real headroom. The PMOS cascode is sized for 0.3 V of saturation voltage at the slow corner with its width counted in the folding-node pole, and the sizing code prints the span at each corner.
     - The swing and swing_mc rows (planned).

Cases from the second review of the plan
----------------------------------------

A second review of the plan found four cases that it did not handle. Each now has a rule written for the part it concerns, and none of those parts is built yet. The key given with each test is its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 8 20

   * - Case
     - Severity
     - Rule for the part
     - Status
     - Covered by
   * - 1, DAC input. The resonator had no input for the DAC charge, so the loop could not close. Separate DAC capacitors would lower beta from 0.73 to 0.64, and their A/B mismatch against Cs (sigma about 0.08 %) would leave an unshaped mirror near -68 dBc.
     - High, because without it the resonator cannot work in the modulator loop.
     - The resonator has ports dacp and dacn. During the dump the driven plates of Cs go to them instead of vcm, so the input and the DAC share Cs. Benches without a DAC tie both ports to vcm.
     - not built yet
     - An impulse on dacp and dacn of the schematic resonator against the model, in sample index and sign (planned). Key ``todo:case:dac_input``.
   * - 2, switch-charge tone at f0. Unequal charge from pax, paix, pbx and pbix between the two halves repeats every four samples, which is at f0, and integrates on Ch. A charge of 0.33 fC is 0.33 mV at the input, -66 dBc of a 0.7 V tone. The psrr bench removes it with the quiet response and the model leaves it out.
     - High, because a tone at -66 dBc alone keeps the SNDR below the 70 dB row.
     - The extracted resonator run that gives the skew also measures the growth of the quiet output at fs/4. That growth is referred to the input and added to the SNDR model as an in-band tone at f0 for each corner and seed.
     - not built yet
     - A model test in which a synthetic tone at f0 of -66 dBc caps the estimator at 66 dB (in ``tests/test_model_spectrum.py``), and the sndr bench printing the tone it used for each corner and seed (planned). Key ``todo:case:f0_charge_tone``.
   * - 3, hold capacitor opened at both ends together. Both switches of Ch open at the end of pax, and the signal-dependent channel charge of the output-side switch enters Ch. A charge of 1 fC is 0.4 mV on 2.5 pF, 2 mV at the input and about -51 dB of 0.7 V.
     - High, because a signal-dependent error near -51 dB is far larger than a 70 dB SNDR allows.
     - Inside the block each X and IX phase is gated with pae or pbe into an early version. The early versions drive the summing-side switches of Ch, which then open after the next stage samples and before the output-side switches.
     - not built yet
     - A run of the extracted resonator at each corner that checks the order of these three edges and measures the charge left on Ch against the output level (planned). Key ``todo:case:ch_early_release``.
   * - 4, settle reference. A slow tail of 0.4 % with a 40 ns time constant is 0.31 % at 10 ns and 0.23 % at the end of the phase. A band centred on the end-of-phase value sees only 0.08 %, and the row passes.
     - High, because the settling row would pass with about three times its limit left at 10 ns.
     - At each corner the step is run once with every phase of the active path held for 200 ns, early phases included. The waveform up to 10 ns and the centre of the 0.1 % band both come from that run (see finding 6 of the change's review).
     - not built yet
     - A post-script test on an exponential step with a 0.4 % tail of 40 ns, which must fail, and the settle row at three corners (planned). Key ``todo:case:settle_reference``.

Review of the change
--------------------

The rules above change the plan for the resonator, so the change had one review of its own, given only the specification, the reference paper and the change. It worked by hand calculation and small numpy runs of the loop. Its seven findings below are now rules in the description of the resonator, and each has its pending key. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Every bench ties dacp and dacn to vcm, so the sign, sample index and weight of the DAC charge are never measured on the circuit. With the DAC sign reversed the loop's largest pole moves to 1.19 and the states diverge, and with resonator 2 fed v[n] instead of v[n-1] the poles sit on the unit circle and the SQNR falls to 6.6 dB (70.4 dB when right). Every bench would still pass.
     - medium
     - The port convention is written down. dacp - dacn carries -Vref v[n] into resonator 1 and -Vref v[n-1] into resonator 2, the one-sample delay being a register outside the block.
     - A run of the extracted resonator with the input at vcm and a known pattern on dacp and dacn for each path, fitted to x[n] = -x[n-2] - F d[n-1] within 0.1 % in sign, index and weight, and a model test in which the reversed sign fails (planned). Key ``todo:case:dac_convention``.
   * - 2
     - Resonator 1 needs v[n], decided at the end of the previous phase, so the comparator and DAC driver have only the non-overlap and the early lead. Any further delay lands inside the dump, and the settle bench models neither that delay nor the DAC's source impedance. A bench reading 9.5 ns becomes 10.2 ns when a DAC step of 20 % of the output step arrives 2 ns late.
     - medium
     - The settle bench gets a case in which dacp and dacn switch at the worst-case DAC delay of each corner, against a full-scale sample and through a model of the DAC's source impedance.
     - That settle case at three corners (planned). Key ``todo:case:dac_settle_delay``.
   * - 3
     - With input and DAC sharing Cs, ripple on the DAC levels reaches the input one to one and multiplies the bitstream. A numpy run gave about 20 dB of rejection for levels that follow vdd, against the 40 dB row, while the psrr bench ties both ports to vcm and passes.
     - low
     - The source of the DAC levels is stated, and dacp - dacn must reject vdd by the psrr row plus margin, or the DAC driver is drawn into the psrr bench.
     - The psrr bench with the DAC driver in place (planned). Key ``todo:case:dac_supply``.
   * - 4
     - The f0 tone that matters is small. In the ideal loop a tone of about 1.5e-4 of the reference at f0 already brings the peak SNDR to 70 dB, about 90 aC a sample on Cs1. Taking it as the mean of two runs with opposite inputs needs them to cancel to 2.5e-4, beyond what ngspice's default tolerance gives.
     - medium
     - The charge tone is measured with no input at all, by a fit in time, with the solver tolerances set and the figure required to stay when they are tightened ten times.
     - A known fs/4 tone of 100 uV injected into the extracted run and recovered within 10 %, and one seed repeated at ten times tighter tolerance (planned). Key ``todo:case:f0_tone_floor``.
   * - 5
     - An early phase made as pax AND pae falls on the same pae edge on which the next stage samples, so the order of the two rests on one gate delay against the skew of two blocks' buffers. A 50 ps wrong order leaves about 0.1 mV on the sampled value.
     - low
     - The summing-side Ch switches open on a copy of pae delayed by about 0.1 ns, still at least 0.2 ns before pa falls, and the required order is stated with its margin.
     - A run of the extracted resonator at each corner and seed that checks the order and margin of the two turn-off edges (planned). Key ``todo:case:early_release_margin``.
   * - 6
     - If the long-held settle run holds pa and pax but not the early phases, the summing side of Ch opens after 22.2 ns and the OTA runs open-loop for the rest of the 200 ns. The band centre then drifts by hundreds of millivolts against a band of 2.4 mV, and the row fails falsely.
     - medium
     - The settle step is run once with every phase of the active path held, early phases included. The waveform up to 10 ns and the band centre both come from that one run, which is identical to a normal run before the phase would end.
     - A check in the settle post script that the output's slope over the last 50 ns is below a tenth of the band (planned). Key ``todo:case:settle_hold_all``.
   * - 7
     - A band centre taken from a second transient carries that run's error. With a relative tolerance of 1e-3 on nodes near 2 V it can be off by about 1 mV, which moves the reading by about 0.5 ns, so a circuit settling in 10.4 ns reads 9.9 ns.
     - low
     - The same one-run rule as finding 6 removes the second run, and the bench sets its tolerance for the band it measures.
     - As for finding 6 (planned). Key ``todo:case:settle_hold_all``.

Review of the second turn's changes
-----------------------------------

The plan then took in the four cases above, and the first arrays as built (26,155 and 24,684 um2) led to a ring of narrow dummies. One reviewer was given the specification, the plan and a description of the built arrays, and hunted faults in these changes by reading, hand calculation, a numpy run of the loop and two small ngspice decks. Its five findings are below. Only finding 16 concerns a part that is built, the arrays, and its tests run in CI. Each other finding has its own row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - The pinned start holds the outputs, summing nodes and Ch plates, but not the CMFB control node or the plates of Cc and Cr, which have no DC path. A sink gate behind an off switch settled at 0.43 V against a 0.9 V bias, and when the run starts the output common mode moves by about 0.55 V. The upper side of a 2.4 V step then reaches 2.65 V at the slow corner, above the 2.13 to 2.25 V ceiling, and the settle run holds its phases for 200 ns, so nothing refreshes.
     - high
     - The pinned start also holds the CMFB control node and the plates of Cc and Cr at their settled values. Every resonator bench fails a run whose output common mode leaves vcm by more than 20 mV in its measuring window.
     - A settle run at the slow corner that prints its output common mode, and a post-script test with a common mode 21 mV off, which must fail (planned). Key ``todo:case:cmfb_pinned_start``.
   * - 13
     - The sign-off run does not fit the CI time. The plan's own table adds up to about 65 us of resonator transient (psrr 25 us, startup and its fault 26 us, sndr quiet runs 11 us, settle 2.5 us), about 226 CPU-minutes at the estimated device cost against a budget of 120, while the plan claimed 30 us. A synthetic resonator of the same size timed afterwards needed 146 CPU-minutes.
     - high
     - The plan states the full sum and the levers in order (startup at its own tolerance and step, psrr and quiet runs of 8 samples, then the cost measured on the extracted resonator). The resonator schematic is timed as soon as it exists. Seeds and corners are never cut.
     - One psrr run and one startup run timed on the resonator schematic, and the budget table updated from them (planned). Key ``todo:case:signoff_time_budget``.
   * - 14
     - The SNDR budget had no line for capacitor mismatch. The kit's mismatch gives a worst A/B error of F1 near 0.13 % in 30 samples. At 0.7 of the reference its mirror is -82.7 dBc alone, 4.7 ps of skew alone gives -75.0 dBc and both together -73.1 dBc, because in this loop they add in amplitude. With 0.6 dB for jitter and noise about 70.6 dB is left, and the f0 charge tone may then be only about 35 aC a sample, not 90 aC.
     - medium
     - The SNDR budget has a mismatch line. The total skew allowance is cut to 0.01 % of T (2.3 ps) and the generator's share to 0.005 % (1.2 ps), which brings the mirror of both to -76.6 dBc.
     - The model's report of each cost alone and together (*The behavioural model*, Figures), which gives 83.1 dB of mirror rejection for the 0.13 % error alone and 73.8 dB with 4.7 ps of skew of the same sign, and the sndr_mc row (planned).
   * - 15
     - The dropped Ch unit cannot fail sndr. The fault breaks LVS, so signoff keeps only the nets labelled in the top cell. The quiet run reads the skew on the buffered pae and pbe nets, which were not labelled, so the probe fails and a void run is no catch. ngspice only warns "IC on non-existent node, ignored", so pinned nodes can drop out silently.
     - medium
     - The top cell labels both summing nodes, the buffered pae and pbe nets and the CMFB nodes, and probes and ``.ic`` lines name only labelled nets. A run whose log holds that warning fails.
     - The sndr command tested on a netlist with labelled names only, and the fault entry for the sndr row (planned). Keys ``todo:case:top_cell_labels`` and ``todo:fault:ch_unit_dropped_sndr``.
   * - 16
     - The narrow ring had a DRC trap and a read-out that cannot fail. The kit's Magic generator widens a cap_cmim side below 2.00 um and says so only on stderr, and a corner dummy 1.14 um square is 1.2996 um2, under MIM.f. Extracted units carry their drawn size, so edge and inner units always read alike.
     - low
     - The dummies are 2.00 um across the ring. The generator's request check holds MIM.f for units and dummies and the 2.0 to 30 um sides that the kit's generator draws, and the Magic runner fails on the kit generator's own complaint lines. No read-out is claimed for edge units against inner ones.
     - The request tests in ``tests/test_capacitor_array.py`` with a case just past each limit on both sides (2.0 and 30 um sides, the TopVia2 landing, MIM.f of the corner dummy with a kit whose MIM.f is 4.005 um2), the runner tests in ``tests/test_magic.py`` on the kit generator's four complaints, the ring tests on the built GDS (a missing dummy and a dummy cut off vss fail), and drc, lvs and pex of ``cap_array_min_unit`` and ``cap_array_max_unit`` in every sign-off run.

Review of the behavioural model
-------------------------------

The behavioural model (*The behavioural model*) had one review when it was first built, by a reviewer given the plan, the reference paper and the model's requirements. It worked by reading, hand calculation and small numpy runs, and found no fault in the loop's sign and index, the paths, the finite-gain and Cp equations, the noise sources or the estimator's bins. Its nine findings were taken as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - Settling acted on the dumped charge alone, as in the reference paper, while the shared output moves from the other path's value every phase. At 40 V/us the model lost nothing where a whole-move model lost 10 dB, so a slow OTA could pass the sndr row.
     - medium
     - A load capacitance per output: the OTA then moves its output from where charge sharing leaves it (30 % of the held move, and a kick of 80 % against the dumped charge) to the final value. The paper's model stays for comparison when no load is given, and ``--strict`` makes the load required.
     - ``test_charge_sharing_against_network``, ``test_load_settles_the_whole_move`` and ``test_load_with_ideal_ota_changes_nothing``; the report's rows with C_L 1.6 pF.
   * - M2
     - The report said the charge steps stay below 0.4 V, but resonator 2's reach 0.53 V and slew for a short time.
     - low
     - The text now gives the whole move and its slewing time.
     - The report's text.
   * - M3
     - The noise under the tone's nine bins was dropped, so a 60 dB SNR read 63.3 dB at 4096 samples and 60.6 dB at 2^14.
     - low
     - The rest of the band's noise is scaled by the band's bins over the bins outside the tone.
     - ``test_short_record_counts_the_noise_under_the_tone``.
   * - M4
     - The greatest SNDR of a jagged curve reads about 0.25 dB above the peak of the curve averaged over seeds, and the scatter is 0.56 dB rms, not 0.4 dB.
     - low
     - Stated in the model's document. The pick stays the greatest, because the sndr row is a peak figure.
     - The report's text.
   * - M5
     - The cost of the 30-seed rows paired only seeds 1 to 8, because the ideal run had eight seeds.
     - low
     - The ideal run takes the 30 seeds.
     - ``test_table_aggregates_seeds``.
   * - M6
     - The command line took a DC gain at or below 0 dB, an overflowing gain, skew or jitter of more than a period, an overflowing noise density and an unwritable plot folder, and a figure left out was silently ideal.
     - low to medium
     - Ranges for gain, jitter, skew and noise, a failure on a non-finite output, the plot folder made before the run, and ``--strict``.
     - The command-line tests in ``tests/test_model_cli.py`` with a case on each side of each range, and ``test_loop_that_overflows_fails``.
   * - M7
     - The document credited the slewing time to the paper, whose copy writes it with a logarithm.
     - low
     - The document says where the model departs from the paper's copy.
     - The model's document.
   * - M8
     - The row named for the paper's Table 1 left out its mismatch and noise bounds.
     - low
     - The row carries a fixed 0.1 % A/B error of F1, and its name says that the OTA noise is left out, because the copy does not say what its -90 dB is referred to.
     - The report's row.
   * - M9
     - The document said the finite-gain poles stay at fs/4, but Cp moves them by a few hundred hertz.
     - cosmetic
     - The document says so.
     - The model's document.


Found while sizing the OTA
--------------------------

The OTA's sizing reads the switch cell's capacitance instead of taking the plan's figure, which gave one finding against the plan's settling budget; a transient of the dump phase gave a second, and a supply ramp a third. No limit was eased, and the architecture is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The plan counts about 20 fF for each summing-side switch, an open gate's junction and overlap. A closed ``transmission_gate`` shows 207 fF at ``a`` in its schematic and 174 fF after extraction, the channel of its 48 um of PMOS and 16 um of NMOS. With two closed gates on each summing node and two on each output, beta is 0.63 and the load 2.3 pF, not the 0.73 and 1.6 pF on which the plan's settling budget (7.5 ns at tt, 9 ns at slow) rests, and the slew rate for a given tail current falls by a third.
     - medium
     - The sizing takes the switch's figures from the cell at each corner and keeps the smallest tail current that settles within 9 ns at slow with them: 0.650 mA, with 8.49 ns at tt and 8.96 ns at slow predicted and 2.18 mA at tt on the schematic. The settle bench on the resonator is the judge.
     - The sizing's report and its tests (``tests/test_sizing_ota.py``), *The OTA*, and the settle row (planned).
   * - S2
     - At slow, a dump-phase transient of the OTA schematic with the extracted switch and array cells fails the 10 ns row; the hand equations predict 8.96 ns.
     - high
     - None yet; the row stays pending.
     - The settle row (planned).
   * - S3
     - From a supply ramp with no initial condition the bias stays at zero current: ``vbtc`` and ``vbpl`` each hold the other off.
     - high
     - The device ``start`` lifts ``vbtc`` while ``ibias`` is high.
     - ``ota_powerup``, its goal and the fault ``start_device_removed``.
