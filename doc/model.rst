The behavioural model
=====================

The model in ``leamatch/model/`` simulates the fourth-order bandpass modulator sample by sample in numpy. It is the tool that will turn the extracted OTA figures, the capacitors of both arrays and the block's sampling skew into the SNDR row, so it follows the resonator's switching phase by phase rather than the transfer function alone.

The loop
--------

Each resonator runs the difference equation y[n] = -y[n-2] + F x[n-1], which is H(z) = F z^-1 / (1 + z^-2). Sample n belongs to phase n mod 4 of the block (``pax``, ``pbx``, ``paix``, ``pbix``), so path A works in the even samples and path B in the odd ones, and each path alternates between configurations X and IX. In a phase of path A, the Cs of path A dumps the input it sampled in the phase before, and the Ch of path A comes back crossed over between the halves with the output it held two samples earlier, which gives the sign of the -y[n-2] term.

The quantizer decides on the output of resonator 2 at the end of each phase, and its bit v[n] (in units of the 1.0 V differential DAC reference) returns through the Cs of both resonators, because the DAC shares Cs with the input:

.. code-block:: text

   y1[n] = -y1[n-2] + F1 (u[n-1] + v[n-1])
   y2[n] = -y2[n-2] + F2 (y1[n-1] + v[n-2])
   v[n]  = sign(y2[n])

The DAC charge of resonator 1 enters in the same dump as its input sample and that of resonator 2 one sample later. The loop then has the reference paper's denominator 1 + (2 - F2 - F1 F2) z^-2 + (1 - F2) z^-4 (section 5), with its poles at radius 0.93 and the zeros of the noise transfer function at fs/4. The signal transfer function is -1 at f0, so the output bits carry the inverted input.

Every value of the plan is computed from f0 = 10.7 MHz, the 21.4 MHz clock and the capacitors, never typed in:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - From
   * - fs
     - 42.8 MHz
     - twice the clock, one sample in each half period
   * - T
     - 23.36 ns
     - 1/fs
   * - oversampling ratio
     - 107
     - fs / (2 x 200 kHz)
   * - F1, F2
     - 0.2, 0.25
     - 0.5 pF / 2.5 pF, 0.5 pF / 2.0 pF
   * - settling time of a phase
     - 22.56 ns
     - T less 0.5 ns of non-overlap and 0.3 ns of early-phase lead
   * - kT/C of 0.5 pF at 300 K
     - 91 uV rms
     - sqrt(kT/C)

Each of the 16 capacitors is held on its own (Cs and Ch of paths A and B, halves p and n, in both resonators). In a phase, half p has the Ch of its own half in configuration X and that of the other half in IX, and the model uses the mean of the two halves' Cs/Ch as that phase's F. An error between paths A and B therefore acts only in the samples of one path. X and IX differ by (Cs_p - Cs_n)(1/Ch_p - 1/Ch_n)/2, the product of two errors between the halves, because an error of one kind alone moves F equally in both configurations and leaves the rest to the common mode.

Non-idealities
--------------

Every non-ideality is off unless it is given, and each can be switched on alone.

.. list-table::
   :header-rows: 1

   * - Non-ideality
     - How it acts
     - Option
   * - finite DC gain A
     - the summing node sits at -y/A; charge conservation on it gives y[n] (1 + 1/(A beta)) = -(y[n-2] - s[n-2]) + F x - Fp s[n-1], so both poles move inward to radius sqrt((1 + 1/A) / (1 + (1 + F + Fp)/A)); they stay at fs/4 when Cp is zero, and Cp moves them by a few hundred hertz at the gain row's limit
     - ``--dc-gain-db``
   * - GBW and slew rate
     - a step settles with tau = 1 / (2 pi beta GBW), exponentially when its initial slope is at most the slew rate, and otherwise slewing until the error is SR tau and then exponentially (the reference paper's section 4 (2), with the slewing time Vs/SR - tau, which keeps the slope continuous where the paper's copy writes a logarithm); without a load the step is the dumped charge alone and the held part appears at once, as in the paper; with a load the OTA moves its output from where charge sharing leaves it at the start of the phase to the final value
     - ``--gbw-mhz``, ``--slew-v-per-us`` (differential output), ``--c-load-pf``
   * - summing-node capacitance
     - Cp on each summing node lowers beta to Ch / (Ch + Cs + Cp) and keeps the summing node's last voltage into the next phase
     - ``--c-sum-pf``
   * - saturation
     - the output is clipped at half the linear swing
     - ``--swing-vpp`` (differential)
   * - capacitor mismatch
     - each capacitor given per path and half, or drawn from the kit's model, sigma = 1 % / sqrt(area in um2)
     - ``--cs1-pf`` and friends, ``--mismatch``
   * - kT/C noise
     - sampling and dump each leave kT/Cs on each half, so 4 kT/Cs of differential input-referred variance in each sample
     - ``--ktc``, ``--temperature-k``
   * - OTA noise
     - a white input-referred density sampled over the closed loop's noise bandwidth, pi/2 beta GBW; it reaches the output through (1/beta - Fp z^-1 + z^-2) / (1 + z^-2) with Fp = Cp/Ch, which is the paper's equation (8) with the charge that Cp keeps from the phase before; at f0 that is abs(F + Fp + j Fp) / F times the noise at the input, 2.0 for resonator 1 with Cp 0.425 pF
     - ``--ota-noise-nv``
   * - clock jitter
     - every input sampling instant moves by a normal draw
     - ``--jitter-ps``
   * - timing skew
     - the sampling instants of path B are late by the skew
     - ``--skew-ps``

