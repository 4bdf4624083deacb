Design review
=============

The plan for the resonator, its OTA and its CMFB had a design review before any cell was drawn, and the plan was changed as each finding required. The table below restates the findings of *Design review of the plan* in our own words. Findings 9 to 11 come from its section "Change after the review: a gain-boosted OTA", which covers the move to a gain-boosted folded cascode. Every fix now stands in the plan (*leamatch architecture*). Only the two capacitor arrays are built so far, so each test or run that covers a finding is still planned.

None of the findings is tied directly to the arrays. Finding 8 reads the extraction of ``cap_array_r4``, but the run that covers it is the sndr bench.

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
     - The datasheet asks for 0.05 % jitter and 0.01 % generator skew taken from one master edge. The block's own skew is measured on the extracted resonator under mismatch, the total is kept within 0.02 % (mirror near -76 dBc) and the SNDR budget carries the mirror.
     - A model test in which a synthetic mirror at -62 dBc caps the estimator at 62 dB, and the sndr bench printing the skew it used (planned).
   * - 2
     - The resonator was written as -F z^-2/(1+z^-2), but the switching gives F z^-1/(1+z^-2). With that form and no DAC delay the loop has roots at 1.097 and 0.911 and is unstable.
     - high
     - The resonator is F z^-1/(1+z^-2), as in equation (3) of the reference paper. The DAC charge of resonator 1 enters with its input sample and that of resonator 2 one sample later, which puts the poles at 0.93.
     - Model tests of the pole radius and the NTF zeros, and the impulse response of the schematic resonator against the model in sample index and sign (planned).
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
     - Every fault has a prediction in the plan. The sndr leg of this fault is a listed miss from the start, the sizing code prints each fault's predicted figure and the design is never tuned to keep a catch.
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
     - A model test in which a synthetic tone at f0 of -66 dBc caps the estimator at 66 dB, and the sndr bench printing the tone it used for each corner and seed (planned). Key ``todo:case:f0_charge_tone``.
   * - 3, hold capacitor opened at both ends together. Both switches of Ch open at the end of pax, and the signal-dependent channel charge of the output-side switch enters Ch. A charge of 1 fC is 0.4 mV on 2.5 pF, 2 mV at the input and about -51 dB of 0.7 V.
     - High, because a signal-dependent error near -51 dB is far larger than a 70 dB SNDR allows.
     - Inside the block each X and IX phase is gated with pae or pbe into an early version. The early versions drive the summing-side switches of Ch, which then open after the next stage samples and before the output-side switches.
     - not built yet
     - A run of the extracted resonator at each corner that checks the order of these three edges and measures the charge left on Ch against the output level (planned). Key ``todo:case:ch_early_release``.
   * - 4, settle reference. A slow tail of 0.4 % with a 40 ns time constant is 0.31 % at 10 ns and 0.23 % at the end of the phase. A band centred on the end-of-phase value sees only 0.08 %, and the row passes.
     - High, because the settling row would pass with about three times its limit left at 10 ns.
     - At each corner the step is repeated with the active phase held for 200 ns, and the final value of that run is the centre of the 0.1 % band.
     - not built yet
     - A post-script test on an exponential step with a 0.4 % tail of 40 ns, which must fail, and the settle row at three corners (planned). Key ``todo:case:settle_reference``.

Review of the change
--------------------

The change above had one review of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * -
     -
     -
     -
     -
