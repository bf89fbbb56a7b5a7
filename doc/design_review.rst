.. ------------------------------------------------------------------------
.. design_review.rst   Faults found in the Fatrix plan
.. ------------------------------------------------------------------------

=========================
Fatrix design review
=========================

1 Method
========

The plan was read against the requirements by readers who had no part in
it. Each worked concrete cases by hand (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the
longest run) and reported only faults that a failing case shows. No
simulation was run for the review itself. The plan was then changed, and
no limit was eased. A second reading of the plan added the cases of
section 3. The findings of section 4 come from a reading of the first
cut and of its runs, one of which was repeated with the kit's RF model on
the tank capacitor, and those of section 5 from a reading of the drawn
core, the model and a CI run.

2 Findings of the first reading
===============================

The table below gives each finding, its severity, the change made and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A high-impedance tank cannot give a low noise figure. Matched, the
       LNA gain is R_F/R_s - 1, so 12 dB sets R_F = 250 ohm. The match
       gives gm = 1/R_s + (R_F - R_s)/(R_s R_T), so a 2 nH tank at Q 10
       (R_T = 275 ohm) allows only 35 mS, and NF reaches 4.8 to 5.4 dB
       at 105 C.
     - serious
     - Gain 13 dB with R_F about 275 ohm, gm about 90 mS and R_T about
       65 ohm (0.5 nH at Q 10 with 10 pF), LNA current up to 10 mA. The
       hand calculation is in section 6.
     - lna_noise_figure at every corner and bond wire (bench lna_noise)
   * - 2
     - Chain IIP3 drops below -12 dBm at -40 C. With 7 dB of mixer gain and
       a 0.30 V load drop the pair overdrive is 0.15 V, and constant-gm
       bias scales it by 0.7 at -40 C, so the chain reaches about
       -13 dBm at ss_cold.
     - serious
     - Gain split 13 dB and 6 dB. The gm pair is linearized for an
       overdrive of at least 0.2 V at ss_cold.
     - make iip3 (mixer power sweep at ss_cold and ff_cold, outside CI),
       recorded in Fatrix recorded runs, section 1: -5.4 to -2.9 dBm at
       ss_cold, about -18 to -16 dBm referred to the chain input, so the
       fix is not enough yet. chain_iip3 (bench model) has no figure,
       because the mixer fit finds no level pair that grows 3 dB per dB
       (signoff/pending).
   * - 3
     - A matched shunt-feedback stage has T below 1 at resonance (0.74
       for 275 and 64 ohm), so a phase margin at a crossing does not
       exist, and a default value would pass a loop at 0.98 and -175 deg.
     - serious
     - The margin is 2 asin(min abs(1 + T) / 2) over 10 MHz to 30 GHz,
       with the peak of abs(T) printed beside it.
     - lna_stability (bench lna_loop) at three bond wires; the tests
       loop.crossing_margin, loop.unit_circle_margin and
       loop.no_crossing_margin
   * - 4
     - The residual budget leaves out settling and reaches 8 to 8.75 mV
       at ss_hot (half step 3.0, quarter-step strobe error 1.5,
       comparator 2.0, carry error up to 2.25 mV).
     - serious
     - Strobe at 1/32 step (tau below 8 ns), comparator offset at most
       1.5 mV 3 sigma (preamp pair W L at least 120 um^2, latch behind a
       gain of 10), carry error at most 0.2 step. Total 5.9 mV.
     - residual_offset (bench calib, 5 seeds at 4 corners)
   * - 5
     - A step that tracks I R_L spans only +/-39 mV at ss_cold. A flat
       step instead lets a trim taken cold drift about 2.2 times by
       105 C, because the load and switch offsets scale with I R_L.
     - serious
     - The step tracks I R_L, the offset before trim stays within 60% of
       the span at every corner, and calib_fsm has a start input for a
       retrim after retune or a change of temperature.
     - bench calib prints the offset before trim and the final code per
       channel at every corner and seed; make calib SEED=N
   * - 6
     - A dead bias passes. Settling timed from t = 0 fails a healthy core
       on the 100 us ramp, and timed against its own final value a core
       stuck at zero reads 0 us. In calib a dead bias leaves both
       outputs at vdd, so the residual reads 0 mV.
     - serious
     - settle_us runs from vdd at 1.14 V to every mirror output within 1%
       of its value in a forced-start .op. calib and receive fail when an
       output sits within 0.1 V of vdd or a bias current is below half
       its .op value.
     - bias_startup (bench startup); the fault startup_wrong_net; the
       cases calib_dead_bias and startup_dead
   * - 7
     - model_agreement cannot see the third-order term: at -40 dBm the
       compression is 0.007 dB, so any a3 up to 140 times the true one
       agrees within 1 dB.
     - serious
     - The model is compared at -40 and -20 dBm, a3 comes from power
       sweeps at reltol 1e-5, and a fit that is not compressive fails.
     - model_agreement (bench model): the fit fails on a mixer that is
       not compressive or not cubic over a 6 dB step (tests in
       tests/measure_test.tcl); on the present mixer it fails, so the row
       has no figure (signoff/pending). The mixer slip is written
       (tests/faults/mixer_degeneration_shorted.patch) but not listed
       while the clean row has no figure.
   * - 8
     - CI time is over budget: about 350 PSP devices and 64 steps per LO
       period give 39 minutes on 8 cores.
     - moderate
     - DAC bit weights from the kit transistor's m, at most 40 steps per
       LO period, about 150 devices.
     - CPU time of each bench at tt, recorded in the README