Random draws come from the seed that the caller passes, in one stream for each source (mismatch, jitter, kT/C, OTA noise and the tone's phase against the clock), so that switching one source on leaves the draws of the others unchanged.

The model is differential only, and the output common mode is taken as held by the CMFB.

The load matters for settling. The OTA's output is shared by both paths, so in each phase it must travel from the other path's last output to the new one, up to 1.43 V at the peak. When Ch and Cs connect, charge sharing between the load C_L, Ch and the summing node moves the output part of the way at once. With Ch 2.5 pF, Cs 0.5 pF, Cp 0.425 pF and C_L 1.6 pF, it covers 30 % of the move towards the held value and kicks the output against the dumped charge by 80 % of that charge, which the OTA must then also undo. The reference paper's model, which settles the dumped charge alone, is kept for comparison and is what the model does when no load is given. The sndr bench must give the load.

The estimator
-------------

The output bits are windowed (Blackman-Harris, 2^16 samples after 1024 samples of start), and the SNDR is the power in the tone's nine bins over the rest of the band, 10.6 to 10.8 MHz. The noise of the rest of the band is scaled by the band's bins over the bins outside the tone (307 over 298), so that the noise under the tone is counted, which matters for short records. The tone sits on a whole bin 50 kHz above f0 and never on f0, because its mirror about f0 would fall on the same bins. The mirror's level is the power in the nine bins about 2 f0 - f, and its rejection is the tone over that. Below the noise floor the rejection reads the floor in those bins.

A peak search carries the input levels as a vector, so one time loop serves every level. The default levels run from -80 dB to -20 dB of the reference in 5 dB steps and on to 0 dB in 0.5 dB steps, and the peak is the greatest SNDR among them. Because the SNDR of one record scatters by about 0.7 dB from level to level near the peak, the greatest of them reads about 0.25 dB above the peak of the curve averaged over seeds.

Running it
----------

.. code-block:: text

   python -m leamatch.model --dc-gain-db 90 --gbw-mhz 263 --slew-v-per-us 452 --c-sum-pf 0.425 \
       --c-load-pf 1.6 --swing-vpp 2.4 --ktc --ota-noise-nv 8 --jitter-ps 11.68 --skew-ps 2.336 \
       --mismatch --seed 1

prints ``name = value`` lines: ``sndr_peak_db``, ``peak_level_db``, ``peak_amplitude_v``, ``image_rejection_db``, the peak output and largest step of resonator 1, F of each path of both resonators, ``ab_ratio_error_pct`` (the worse resonator), the jitter and skew in percent of T, the seed and the record length. ``--plot DIR`` writes the output spectrum at the peak and the SNDR against input level. A figure left out is ideal, and ``--strict`` makes every figure of the OTA, the noise and the clock required, which is how a bench calls the model. A figure that is negative where it cannot be, out of its range (a DC gain above 0 dB and up to 200 dB, jitter below a tenth of T, skew within half of T, noise up to 1000 nV/sqrt(Hz), and a tone offset that keeps the tone's bins 4 bins inside the band and clear of its mirror's), not a number, or given without a value stops the run with a message that names the option. One peak search of the default 53 levels took 2.3 s on one core with every figure ideal, and 7.6 s with every non-ideality on (the command above), Python's start included.

Figures
-------

The table is written by ``make model-report`` (``python -m leamatch.model.report``), which runs every case through the command line above. The ideal run and the mismatch cases take seeds 1 to 30, and every other case seeds 1 to 8. The seed sets the tone's phase against the clock as well as every random draw, so even the ideal loop gives a spread of peaks. The cost is the mean drop against the ideal run of the same seed.

.. include:: model_figures.rst

The ideal loop peaks at 79.3 dB on average over 30 phases of the tone, near -1 dB of the reference, and at 78.3 dB for the worst phase. At 0.7 of the reference it gives 77.2 dB (``--levels-db -3.098 --seed 1``), with resonator 1 reaching 0.92 V and stepping at most 1.43 V between samples, as in the plan's ideal run (77.3 dB, 0.92 and 1.44). The peak of a single seed moves by about 0.5 dB rms from phase to phase of the tone, so a cost below about 0.5 dB in the table is within the scatter. For the noise sources the tests compare the in-band noise with the hand formula instead. The kT/C of 0.5 pF at 300 K lies 90.6 dB below a tone at -1.5 dB, which costs about 0.3 dB at the peak.

Settling, gain and swing cost nothing at the plan's values. With 22.56 ns in each phase, the plan's slow-corner OTA (263 MHz, 452 V/us, beta 0.73) settles to within 1e-10 V even when it moves its whole output into 1.6 pF from where charge sharing leaves it, a move of up to about 1.7 V that slews for about 3 ns. The paper's model, which settles the dumped charge alone, needs a slew rate of 15 V/us or a GBW of 8 MHz to lose 1.5 dB or 2.7 dB. With the load, 60 V/us already costs 3.2 dB and 30 MHz costs 16.6 dB, which is why the sndr bench gives the load. The 66 dB of the gain row moves the poles to radius 0.99995, with no measurable loss, and a swing of 2.4 Vpp is above the 1.11 V that resonator 1 reaches at the peak.

The clock and the mismatch between the paths set the budget. Jitter of 0.05 % of T costs 1.4 dB, where the plan expected 0.3 dB. Its in-band noise matches (2 pi f sigma)^2 / 2 over the oversampling ratio, 82.3 dB below the tone, and against an ideal floor near 79 dB that is more than a decibel. A total skew of 0.01 % of T costs 1.7 dB and puts the mirror 81.4 dB down, close to pi f dt (82.1 dB). An A/B error of F1 of 0.13 % alone gives 83.1 dB of mirror rejection (the plan's run gave 82.7 dB), because the loop suppresses an error on the input and DAC charge that it shares. With 4.7 ps of skew the two mirrors add in amplitude when their signs agree, and the rejection falls to 73.8 dB (the plan gave 73.1 dB), against 78.9 dB when they oppose.

With every figure at the plan's values, the load included and the capacitors drawn from the kit's model, the peak SNDR is 75.7 dB on average and 73.8 dB at the worst of 30 seeds, against the 70 dB of the sndr row. The plan's budget gave 71 dB for the worst sample, but it kept several decibels for the f0 charge tone, which the model does not yet carry. The OTA noise of 8 nV/sqrt(Hz) in that run is a stand-in until the noise bench gives the OTA's own figure.

The reference paper gives a peak SNR of 79 dB for its Table 1. The ideal loop here gives 79.3 dB. The paper's bounds (90 dB of gain, 220 MHz, 280 V/us, 0.288 pF of input capacitance, 1.2 V of saturation, 0.1 % of T for jitter and for skew, and a fixed 0.1 % A/B error of F1 in place of its mismatch bound) give 62.4 dB, because the skew's mirror at -62 dBc lies in the band. The paper's op-amp noise bound (-90 dB) is left out, since its copy does not say what it is referred to. That mirror is why the clock requirements are tighter than the paper's bounds. The paper's figure is printed here for comparison and is not a pass mark.

Tests
-----

``tests/test_model*.py`` check the model against hand calculations and a second computation: fs, F1, F2, the oversampling ratio and kT/C recomputed; the resonator's impulse response on both paths; the loop's poles and noise zeros fitted from a linearised run for three pairs of F; the finite-gain pole radius against its closed form; the settling against a numeric integration on both sides of the slope that equals the slew rate; the charge sharing at the start of a phase against a solve of the two-node network; the estimator against ``scipy.signal.periodogram`` and a known SNR; a -62 dBc mirror capping the SNDR at 62 dB; the jitter noise, the skew mirror (pi f dt), the A/B mirror of one resonator (e/2), the kT/C and OTA noise against their formulas; every pick with unequal values in both orders; and bad figures on the command line.
