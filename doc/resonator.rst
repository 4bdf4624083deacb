The resonator
=============

The resonator is not built yet, and this page describes it as planned. Its two capacitor arrays are built.

Operation
---------

The modulator is a fourth-order bandpass loop of two resonators and a one-bit quantizer, centred on f0 = 10.7 MHz. It samples at fs = 4 f0 = 42.8 MHz, one sample in each half period of a 21.4 MHz clock, so one phase of the block lasts 23.36 ns. Each resonator has the transfer function F z^-1/(1 + z^-2) with both poles at fs/4, and F is the ratio Cs/Ch.

.. list-table::
   :header-rows: 1

   * - Resonator
     - Cs
     - Ch
     - F
     - Array
   * - 1
     - 0.5 pF
     - 2.5 pF
     - 0.2
     - ``cap_array_r5``
   * - 2
     - 0.5 pF
     - 2.0 pF
     - 0.25
     - ``cap_array_r4``

One OTA is shared by two time-interleaved paths, A and B. Path A is active in the even samples and path B in the odd ones, so the OTA settles once in every phase. Each path has a sampling capacitor Cs and a hold capacitor Ch in each differential half.

- Cs of path A samples the input while path B is active. Its summing-side switch opens on the early phase, which gives bottom-plate sampling. In the next phase Cs dumps its charge into the summing node, and this is the z^-1 of the numerator.
- During the dump the driven plates of Cs go to dacp and dacn instead of vcm, so the input and the DAC share Cs. Separate DAC capacitors would lower beta from 0.73 to 0.64, and their A/B mismatch against Cs would leave an unshaped mirror near -68 dBc. Resonator 1 takes its DAC charge in the same dump as its input sample, and resonator 2 one sample later. So dacp - dacn carries -Vref v[n] into resonator 1 and -Vref v[n-1] into resonator 2, where the delay is a register outside the block. The DAC levels must reject vdd by at least the 40 dB of the psrr row with margin, because ripple on them reaches the input one to one.
- Ch of path A is in the OTA's feedback while A is active and floats, holding its charge, while B is active. It comes back crossed over between the halves (IX after X, then X again), so the stored voltage returns with its sign reversed. This gives the -z^-2 term and leaves the output common mode alone.

For example, an impulse x(1) taken by Cs of path A in phase 1 gives y(2) = +F on path A, then y(4) = -F and y(6) = +F.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - differential input from the previous stage
   * - dacp, dacn
     - in
     - DAC levels for the dump (-Vref v[n] in resonator 1, -Vref v[n-1] in resonator 2), tied to vcm on benches without a DAC
   * - outp, outn
     - out
     - differential output
   * - pax, pbx, paix, pbix
     - in
     - one-sample phases of path A or B in configuration X or IX
   * - pa, pb
     - in
     - path phases (pa = pax + paix, pb = pbx + pbix)
   * - pae, pbe
     - in
     - early path phases for bottom-plate sampling
   * - vcm
     - in
     - common-mode reference, 1.5 V nominal
   * - ibias
     - in
     - bias current, 20 uA into the block
   * - vdd, vss
     - supply
     - 3.3 V analog supply and ground

Every phase swings between 0 V and vdd. Within one phase we allow 0.5 ns of non-overlap, a 0.3 ns lead for the early phases and 10 ns to settle to 0.1 %. The rest is margin for the next stage's sampling.

Switches
--------

Each switch is a transmission gate of sg13_hv_nmos and sg13_hv_pmos. Half-size dummies on its capacitor side, driven by the complementary phase, cancel the channel charge. The on-resistance target is 200 ohm over the signal range, which is 0.1 ns with Cs. Each summing-side gate adds about 20 fF to its summing node, and the settling equation counts it.

The phase generator (non-overlap and the divide-by-two for X and IX) is outside the block. The block buffers each phase with inverters on its own supply. These make the complementary gate signals and let supply ripple reach the switches as it will on the chip. The buffers of pae and pbe set the sampling instants and are drawn as a matched pair.