Two proposals were not taken. A flat DAC step would fix the span at
-40 C but make every trim drift with temperature, so the tracking step
with a retrim input was kept. Running the tone inside one calib sample
saves no run, because the gain rows and the mismatch rows use different
points.

3 Cases of the second reading
=============================

The cases below were found by reading the plan. Each is answered as
follows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A -40 dBm signal 4 MHz from the LO at a retune puts a 28 mV tone on
       the output during the search. A bit decided on the tone's peak
       leaves up to 24 mV of offset, and done rises normally.
     - serious
     - search also mutes the LNA while the mixers stay biased, so the
       tone falls by the mute attenuation during the decisions. The
       residual budget leaves 2.1 mV of slack, so at least 30 dB is
       asked: the -40 dBm tone then stays below 0.9 mV.
     - rows lna_mute_attenuation (bench lna_mute, every corner) and
       residual_offset_with_tone (bench calib_tone: a -40 dBm tone 4 MHz
       from the LO throughout the search, tt) in the project's
       configuration; in the CI run of signoff, 38.3 dB at worst
       (ss_hot) and 1.97 and 2.00 mV
   * - 2
     - The power-up search can end before the bias and the coupled gates
       have settled, so arbitrary codes are kept.
     - serious
     - rst_n stays low for at least 7 us after vdd reaches 1.14 V: 5 us
       for the bias start-up row and 2 us for the gate bias (the LNA
       gate's 10 kohm feed with about 16 pF, tau 0.16 us; the mixer
       gates' 20 kohm with about 3.3 pF, tau 65 ns).
     - Rule in the README trim procedure; make ramp, a whole-receiver
       run from a 1 us supply ramp with rst_n released 7 us after vdd
       reaches 1.14 V (bench supply_ramp, Fatrix recorded runs, section
       2): bias settled 1.03 us after 1.14 V, the same codes and a
       1.99 mV residual as the powered receive run
   * - 3
     - C-only extraction hides the 0.3 ohm of tank wiring that lowers R_T
       from 65 to about 46 ohm, costing 2.5 dB of gain and moving R_in to
       63 ohm.
     - serious
     - The drawn LNA will be extracted with resistance on the tank,
       source, gate and supply nets, and that netlist used in receive,
       input_match and lna_noise.
     - input_match in signoff/lna.toml on the RC-extracted LNA, and every
       bench of the receiver on the extracted LNA with its fingers merged
       and its wiring resistance kept
   * - 4
     - The stability figure alone reports 60 degrees for the inverted
       resonance T = -4/(1 + jx), which encircles -1.
     - serious
     - The measure counts the net turn of 1 + T over the sweep. Unless
       the count is zero the run reads 'failed', so the row fails.
     - tests loop.inverted_resonance and case.loop_inverted_resonance
   * - 5
     - The directions of the code and the half-step cell were undefined,
       so the final error could lie between -1.5 and -0.5 step.
     - moderate
     - A higher code raises bb_p - bb_n, search lowers it by half a step,
       and a bit is cleared when cmp is high (pin table in the README).
     - bench calib (residual_offset at every corner and seed)

4 Findings on the first cut
===========================

The first cut was read again block by block, and its runs were repeated
with the kit's RF model on the RF devices. The faults found are listed in
the table below, with the change made and the test or run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The mixer missed its linearity budget. Its sweep gave -5.4 to
       -2.9 dBm at the rf pin at ss_cold, about -17 dBm at the chain
       input through the LNA's 13 dB, against the chain row's -12 dBm.
     - serious
     - The switching current is held by an output common-mode loop, the
       pair's tails are split with an rppd source resistor between them,
       and the switches are 40 um wide (finding 14). Budgets: mixer at
       least +5 dBm at its rf pin, LNA at least 0 dBm at its input.
     - make iip3 (Fatrix recorded runs, section 1.2): +1.1 to +4.3 dBm
       at -32 and -26 dBm a tone, with no pair of levels that meets the
       IIP3 definition, so the mixer budget is not met (signoff/pending,
       mixer_iip3_budget); make lna_iip3 (section 6): +2.66 dBm at
       ss_cold and more elsewhere; make chain-iip3 (section 8): -9.08 dBm
       at ss_cold and -12.24 dBm at ff_cold, so the -10 dBm is missed at
       ff_cold; with the comparators' preamps off while
       receiving (section 11), the model bench gives -9.66 to -12.42 dBm
       and the mixer fit -0.24 to +2.00 dBm, so chain_iip3 misses at
       ff_cold (section 10, signoff/pending)
   * - 10
     - The offset before trim was read from 15 to 40 ns after the
       operating point, while the outputs still settle from about
       -40 mV, so it read -1.03 mV where the settled output was about
       +2.3 mV.
     - moderate
     - The offset is read at code 10000 with search low, from 60 ns to
       the reset release at 90 ns, and both halves of the window must
       agree within 0.2 mV.
     - Tests settled.rising_early and settled.falling_early; the cases
       calib_settling and calib_settling_early_window, whose run still
       settles in the old window
   * - 11
     - The trim's span, upper bits and major carry were never decided:
       every sample ended at code 15 or 16.
     - serious
     - Two calibration cases with about +50 and -50 mV of offset, put on
       one output through a bench-side rppd resistor of 8 kohm from
       vdd; a DAC transfer bench over all 32 codes with search low and
       high.
     - Rows span_high_residual, span_high_cycles, span_low_residual and
       span_low_cycles at tt and ss_hot (benches calib_span_high and
       calib_span_low); rows trim_step (3.6 to 4.4 mV at tt),
       trim_monotonic and trim_largest_step (bench dac_transfer, every
       corner)
   * - 12
     - The LNA noise figure had almost no margin: 3.28 dB at ss_hot and
       1.8 nH, 3.44 dB with the input device and cascode on the RF
       model, against 3.5 dB before any extraction.
     - serious
     - The input device is 40 RF units of 10 x 0.13 um, 2 fingers each,
       and the port's noise is read with the source resistor at 290 K.
       The drawn LNA gives 2.91 dB on the schematic and 3.05 dB extracted
       at ss_hot and 1.8 nH, after R_F was lowered to 271 ohm to centre
       the extracted match.
     - lna_noise_figure (bench lna_noise) on the RC-extracted LNA
   * - 13
     - The chain noise estimate refers the baseband noise to nodes that
       the IF capacitors short at 2.2 GHz, so its 12 to 16 dB is no
       figure of the chain.
     - moderate
     - The estimate from the LNA's RF output noise at both sidebands,
       plus the mixer's own baseband noise with the LO frozen, both
       referred through a conversion gain measured with the LO running
       (bench chain_noise). It reads 22.1 to 25.0 dB, dominated by the
       mixer's gate feed resistors, whose 4 MHz noise the running LO
       moves away from baseband.
     - chain_noise_figure (stretch), listed in signoff/pending
   * - 14
     - Degeneration alone would have targeted the wrong nonlinearity: the
       two IM3 products grew by 18 and 13 dB over one 6 dB step, and the
       switches carried only about 0.07 mA a side at ss_cold.
     - serious
     - The IM3 of the pair's drain current was compared with the IM3 at
       the output. The switching quad made the IM3, so its DC current was
       raised to about 0.20 mA a side at ss_cold by an output
       common-mode loop. The uneven product came from IF tones whose
       products shared bins with second-order products, so the LO moved
       to 2.178 GHz.
     - make diagnosis (bench mixer_diagnosis); make iip3; make
       chain-iip3 (Fatrix recorded runs)
   * - 15
     - More bleed would starve the switches, and the pair could leave
       saturation at ss_hot.
     - serious
     - The bleed PMOS is controlled by an output common-mode loop
       (rhigh sense resistors, 0.6 pF, reference 0.6 vdd), so the bleed
       no longer takes the switching current. Half the bleed feeds the
       outputs, so the switches carry 0.35 to 0.59 mA a side over the
       corners, and the replica's source resistor keeps the pair 0.071 V
       above saturation at ss_hot. The gain lost to degeneration was
       taken back with pair current.
     - Rows mixer_pair_margin (pair saturation), mixer_switch_current
       (bench mixer_bias) and mixer_cm_stability (bench mixer_cm_loop)
       at every corner; conversion_gain at every corner; the crossings
   * - 16
     - A larger load would have doubled the trim step and slowed the
       strobe settling past 8 ns at ss_hot.
     - serious
     - R_L stays 1.76 kohm, so R_L || 10k is 1.5 kohm.
     - trim_step (bench dac_transfer, 3.6 to 4.4 mV at tt);
       residual_offset at every corner and the span cases
   * - 17
     - The tank's MOS capacitor of 60 fingers of 4.9 x 2 um had a Q of
       about 4 on the kit's RF model, which the quasi-static model hid
       (Q 440), and S11 fell to -6.7 dB at ss_hot and 1.8 nH.
     - serious
     - The tank capacitor is four MIM plates (2.77 pF) and 400 RF units
       of 6 x 0.2 um, 2 fingers each (Q about 64). Every RF device but the
       switching quad is simulated on the RF model. The quad stays
       quasi-static because its RF model made a mixer transient 27 times
       slower for 0.13 dB of gain at tt.
     - input_match and lna_noise_figure at every corner and bond wire;
       the extracted netlist keeps rfmode=1 on every RF finger (lna
       configuration, build/signoff/lna/netlists)
   * - 18
     - The CI time rested on unmeasured parts, and RC extraction slows
       the whole-receiver runs.
     - moderate
     - receive was timed with the extracted cells before they replaced
       the schematic. The two-tone sweeps hold the step near T_LO/64.
       Every bench's CPU time at tt is recorded in the README.
     - Time of each bench at tt in the CI run (README). The CI run took
       more than 90 minutes on 8 cores, over the 45-minute budget
       (signoff/pending, ci_time)
   * - 19
     - The mixer's schematic carries no estimate of the drawn switching
       nodes' wiring and device coupling (about 160 fF each), nor of the
       wiring between R_S and the pair (135 ohm in the first drawing), so
       the extracted mixer's gain fell 3.5 to 4 dB below the schematic's
       and missed 16 dB at every corner.
     - serious
     - R_S moved beside the pair and fell to 150 ohm, the input capacitor
       has gate_p on its top plate and is 3 pF (Fatrix design failures,
       sections 5 and 8). The mixer's linearity sweep has not been repeated with
       the lower degeneration.
     - conversion_gain on the extracted mixer (signoff/mixer.toml); the
       receiver's benches on the mixer's schematic read high
       (signoff/pending, mixer_in_receiver_benches)

5 Findings on the drawn core
============================

The drawn core, the model and a clean clone's CI run were read again,
with one short calib run on both drawn cells. The findings are listed
below in this review's numbering, with the change made and the test or
run that covers each. Three more findings of that reading, on the
mixer's switching nodes, its linearity budget and the chain noise
estimate, are not answered yet (signoff/pending: mixer_iip3_budget,
conversion_gain_margin, chain_noise_figure_stretch).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The CI run took 107 minutes on 8 cores (798 CPU minutes), 89% of
       the time in which a run must end, with chain_gain on the
       extracted mixer at about 46 CPU minutes a corner and the model
       bench at about 33.
     - serious
     - KLU in every transient bench (none in a noise bench), the
       extractions' fingers merged and their wire networks reduced, the
       trim runs at T_LO/20, the span cases in one bench, chain_gain
       only in the mixer's configuration, and each bench's CPU time
       printed by its run.
     - The CI run's time and each bench's CPU minutes in the README;
       signoff/pending, ci_time, while the run exceeds 45 minutes
   * - 21
     - The receiver's rows were signed on the mixer's schematic, which
       read 19.73 to 21.94 dB of conversion gain where the drawn mixer
       read 17.37 to 19.61 dB.
     - serious
     - The receiver's configuration names both drawn cells, so every
       bench simulates the reduced extraction of the LNA and of the
       mixer. The reduction moved S11 by at most 0.011 dB and the
       conversion gain by at most 0.020 dB against the merged netlists.
     - Every bench of signoff/fatrix.toml (the run's netlists list the
       extracted cells); conversion_gain at every corner (bench
       receive)
   * - 22
     - The model's LNA fit stood on a fixed pair of levels 19.96 dB above
       the floor at ff_cold, against 20 dB, so chain_iip3 and
       model_agreement gave no value there.
     - serious
     - One stepped run from -36 to -27 dBm, 3 dB apart, and the fit takes
       the highest pair 6 dB apart that meets the IIP3 definition with 3
       dB above the 20 dB floor margin; a product in quadrature is
       fitted by its size (Fatrix design failures, section 7).
     - Tests fit.pair_* and fit.lna_quadrature (measurement tests);
       chain_iip3 and model_agreement at every corner (bench model)
   * - 23
     - The solver alone cannot bring the CI run to 45 minutes: on both
       drawn cells with KLU a calib sample was estimated at about 25 CPU
       minutes.
     - serious
     - Each long bench was measured on both drawn cells before the
       budget was written, and the extracted netlists were reduced; a
       calib sample then took 7.7 CPU minutes on average in the CI run
       of 2a9a5e0.
     - The budget table in the README, with the CPU minutes of one CI
       run
   * - 24
     - The model bench's budget of 10 CPU minutes a corner rested on one
       run, and a stepped fit adds levels.
     - serious
     - Windows of one 4 MHz period, the LNA's run capped at four levels,
       and the CPU seconds of each of the bench's runs printed as
       figures. A coarser step in the LNA's and the mixer's runs was
       tried and dropped (Fatrix design failures, section 7).
     - The bench's cpu figures at every corner; signoff/pending,
       model_bench_time, while it exceeds 10 minutes
   * - 25
     - With the drawn mixer in every bench, the conversion gain may fall
       under 16 dB at a crossing: ff_wcs_hot_high read 17.56 dB on the
       schematic.
     - serious
     - receive at ss_hot and chain_gain at the fast and hot crossings
       were run on both drawn cells: 18.23 dB (CI run of 2a9a5e0) and
       16.34 dB at worst (ff_bcs_hot_low, Fatrix recorded runs, section
       14), so the crossing keeps 0.34 dB to the limit.
     - conversion_gain at every corner (bench receive);
       signoff/pending, conversion_gain_margin
   * - 26
     - The mixer slip was no longer seen once the mixer was drawn: the
       patch edited only the schematic, while the benches read the
       extraction of layout/mixer.tcl.
     - serious
     - The patch enters R_S 48 um wide in the schematic and in the layout
       script, and its build remakes the reduced extraction.
     - The fault mixer_degeneration_shorted of signoff/fatrix.toml,
       which must fail chain_iip3 (check faults)
   * - 27
     - Gain 15.78 dB at ff, bcs passives, 1.14 V, 105 C, both cells drawn.
     - moderate
     - Switching-node buses set apart, input coupling 3 pF: 16.34 dB.
     - crossing_gain (benches/crossings.toml, make crossings)
   * - 28
     - S11 -9.22 dB at ff, wcs passives, -40 C, 1.8 nH: drawn mixers detune the tank.
     - moderate
     - Tank MIM 2.77 pF: -10.56 dB; worst crossing -10.47 dB.
     - crossing_match (benches/crossings.toml, make crossings)

6 LNA hand calculation
======================

With R_s = 50 ohm and the matched gain A = R_F/R_s - 1, 13 dB (A = 4.5)
gives R_F = 275 ohm. A 0.5 nH tank at 2.185 GHz has a reactance of
6.9 ohm, so Q = 10 gives 0.69 ohm in series and R_T = Q^2 r = 69 ohm in
parallel, about 65 ohm with the mixer load. The match then needs
gm = 1/R_s + (R_F - R_s)/(R_s R_T) = 20 mS + 225/(50 x 65) = 89 mS. At a
gm/I_D of about 9 /V this takes 10 mA. The channel-noise term falls as
1/(gm R_s), so with gm about 90 mS the expected NF is 2.5 dB at tt and
3.1 dB at ss_hot against the 3.5 dB limit.