The block also gates each X and IX phase with pae or pbe to make an early version of it. The early versions drive the summing-side switches of Ch, which then open after the next stage has sampled and before the output-side switches. The gating uses a copy of pae or pbe delayed by about 0.1 ns and still at least 0.2 ns ahead of the end of pa or pb, because the next stage samples on the undelayed edge and a single gate delay is no margin against the skew between two blocks' buffers. If both switches of Ch opened together, the signal-dependent channel charge of the output-side switch would land on Ch. One femtocoulomb there is 0.4 mV on 2.5 pF and 2 mV at the input, about -51 dB of a 0.7 V signal.

Capacitor arrays
----------------

The two capacitor arrays are built, and *Capacitor arrays* describes them. Cs and Ch of both paths and both halves of one resonator share one common-centroid array of 0.25 pF units, ``cap_array_r5`` for resonator 1 and ``cap_array_r4`` for resonator 2. The top plates go to the summing side and the bottom plates to the driven side. A ring of narrow dummies brings them to 17,920 and 16,614 um2, within the area plan. The kit's mismatch model puts the sigma of the Cs/Ch ratio error between paths A and B near 0.085 %, so the 0.1 % stretch row for that error will be missed by part of the mismatch samples.

Verification
------------

Every resonator bench except startup begins from a pinned start, where ``.ic`` holds both outputs at vcm, every summing node and Ch plate pair at zero differential, and the CMFB's control node and the plates of Cc and Cr at their settled values (these have no DC path, so leakage would set them otherwise). A run whose output common mode leaves vcm by more than 20 mV in its measuring window fails. Probes and ``.ic`` lines name only nets that the top cell labels, because signoff keeps only those names under a planted layout fault, and a run whose log says that an ``.ic`` named a missing node fails too. Each output is loaded with 0.5 pF to vcm for the next stage's Cs. The rows are judged at the tt, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 48

   * - Bench
     - Prints
     - Limit
     - Method
   * - settle
     - ``t_settle_ns``, ``overshoot_pct``
     - at most 10 ns
     - a 2.4 V differential step made by a stored Ch charge, timed from the phase edge to the last exit from a 0.1 % band around the reference value
   * - psrr
     - ``psrr_db``
     - at least 40 dB over 30 samples
     - 10.7 MHz ripple on vdd at 0 degrees in both signs and at 90 degrees, the fs/4 bin at the worst phase, referred to the input
   * - startup
     - ``t_start_us``
     - at most 2 us
     - outputs started at vss and at vdd, time until the common mode stays within 20 mV of vcm
   * - sndr
     - ``sndr_peak_db``
     - at least 70 dB, also over 30 samples
     - extracted figures of the OTA, the resonator and both arrays run through the numpy model of the modulator

The settle bench runs its step once at each corner with every phase of the active path held for 200 ns, early phases included, and takes both the waveform and the band centre from that one run. Up to the normal end of the phase it is the same as a normal run. The band is centred on the final value and not on the value at the end of the phase, because a slow tail can hide from the latter. A tail of 0.4 % with a 40 ns time constant, for example, is still 0.31 % at 10 ns but only 0.08 % away from the end-of-phase value. If the early phases were released, the summing side of Ch would open and the OTA would drift open-loop for the rest of the run. The post script checks that the output's slope over the last 50 ns is below a tenth of the band. A second settle case switches dacp and dacn at the worst-case DAC delay of each corner, against a full-scale sample and through a model of the DAC's source impedance, because the late part of the DAC step lands inside the dump.

Switch charge that differs between the halves for pax, paix, pbx and pbix repeats every four samples, which puts it at f0, and it integrates on Ch. The psrr bench removes it with the quiet response. To keep it in the SNDR figure, the extracted resonator run that gives the sampling skew also measures the growth of the quiet output at fs/4, with no input applied, by a fit in time. We refer that growth to the input and add it to the model as an in-band tone at f0 for every corner and seed. A difference of 0.33 fC already gives 0.33 mV at the input, which is -66 dBc of a 0.7 V tone, and in the ideal loop about 90 aC a sample on Cs1 is enough to bring the peak SNDR to 70 dB. The run sets its solver tolerances for that level, and the figure must stay when they are tightened ten times.

A test compares the impulse response of the schematic resonator, from inp and inn and from dacp and dacn, with the model's difference equation in sample index and sign.
