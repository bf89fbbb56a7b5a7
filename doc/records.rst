.. ------------------------------------------------------------------------
.. records.rst   Long runs recorded outside CI
.. ------------------------------------------------------------------------

===========================
Fatrix recorded runs
===========================

The runs below take too long for CI. Each is a make target that runs one
bench through ``signoff sim``, and its figures are copied here by hand
from the run's output. Each section says which cells were simulated
extracted and which from their schematics. None comes from the model.

1 Mixer two-tone power sweep
============================

1.1 First cut
-------------

Run: ``make iip3`` on the first cut, bench mixer_iip3 at ss_cold and
ff_cold, 8, 16, 32 and 64 mV of EMF a tone. One I mixer with its bias generator, its trim DAC at
mid-scale, its comparator and the channel filter load; tones at 2.184 and
2.186 GHz from two 50 ohm sources in series, LO at 2.181 GHz. The input
level is the power of one tone on 50 ohm at the mixer's rf pin. IM3 is the
larger of the products at 1 and 7 MHz against the smaller wanted tone at 3
and 5 MHz, and IIP3 = P_in + (P_fund - P_IM3)/2 at each level. The eight
runs ran side by side, about 17 minutes each (wall time, 9 runs on 8
cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - EMF a tone
     - P_in
     - Gain
     - IM3
     - IIP3
   * - ss_cold
     - 8 mV
     - -32.0 dBm
     - 5.74 dB
     - -58.8 dBc
     - -2.6 dBm
   * - ss_cold
     - 16 mV
     - -26.0 dBm
     - 5.64 dB
     - -41.2 dBc
     - -5.4 dBm
   * - ss_cold
     - 32 mV
     - -20.0 dBm
     - 5.31 dB
     - -34.3 dBc
     - -2.9 dBm
   * - ss_cold
     - 64 mV
     - -14.0 dBm
     - 4.04 dB
     - -23.5 dBc
     - -2.2 dBm
   * - ff_cold
     - 8 mV
     - -32.0 dBm
     - 7.76 dB
     - -48.7 dBc
     - -7.7 dBm
   * - ff_cold
     - 16 mV
     - -26.0 dBm
     - 7.69 dB
     - -42.8 dBc
     - -4.6 dBm
   * - ff_cold
     - 32 mV
     - -20.0 dBm
     - 7.50 dB
     - -38.3 dBc
     - -0.8 dBm
   * - ff_cold
     - 64 mV
     - -14.0 dBm
     - 6.70 dB
     - -26.9 dBc
     - -0.6 dBm

Reading of the sweep:

- At 8 mV the products (1e-5 to 7e-5 V) lie near the run's floor, seen as
  2 to 3e-5 V at 2 and 4 MHz where no product is expected, so those rows
  are not IIP3 figures.
- At 64 mV the gain has compressed by 1.7 dB (ss_cold) and 1.1 dB
  (ff_cold), so that row is past the small-signal range.
- Between 16 and 32 mV the products do not grow alike: at ss_cold the 1
  MHz product grows by 18 dB (a slope of 3) but the 7 MHz product by only
  13 dB for 6 dB more input (at ff_cold 17 and 10 dB). A single IIP3 does
  not describe the mixer there, and the figure moves with the level. The
  cause of the uneven 7 MHz product has not been found.
- Referred to the receiver input through the LNA's voltage gain of 4.5
  (13 dB), a mixer IIP3 of -5.4 to -2.9 dBm at ss_cold is about -18 to
  -16 dBm at the chain input, below the chain IIP3 row's -12 dBm. The
  chain row waits for the model (signoff/pending); this sweep says that
  the mixer, not the model, is likely to miss it at ss_cold.

1.2 Linearized mixer
--------------------

Run: ``make iip3``, bench mixer_iip3 at the four corners, 8, 16 and 32 mV
of EMF a tone (``IIP3_LEVELS``), on the schematic of the linearized mixer
(split degenerated tails, output common-mode loop, 40 um switches, the gm
pair on the RF model and the quad on the quasi-static model), with R_S of
360 ohm and 1 pF of input coupling. The mixer now has R_S of 150 ohm and
2 pF, set for the extracted mixer's gain (Fatrix design failures, section
5), and this sweep has not been repeated on it. The bench
is that of section 1.1 with the LO moved to 2.178 GHz, so the IF tones
fall at 6 and 8 MHz and the products at 4 and 10 MHz, clear of every
second-order product. The runs take 300 ns of settling and then a 1 us
window with a maximum step of T_LO/64. Each run took 14 to 21 CPU
minutes. The tt and ss_cold runs were made by the same target in another
checkout of the same commit of the mixer, and all twelve folders were read
by one ``scripts/post.tcl iip3_sweep``.

.. list-table::
   :header-rows: 1

   * - Corner
     - P_in
     - Gain
     - IM3
     - Above floor
     - IIP3 at the level
   * - tt
     - -32.1 dBm
     - 5.43 dB
     - -70.8 dBc
     - 24.5 dB
     - 3.31 dBm
   * - tt
     - -26.1 dBm
     - 5.41 dB
     - -57.6 dBc
     - 38.2 dB
     - 2.75 dBm
   * - tt
     - -20.0 dBm
     - 5.25 dB
     - -38.8 dBc
     - 55.1 dB
     - -0.65 dBm
   * - ss_cold
     - -32.1 dBm
     - 5.58 dB
     - -66.8 dBc
     - 15.1 dB
     - 1.35 dBm
   * - ss_cold
     - -26.0 dBm
     - 5.57 dB
     - -60.6 dBc
     - 20.9 dB
     - 4.28 dBm
   * - ss_cold
     - -20.0 dBm
     - 5.45 dB
     - -40.2 dBc
     - 41.3 dB
     - 0.08 dBm
   * - ss_hot
     - -32.1 dBm
     - 4.19 dB
     - -71.0 dBc
     - 10.8 dB
     - 3.39 dBm
   * - ss_hot
     - -26.1 dBm
     - 4.17 dB
     - -55.5 dBc
     - 25.5 dB
     - 1.66 dBm
   * - ss_hot
     - -20.1 dBm
     - 4.00 dB
     - -39.0 dBc
     - 41.1 dB
     - -0.57 dBm
   * - ff_cold
     - -32.1 dBm
     - 6.07 dB
     - -66.3 dBc
     - 44.7 dB
     - 1.07 dBm
   * - ff_cold
     - -26.1 dBm
     - 6.05 dB
     - -56.4 dBc
     - 56.1 dB
     - 2.13 dBm
   * - ff_cold
     - -20.0 dBm
     - 5.86 dB
     - -38.2 dBc
     - 70.0 dB
     - -0.93 dBm

No corner gives an IIP3 by the definition of the plan, so the post script
prints the sweep's figure as failed. Between -26 and -20 dBm the larger
product grows by 22.4 to 26.3 dB for 6 dB at every corner, and between
-32 and -26 dBm by 12.2 (ss_cold) to 21.5 dB (ss_hot). Read at single
levels, the mixer gives +1.1 to +4.3 dBm at -32 and -26 dBm and -0.9 to
+0.1 dBm at -20 dBm, against the budget of +5 dBm at its rf pin, which is
therefore not met. The linearization gained 4 to 7 dB over the first cut
at -26 dBm (-5.4 dBm at ss_cold before). Section 7 places the remaining
products in the switching quad.

2 Power-up from a supply ramp
=============================

Run: ``make ramp``, bench supply_ramp at tt, no mismatch. The whole
receiver with the calibration logic, vdd ramped from 0 to 1.2 V in 1 us,
the LO running throughout, and rst_n released by the trim procedure's
rule: at least 7 us after vdd reaches 1.14 V. The run took 65 minutes
(wall time, beside 8 to 13 other runs on 8 cores). Its figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - settle_us
     - 1.03 us
     - every bias output of the whole receiver within 1% of its .op value,
       from vdd at 1.14 V
   * - release_after_supply_us
     - 7.05 us
     - rst_n rising, from vdd at 1.14 V
   * - settle_cycles
     - 7
     - clock cycles from rst_n rising to done
   * - residual_mv
     - 1.99 mV (I), 1.99 mV (Q)
     - output offset after done, over whole LO periods
   * - code_i, code_q
     - 16, 16
     - final trim codes

The codes and residuals equal those of the receive bench at tt, which
starts powered (1.99 mV on both channels, codes 16 and 16), so a search
released by the rule decides on settled blocks.

The run was made on the first cut, before the RF model, the linearized
mixer and the drawn core, with reset released at 8 us and the first
clock edge at 50 ns. The clock's first edge has since moved to 100 ns,
so the deck now releases reset at 7.99 us, 10 ns ahead of a rising edge
(7.04 us after vdd reaches 1.14 V). The run has not been repeated on the
current design, because it takes about an hour of one core.

3 Calibration, mismatch draw 7
==============================

Run: ``make calib SEED=7``, bench calib at the four corners, five samples
a corner from mismatch draw 7 (the CI run uses draw 0). It ran about 20
minutes on 8 cores. Residual offset after trim, I and Q together, and the
final codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset before trim
     - Residual after trim
     - Codes
   * - tt
     - -2.77 to 1.49 mV
     - 0.004 to 3.12 mV
     - 15 or 16
   * - ss_cold
     - -3.77 to 0.81 mV
     - 0.36 to 2.03 mV
     - 15 or 16
   * - ss_hot
     - -3.36 to 1.10 mV
     - 0.05 to 3.42 mV
     - 15 or 16
   * - ff_cold
     - -2.35 to 1.68 mV
     - 0.03 to 2.69 mV
     - 15 or 16

Every sample took 7 clock cycles, and the worst residual, 3.42 mV at
ss_hot, is within half of the 8 mV limit.

The offsets before trim in this table were read from 15 to 40 ns after
the operating point, while the outputs were still settling, so they are
not the offset at code 10000 (Fatrix design failures, section 2). The
window now runs from 60 ns to reset release at 90 ns. The run was made
on the first cut and has not been repeated on the current design. The
30-sample run of section 5 takes its place for the mismatch spread.

4 Trim drift from ss_cold to ss_hot
===================================

Run: ``make drift``, bench calib_drift of the record configuration at
ss_cold, five mismatch samples (``DRIFT_SAMPLES``), then
``scripts/samples.tcl`` over the sample folders. The whole receiver is
trimmed at ss_cold as in the calib bench. The final codes and a low
search are then driven through kit multiplexers (sg13g2_mux2_1) from
bench sources, the temperature is raised to 105 C with ``option temp``,
and a 200 ns run with the LO running gives the residual on the warm die.
The row drift_residual holds it to 8 mV.

The mismatch draw is held across the two temperatures because both parts
are one ngspice run, which keeps its draw. ss_cold and ss_hot differ only
in temperature (ss models, wcs passives, 1.14 V), so the second part is
the ss_hot corner. This was checked with two diode-connected NMOS and an
rppd resistor. An operating point at ss_cold followed by ``option temp =
105`` gave the same node voltages, to every printed digit, as a separate
run at ss_hot with the same sample, and each sample's seed is its number
at every corner. A ``reset`` restores the corner's temperature, so the
deck uses none after the change.

The run recorded here was made on the current design
(``make drift DRIFT_SAMPLES=2``, two of the five samples that
``DRIFT_SAMPLES`` gives by default, 11.5 minutes on two cores, about 11
CPU minutes a sample): the drawn LNA extracted and merged, the mixer
with R_S of 150 ohm and the comparators' preamps switched by search. The
figures of the two samples are listed below, I then Q. The drift is the
residual at ss_hot less the residual at ss_cold, with its sign.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset before trim (ss_cold)
     - Codes
     - Residual at ss_cold
     - Residual at ss_hot
     - Drift
   * - 1
     - 7.56, 3.07 mV
     - 14, 15
     - 2.06, 0.35 mV
     - 0.09, 0.43 mV
     - -1.98, -0.79 mV
   * - 2
     - -6.46, 1.20 mV
     - 18, 15
     - 0.83, 1.84 mV
     - 2.39, 2.74 mV
     - +3.22, -0.89 mV

The largest residual at ss_hot, 2.74 mV, is a third of the 8 mV limit,
so both samples meet the drift_residual row. The trim step grows from
2.84 mV at ss_cold to 4.17 mV at ss_hot (bench dac_transfer, no
mismatch), so a residual that tracks I R_L grows about 1.5 times.

5 Calibration spread at ss_hot
==============================

Run: ``make spread``, the calib bench at ss_hot with 30 mismatch samples
(``SPREAD_SAMPLES``), then ``scripts/samples.tcl``, which prints the
residual, offset before trim and final codes of every sample, and the
mean and sample sigma (n - 1) of each figure over the samples. The
offset before trim is read at code 10000 with search low, from 60 ns to
reset release at 90 ns.

The run was made before the comparators' preamps were switched by
search, which leaves them as they were during the search, on the
receiver's configuration, with the drawn LNA extracted and merged, the mixer with R_S of 150 ohm
and the other blocks from their schematics, 30 samples of mismatch draw
7, five runs side by side (about 9 CPU minutes a sample). Every sample
met both rows. The summary of ``scripts/samples.tcl`` is given in the
table below, with the sample sigma (n - 1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Largest magnitude
   * - Residual after trim, I and Q (60 values)
     - 1.07 mV
     - 0.80 mV
     - 2.91 mV (sample 19, I)
   * - Offset before trim, I
     - 0.50 mV
     - 3.79 mV
     - 8.75 mV (sample 24)
   * - Offset before trim, Q
     - 2.71 mV
     - 3.00 mV
     - 8.33 mV (sample 3)
   * - Calibration cycles
     - 7
     - 0
     - 7

The final codes ran from 14 to 18 on both channels. The largest residual
is 2.91 mV against the 8 mV row, and 70% of the ss_hot step of 4.17 mV
(bench dac_transfer): the search ends within one step, as a residual
that includes the comparator's offset must. The mean offset before trim
on Q, 2.7 mV, is the systematic offset of the mixer at ss_hot that
the runs without mismatch show (2.08 mV).

6 LNA two-tone intercept
========================

Run: ``make lna_iip3``, bench lna_iip3 at the four corners, twice: at
-42, -36, -30 and -24 dBm of available power a tone (scale 1), and at the
same levels 3 dB higher (scale 1.4125). The LNA has the QFN package, its
tank and both mixers as load, with the LO held at DC and the bias from the
bias generator. The two tones, at 2.184 and 2.186 GHz, come from one 50 ohm
port. Each level is one 0.5 us window after 100 ns, in which a DFT of the
tank voltage, less its mean, reads the tones and the products at 2.182 and
2.188 GHz. The floor is the larger of the tank's reading at 2.170 and
2.200 GHz and the false products that the DFT finds in clean tones on the
run's own time points. The run uses reltol 1e-5 and holds the step at
7.16 ps (T_LO/64) with trtol=200. The eight runs took 26 minutes (wall
time, two at a time on two cores), about 95 s of CPU a level.

IIP3 = P_in + (P_fund - P_IM3)/2 from the larger product, with P_in the
available power of one tone. A level counts where its larger product grows
by 3 dB per dB within 0.5 dB over the 6 dB step to a neighbouring level of
its own sweep, and stands 20 dB above the floor at both ends. Gain is the
smaller tone at the tank over half the EMF, IM3 the larger product over
the smaller tone, and growth is that of the larger product to the next
level of the same sweep. Every level of both sweeps is listed in the table
below. Where no level of a sweep counts, the post script prints each figure
as failed; the rows of those two sweeps (tt at scale 1 and ss_cold at
scale 1.4125) were read from the same run folders by the same measure.tcl
procedures, called by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - P_in
     - Gain
     - IM3
     - Floor
     - Growth
     - IIP3
     - Counts
   * - tt
     - -42.0 dBm
     - 13.38 dB
     - -97.1 dBc
     - -127.7 dBc
     - 17.32 dB
     - 6.51 dBm
     - no
   * - tt
     - -39.0 dBm
     - 13.37 dB
     - -91.8 dBc
     - -129.2 dBc
     - 18.42 dB
     - 6.83 dBm
     - yes
   * - tt
     - -36.0 dBm
     - 13.37 dB
     - -85.8 dBc
     - -132.8 dBc
     - 19.65 dB
     - 6.88 dBm
     - no
   * - tt
     - -33.0 dBm
     - 13.37 dB
     - -79.3 dBc
     - -147.7 dBc
     - 20.52 dB
     - 6.65 dBm
     - yes
   * - tt
     - -30.0 dBm
     - 13.37 dB
     - -72.2 dBc
     - -130.0 dBc
     - 22.08 dB
     - 6.08 dBm
     - no
   * - tt
     - -27.0 dBm
     - 13.36 dB
     - -64.8 dBc
     - -119.3 dBc
     - 21.51 dB
     - 5.41 dBm
     - no
   * - tt
     - -24.0 dBm
     - 13.35 dB
     - -56.1 dBc
     - -81.9 dBc
     - top of its sweep
     - 4.06 dBm
     - no
   * - tt
     - -21.0 dBm
     - 13.34 dB
     - -49.3 dBc
     - -75.8 dBc
     - top of its sweep
     - 3.68 dBm
     - no
   * - ss_cold
     - -42.0 dBm
     - 12.64 dB
     - -89.6 dBc
     - -126.6 dBc
     - 18.24 dB
     - 2.75 dBm
     - yes
   * - ss_cold
     - -39.0 dBm
     - 12.64 dB
     - -83.6 dBc
     - -128.0 dBc
     - 18.86 dB
     - 2.77 dBm
     - no
   * - ss_cold
     - -36.0 dBm
     - 12.64 dB
     - -77.4 dBc
     - -131.3 dBc
     - 18.85 dB
     - 2.66 dBm
     - yes
   * - ss_cold
     - -33.0 dBm
     - 12.64 dB
     - -70.8 dBc
     - -143.9 dBc
     - 19.19 dB
     - 2.38 dBm
     - no
   * - ss_cold
     - -30.0 dBm
     - 12.63 dB
     - -64.5 dBc
     - -129.2 dBc
     - 21.62 dB
     - 2.26 dBm
     - no
   * - ss_cold
     - -27.0 dBm
     - 12.63 dB
     - -57.6 dBc
     - -89.7 dBc
     - 18.86 dB
     - 1.81 dBm
     - no
   * - ss_cold
     - -24.0 dBm
     - 12.63 dB
     - -48.9 dBc
     - -76.8 dBc
     - top of its sweep
     - 0.48 dBm
     - no
   * - ss_cold
     - -21.0 dBm
     - 12.65 dB
     - -44.8 dBc
     - -76.1 dBc
     - top of its sweep
     - 1.42 dBm
     - no
   * - ss_hot
     - -42.0 dBm
     - 13.35 dB
     - -96.0 dBc
     - -129.7 dBc
     - 17.41 dB
     - 5.96 dBm
     - no
   * - ss_hot
     - -39.0 dBm
     - 13.35 dB
     - -90.5 dBc
     - -132.3 dBc
     - 17.85 dB
     - 6.18 dBm
     - yes
   * - ss_hot
     - -36.0 dBm
     - 13.35 dB
     - -84.6 dBc
     - -136.4 dBc
     - 18.21 dB
     - 6.28 dBm
     - yes
   * - ss_hot
     - -33.0 dBm
     - 13.35 dB
     - -78.6 dBc
     - -152.0 dBc
     - 18.67 dB
     - 6.29 dBm
     - yes
   * - ss_hot
     - -30.0 dBm
     - 13.35 dB
     - -72.4 dBc
     - -132.0 dBc
     - 20.38 dB
     - 6.21 dBm
     - yes
   * - ss_hot
     - -27.0 dBm
     - 13.34 dB
     - -66.0 dBc
     - -123.6 dBc
     - 22.61 dB
     - 5.98 dBm
     - no
   * - ss_hot
     - -24.0 dBm
     - 13.33 dB
     - -58.0 dBc
     - -88.8 dBc
     - top of its sweep
     - 5.04 dBm
     - no
   * - ss_hot
     - -21.0 dBm
     - 13.30 dB
     - -49.3 dBc
     - -76.8 dBc
     - top of its sweep
     - 3.69 dBm
     - no
   * - ff_cold
     - -42.0 dBm
     - 13.16 dB
     - -92.3 dBc
     - -123.9 dBc
     - 17.78 dB
     - 4.12 dBm
     - yes
   * - ff_cold
     - -39.0 dBm
     - 13.16 dB
     - -86.8 dBc
     - -125.5 dBc
     - 19.12 dB
     - 4.34 dBm
     - no
   * - ff_cold
     - -36.0 dBm
     - 13.16 dB
     - -80.5 dBc
     - -128.4 dBc
     - 20.30 dB
     - 4.24 dBm
     - yes
   * - ff_cold
     - -33.0 dBm
     - 13.16 dB
     - -73.7 dBc
     - -137.2 dBc
     - 18.55 dB
     - 3.81 dBm
     - yes
   * - ff_cold
     - -30.0 dBm
     - 13.15 dB
     - -66.2 dBc
     - -130.1 dBc
     - 18.62 dB
     - 3.12 dBm
     - no
   * - ff_cold
     - -27.0 dBm
     - 13.14 dB
     - -61.1 dBc
     - -96.5 dBc
     - 18.49 dB
     - 3.56 dBm
     - yes
   * - ff_cold
     - -24.0 dBm
     - 13.13 dB
     - -53.6 dBc
     - -78.4 dBc
     - top of its sweep
     - 2.84 dBm
     - no
   * - ff_cold
     - -21.0 dBm
     - 13.13 dB
     - -48.6 dBc
     - -75.8 dBc
     - top of its sweep
     - 3.34 dBm
     - yes

The figure of a corner is the lowest IIP3 that counts in either sweep. The
figures are listed in the table below against the budget of 0 dBm at the
LNA input.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3
     - Set by
     - Lowest IIP3 at any level
   * - tt
     - 6.65 dBm
     - -33 dBm (step from -39 dBm, 18.42 dB)
     - 3.68 dBm at -21 dBm
   * - ss_cold
     - 2.66 dBm
     - -36 dBm (step from -42 dBm, 18.24 dB)
     - 0.48 dBm at -24 dBm
   * - ss_hot
     - 6.18 dBm
     - -39 dBm (step to -33 dBm, 17.85 dB)
     - 3.69 dBm at -21 dBm
   * - ff_cold
     - 3.34 dBm
     - -21 dBm (step from -27 dBm, 18.49 dB)
     - 2.84 dBm at -24 dBm

Reading of the runs:

- The budget of 0 dBm holds at every corner, with 2.7 dB to spare at
  ss_cold, where the constant-gm bias gives the input device its lowest
  current (6.4 mA). Even the levels that do not count stay at 0.48 dBm or
  more.
- At tt no 6 dB step of the first sweep counts: the products grow by
  17.3, 19.7 and 22.1 dB. The second sweep gives the figure.
- At tt, ss_cold and ss_hot the products grow faster than 3 dB per dB
  from about -36 dBm on, by 18.7 to 22.6 dB a step, so IIP3 read at a
  single high level falls. At tt and -24 dBm a run without the PMOS tank
  shunt gave products 4 dB lower, and one without the mixers gave products
  within 0.3 dB; at -36 dBm the shunt made no difference (one-off runs,
  not kept). The shunt is off while the LNA receives, but at -24 dBm the
  tank swings up to 0.18 V above vdd, which biases its drain forward. At
  half its width the mute still reads 34.7 dB (bench lna_mute, ss_hot);
  that change was not made.
- The step limits the lowest level. A run at a 2 ps step moved the products
  at tt by 0.07 dB at -30 dBm, 0.1 dB at -36 dBm and 0.45 dB at -42 dBm,
  and reltol 1e-6 moved them by less than 0.01 dB at -42 and -36 dBm. A
  growth from -42 dBm therefore carries up to about 0.5 dB of step error,
  which the floor does not show.

7 Mixer IM3 diagnosis
=====================

Run: ``make diagnosis``, bench mixer_diagnosis at ss_cold, 16 and 32 mV of
EMF a tone, on the schematic of the linearized mixer. The circuit and
tones are those of section 1.2. Besides the output, the run saves the
differential drain current of the gm pair, the current of each side of
the switching quad and the voltages of the switch sources, the pair's
gates and the bias nodes. The same two-tone measure reads the IM3 of the
pair's current and of the output. The two runs took about 21 CPU minutes
each.

.. list-table::
   :header-rows: 1

   * - Figure
     - -26.0 dBm
     - -20.0 dBm
   * - Output IM3
     - -60.6 dBc
     - -40.2 dBc
   * - Output IIP3 at the level
     - 4.28 dBm
     - 0.09 dBm
   * - Pair current IM3
     - -70.4 dBc
     - -58.1 dBc
   * - Pair current IIP3 at the level
     - 9.15 dBm
     - 9.04 dBm
   * - Peak signal current of a side
     - 42.2 uA
     - 84.2 uA
   * - Mean switch current of a side
     - 196.9 uA
     - 196.4 uA
   * - Envelope at 2 MHz on the switch sources
     - 0.40 mV
     - 1.59 mV
   * - Envelope at 2 MHz of the output common mode
     - 0.25 mV
     - 0.59 mV

Reading of the runs:

- The pair's current stays near +9 dBm at both levels, with its IM3
  growing 12.3 dB for 6 dB. The output's IM3 lies 10 dB above the pair's
  at -26 dBm and 18 dB above it at -20 dBm, and grows 20.4 dB for 6 dB.
  The products beyond the pair's therefore arise in the switching quad or
  at its sources, as in the first cut.
- The mean switch current, 0.20 mA a side, is 4.7 times the peak signal
  current at -26 dBm and 2.3 times at -20 dBm. The first cut ran 0.07 mA
  a side at ss_cold. The row mixer_switch_current holds at least twice
  the 84 uA peak at every corner.
- The smallest instantaneous current of a side read zero in both runs. A
  side's current therefore stops for an instant in some LO periods; this
  was not taken further.
- The envelope on the switch sources grows 12 dB for 6 dB, as a
  second-order product does, and would mix with the LO into third-order
  products at the output.

8 Chain two-tone run
====================

Run: ``make chain-iip3``, bench chain_iip3 at ss_cold and ff_cold, 4, 8
and 16 mV of EMF a tone (-44, -38 and -32 dBm available a tone,
``CHAIN_LEVELS``), then ``scripts/post.tcl iip3_sweep``, which takes at
each corner the worse channel of the first pair of levels 6 dB apart
that meets the IIP3 definition. The whole chain on transistors
(benches/records.toml): the QFN package, the drawn LNA and both drawn
mixers from their reduced extractions, as in the receiver's
configuration, the trim DACs at mid-scale and the comparators with their
preamps off, with no logic. Tones at 2.184 and 2.186 GHz, LO at 2.178
GHz, 300 ns of settling and a 1 us window at a maximum step of T_LO/64
and reltol 1e-5. The six runs went side by side on 8 cores with up to
two model benches, and took 103 CPU minutes each on average (621 in
all). The figures of both channels are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner, channel
     - P_in a tone
     - Gain
     - IM3
     - Above the floor
     - IIP3 at this level
   * - ss_cold, I
     - -43.98 dBm
     - 18.60 dB
     - -72.8 dBc
     - 34.8 dB
     - -7.58 dBm
   * - ss_cold, I
     - -37.96 dBm
     - 18.59 dB
     - -60.7 dBc
     - 51.6 dB
     - -7.62 dBm
   * - ss_cold, I
     - -31.94 dBm
     - 18.51 dB
     - -48.4 dBc
     - 61.8 dB
     - -7.72 dBm
   * - ss_cold, Q
     - -43.98 dBm
     - 18.60 dB
     - -72.7 dBc
     - 37.6 dB
     - -7.62 dBm
   * - ss_cold, Q
     - -37.96 dBm
     - 18.59 dB
     - -60.5 dBc
     - 47.0 dB
     - -7.70 dBm
   * - ss_cold, Q
     - -31.94 dBm
     - 18.51 dB
     - -48.5 dBc
     - 61.9 dB
     - -7.69 dBm
   * - ff_cold, I
     - -43.98 dBm
     - 19.85 dB
     - -67.0 dBc
     - 41.6 dB
     - -10.50 dBm
   * - ff_cold, I
     - -37.96 dBm
     - 19.82 dB
     - -54.6 dBc
     - 66.0 dB
     - -10.64 dBm
   * - ff_cold, I
     - -31.94 dBm
     - 19.68 dB
     - -42.6 dBc
     - 71.4 dB
     - -10.65 dBm
   * - ff_cold, Q
     - -43.98 dBm
     - 19.85 dB
     - -66.5 dBc
     - 48.2 dB
     - -10.74 dBm
   * - ff_cold, Q
     - -37.96 dBm
     - 19.82 dB
     - -54.6 dBc
     - 61.8 dB
     - -10.64 dBm
   * - ff_cold, Q
     - -31.94 dBm
     - 19.68 dB
     - -42.7 dBc
     - 67.9 dB
     - -10.59 dBm

The run meets the IIP3 definition at both corners: -7.62 dBm at ss_cold
and -10.74 dBm at ff_cold. At ff_cold that misses the -10 dBm that the
chain's record asks, by 0.74 dB (signoff/pending, chain_two_tone_record).
The model bench on the same cells reads -10.56 dBm at ff_cold (section
10), 0.18 dB above this run.

On the mixer's schematic, with the LNA from its schematic, the run at
-44 and -38 dBm gave -9.27 dBm at ff_cold, and at ss_cold the I channel's
product grew 18.72 dB for 6.02 dB, 0.2 dB outside the definition, so it
gave no figure there (single levels -7.03 to -7.37 dBm).

On the mixer with the whole bleed on the switching nodes the same run
gave -9.08 dBm at ss_cold and -12.24 dBm at ff_cold, products growing
18.3 and 18.2 dB, about 0.6 and 0.2 dB above the model. With the
comparators' preamps biased it gave -12.1 and -8.6 dBm at ss_cold and
-12.6 and -15.8 dBm at ff_cold at single levels, with products that
grew 11.1 and 24.4 dB over the step.

9 Crossings
===========

Run: ``make crossings``, each block's short bench at the crossings of
benches/crossings.toml (ff transistors at 105 C and 1.14 V; ss
transistors with bcs passives and ff transistors with wcs passives, each
at -40 and 105 C and at 1.14 and 1.26 V), with the receiver's
configuration: the drawn LNA extracted and merged, the mixer (R_S
150 ohm, 2 pF input coupling) and the other blocks from their schematics,
one run at a time. Every bench ended at every crossing. The worst figure
of each bench is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure
     - Crossing
     - Limit
   * - startup
     - 4.1 us (100 us ramp)
     - ss_bcs_hot_high
     - at most 5 us
   * - input_match
     - -10.04 dB (1.8 nH)
     - ff_wcs_cold_low
     - at most -10 dB
   * - lna_noise
     - 3.04 dB (1.8 nH)
     - ss_bcs_hot_low
     - at most 3.5 dB
   * - lna_loop
     - 54.5 deg (2.8 nH)
     - ss_bcs_hot_high
     - at least 45 deg
   * - lna_mute
     - 36.1 dB
     - ff_wcs_cold_high
     - at least 30 dB
   * - dac_transfer, smallest and largest step
     - 0.992 (ss_bcs_hot_high) and 1.004 (ff_hot_low) of the mean step
     - 
     - 0.8 to 1.2
   * - dac_transfer, step with the LO running
     - 2.81 mV (ff_wcs_hot_high) to 4.87 mV (ss_bcs_hot_low)
     - 
     - 3.6 to 4.4 mV at tt only
   * - chain_gain
     - 17.56 dB (ff_wcs_hot_high) to 21.27 dB (ss_bcs_cold_high)
     - 
     - 16 to 22 dB
   * - chain_gain, supply power
     - 26.1 mW
     - ss_bcs_hot_high
     - none (the row holds at tt only)
   * - mixer_bias, pair margin
     - 0.082 V
     - ss_bcs_hot_low
     - at least 0.05 V
   * - mixer_bias, switch current
     - 202 uA
     - ff_wcs_cold_low
     - at least 170 uA
   * - mixer_cm_loop
     - 51.4 deg
     - ss_bcs_cold_high
     - at least 45 deg

Reading of the run:

- Every row holds at every crossing on this configuration. S11 at
  ff_wcs_cold and 1.8 nH keeps 0.04 dB, and is the smallest margin. On
  both drawn cells this crossing missed the row until the tank was
  retuned (section 14).
- The chain gain comes from the mixer's schematic, which reads some dB
  more than the extracted mixer (Fatrix design failures, section 5). The
  extracted mixer has not been run at the crossings.
- The trim step follows I R_L, so it spans 2.8 to 4.9 mV over the
  crossings. The span cases hold at tt and ss_hot, and the smallest step
  over the span (ff_wcs) still leaves a span of 87 mV.
- The supply power reaches 26.1 mW at ss_bcs_hot_high, because the
  constant-gm bias raises every current as the bcs resistors fall. The
  supply row holds at tt only.

The mixer's own benches were repeated at the crossings on the mixer
with half the bleed on the outputs (section 12), with ``signoff sim
benches/crossings.toml`` of mixer_bias, mixer_cm_loop and dac_transfer.
The pair keeps only 0.033 V above saturation at ss_bcs_hot_low, against
0.05 V, because the bcs resistors raise the pair current, and with it
the switches' V_GS; this crossing misses the row (signoff/pending,
crossing_pair_margin). Elsewhere the pair keeps 0.065 V (ff_hot_low) or
more. The switches carry at least 418 uA a side (ff_wcs_cold_low), the
common-mode loop keeps at least 52.2 degrees (ss_bcs_cold_high), and the
DAC's steps lie within 0.990 and 1.005 of the mean (ff_hot_low), the
step spanning 2.86 mV (ff_wcs_cold_low) to 4.70 mV (ss_bcs_hot_high).
The other benches were not repeated on this mixer.

With both cells drawn, from their reduced extractions as in the
receiver's configuration, chain_gain was run at ff_wcs_hot_high, the
crossing with the least gain on the schematic (``signoff sim
benches/crossings.toml chain_gain --corner ff_wcs_hot_high``, with the
trim DAC's reference over 29 units): 16.24 dB, 0.24 dB above the lower
limit against the 1 dB margin asked (signoff/pending,
conversion_gain_margin). The other crossings were not run on the drawn
mixer.

10 Model bench
==============

Run: the command bench model (model/model_bench.tcl) at the four corners
in the CI run of 7a066e5, both cells simulated from their reduced
extractions. Each corner runs the mute and trim step from their own
benches, the mixer's two-tone run (two levels 6 dB apart, 0.5 us
windows), the LNA's stepped run (-36 to -27 dBm available a tone, 3 dB
apart, 0.25 us windows), both at reltol 1e-5 and a step held at
T_LO/64, the fits of model/fit.tcl, the transistor chain at -40 and then
-20 dBm in one run at T_LO/40, and the fitted model
(model/fatrix_model.sv) in Icarus. The figures are listed in the table
below; the CPU time is that of all the bench's runs, which go side by
side on one thread each.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA gain, IIP3 at its input (pair)
     - Mixer gain, IIP3 at the rf pin
     - Chain IIP3 (model)
     - Gain error
     - CPU
   * - tt
     - 12.14 dB, +11.84 dBm (-33 to -27 dBm)
     - 7.31 dB, +2.77 dBm
     - -9.47 dBm
     - 0.076 dB
     - 39.4 min
   * - ss_cold
     - 11.32 dB, +7.78 dBm (-36 to -30 dBm)
     - 7.55 dB, +3.94 dBm
     - -7.58 dBm
     - 0.060 dB
     - 39.0 min
   * - ss_hot
     - 12.07 dB, +7.37 dBm (-33 to -27 dBm)
     - 5.68 dB, +2.78 dBm
     - -9.46 dBm
     - 0.063 dB
     - 38.9 min
   * - ff_cold
     - 11.97 dB, +11.85 dBm (-33 to -27 dBm)
     - 8.07 dB, +1.53 dBm
     - -10.54 dBm
     - 0.052 dB
     - 39.3 min

The chain IIP3 meets -12 dBm at every corner, by 1.46 dB at ff_cold, and
the model agrees with the transistor chain within 0.08 dB. At ss_cold
the pair from -33 to -27 dBm did not meet the definition, and the fit
took the pair below it. The LNA's products at ff_cold lie 78 to 87
degrees from the phase of a cubic's, and are fitted by their size as
compressive (Fatrix design failures, section 7). Each corner's runs took
38.9 to 39.4 CPU minutes (the LNA's run 15.2 to 15.6, the mixer's 11.5 to
11.8, the chain 10.5 to 10.6) with up to 16 ngspice processes on the 8
cores. An earlier CI run of the same circuits and benches, on a commit that
did not land, read the same figures but a gain error of 0.053 dB at ff_cold,
in 39.2 to 40.1 CPU minutes a corner.

One-off runs of this design or the one before, each through ``signoff
sim signoff/fatrix.toml model`` alone at one corner, with up to six
chain two-tone runs on the same 8 cores:

- ff_cold, the LNA stepped from -39 to -27 dBm (the design before): the
  products at -39 dBm stood 15.5 dB above the floor and from -36 dBm up
  28.1 to 34.1 dB; the pairs from -36 and -33 dBm grew 18.25 and 18.12 dB
  and were valid, but the fit stopped as not compressive (a3 = 0.8555),
  which led to the phase rule. 39.5 CPU minutes: LNA run 17.3, chain
  9.3, mixer 11.4.
- ff_cold, this design: LNA 11.97 dB and +11.85 dBm from the pair -33 to
  -27 dBm (18.20 dB growth, 32.0 dB above the floor; the pair from -36
  dBm grew 18.00 dB at 26.2 dB), mixer 8.06 dB and +1.51 dBm, chain IIP3
  -10.56 dBm, gain error 0.058 dB (model 19.99 and 18.98 dB, chain 19.94
  and 19.03 dB). 38.8 CPU minutes: LNA run 15.2, chain 10.2, mixer 11.9.
- The mixer slip (tests/faults/mixer_degeneration_shorted.patch, R_S
  48 um wide in the schematic and in layout/mixer.tcl, the extraction
  remade) on a patched copy: the chain IIP3 reads -11.79 dBm at tt and
  -13.36 dBm at ff_cold, against the clean design's -9.47 dBm and
  -10.56 dBm. The slip fails chain_iip3 at ff_cold, by 1.36 dB; at tt it
  stays 0.21 dB above the limit.

The one-off run at ff_cold read -10.56 dBm where the CI run read -10.54
dBm. Each build extracts the mixer again, and the reduced netlists of
two builds differed by a few elements (986 and 989 capacitors), which
moves the figures by about 0.02 dB.

The bench takes more than its budget of 10 CPU minutes a corner
(signoff/pending, model_bench_time). A step of T_LO/32 in the LNA's run
and of T_LO/40 in the mixer's were tried and dropped (Fatrix design
failures, section 7).

11 Mixer IM3 at the output
==========================

The runs of this section looked for the source of the mixer's uneven
product growth. They are one-off decks of one mixer, not kept as benches:
the mixer with its bias, its trim DAC at code 10000 and the channel load,
at tt, LO at 2.172 GHz, tones at 2.184 and 2.188 GHz, 200 ns of settling
and a 0.5 us window at a step of T_LO/64 and reltol 1e-5 (run through
``signoff sim`` on the schematic). Each row gives the larger IM3 product
at 8 or 20 MHz against the 12 MHz tone, in the gm pair's differential
drain current at RF, in the switching quad's output current and in the
output voltage. The table below holds the figures of the mixer as drawn
(R_S 150 ohm, the whole bleed on the switching nodes).

.. list-table::
   :header-rows: 1

   * - Circuit
     - P_in a tone at the rf pin
     - Pair
     - Quad
     - Output
   * - As drawn, comparator biased
     - -32.2 dBm
     - -80.2 dBc
     - -63.8 dBc
     - -64.5 dBc
   * - As drawn, comparator biased
     - -26.2 dBm
     - -69.0 dBc
     - -55.1 dBc
     - -49.1 dBc
   * - As drawn, comparator biased
     - -23.2 dBm
     - -63.3 dBc
     - -49.7 dBc
     - -39.5 dBc
   * - As drawn, no comparator
     - -26.2 dBm
     - -68.7 dBc
     - -54.2 dBc
     - -54.1 dBc
   * - As drawn, no comparator
     - -23.2 dBm
     - -62.6 dBc
     - -48.0 dBc
     - -47.9 dBc

The biased comparator adds up to 8 dB to the output's IM3, and more the
higher the level. Its 240 um2 input pair leaves its linear range at these
swings. On a variant with the bleed on the outputs (bleed units of
2 x 0.5 um), 20 kohm in series with each comparator input gave -60.2 and
-54.2 dBc at -26 and -23 dBm, and no comparator -59.7 and -53.7 dBc, so
the product enters through the comparator's input. The comparator's
preamp is therefore biased only while search is high, and the receiver
runs with it off (Fatrix design failures, section 6).

The quad adds 14 to 16 dB to the pair's product, and its product grows
unevenly. One-off variants of the mixer's schematic, not drawn, gave the
figures below at -32.1, -26.1 and -23.1 dBm, none with a comparator.

.. list-table::
   :header-rows: 1

   * - Variant
     - Pair
     - Quad
     - Output
   * - Bleed on the outputs instead of the switching nodes
     - -77.2, -65.2, -59.3 dBc
     - -79.6, -62.5, -56.2 dBc
     - -70.2, -59.5, -53.4 dBc
   * - As above, R_S 200 ohm, tails of 80 units
     - -75.8, -64.8 dBc (two levels)
     - -72.5, -58.7 dBc
     - -69.3, -57.8 dBc
   * - Bleed on the outputs through an ideal cascode
     - -75.8, -64.7 dBc (two levels)
     - -79.9, -61.1 dBc
     - -71.5, -60.1 dBc

With the switches carrying the whole pair current, the quad's product
falls by 8 to 9 dB, but the output then reads 3 to 10 dB above the quad's
current, and the source was not found: neither an ideal cascode on the
bleed nor 100 pF on the bleed's gate, which holds the common-mode loop
still at the baseband, changed the output's product by more than 1.3 dB.
More pair current with a larger R_S did not lower the pair's own product.
From -32 to -26 dBm the output's product grows 21.4 dB as drawn with the
comparator biased and 16.6 dB with the bleed on the outputs, against
18 dB. The mixer then drawn, with the comparator off, grew 18.0 to
18.1 dB for each 6 dB at every corner. Section 12 moves half the bleed
onto the outputs. The numerical settings were checked at
ss_cold and -29 dBm on the bleed-on-the-outputs variant: a step of
T_LO/128, the trapezoidal method, reltol 1e-6 and ngspice's own step
control each moved the products by less than 1 dB.

12 Split bleed
==============

Runs: ``signoff sim signoff/fatrix.toml`` of mixer_bias, dac_transfer and
mixer_cm_loop at the four corners, chain_gain at ss_hot and ff_cold, and
the model bench's mixer run at ff_cold, each on the mixer's schematic
with the drawn LNA extracted. The runs looked for a way to give the
switches more of the pair's current, which the runs of section 11 showed
to lower the quad's product, without breaking the other rows. The
variants are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Pair margin at ss_hot
     - Switch current, least
     - Trim step at tt
     - Mixer IIP3 at ff_cold (fit)
   * - Whole bleed on the switching nodes (drawn before)
     - 0.112 V
     - 198 uA (ss_cold)
     - 3.72 mV
     - -0.24 dBm
   * - Whole bleed on the outputs
     - 0.011 V
     - 508 uA (ss_cold)
     - 3.28 mV
     - not run
   * - As above, switches of 60 units
     - 0.044 V
     - 509 uA (ss_cold)
     - not run
     - not run
   * - Half the bleed on the outputs
     - 0.051 V
     - 349 uA (ss_cold)
     - 3.49 mV
     - +2.57 dBm
   * - As above, replica source resistor 3.3 kohm, DAC reference over
       32 units (drawn)
     - 0.071 V
     - 348 uA (ss_cold)
     - 3.70 mV
     - +2.71 dBm

With the whole bleed on the outputs the switches carry the whole pair
current, so their V_GS rises and the switching nodes fall by 0.10 V at
ss_hot, and the bleed's output resistance of about 8 kohm a side lies in
parallel with R_L. Half the bleed on the outputs keeps the switches at
0.35 to 0.59 mA a side over the corners, against 0.20 to 0.27 mA before.
The lower replica source resistor takes the pair's sources from 0.12 to
0.10 V at ss_cold and from 0.18 to 0.16 V at ss_hot, which leaves the
tails 2 to 4 mV short of saturation at the ss corners; their current is
held by the replica XMnc, and the switch current did not move. The DAC's
unit current rises by 6%, which restores the trim step at tt. The
common-mode loop keeps 51.4 to 55.8 degrees of margin over the corners,
and the conversion gain on the schematic rises by 0.3 dB, to 19.73 dB at
ss_hot and 21.94 dB at ff_cold (chain_gain).

The model bench was then run at the four corners on this mixer (``signoff
sim signoff/fatrix.toml model``, mixer levels of -26 and -32 dBm, and
LNA levels of -36 and -42 dBm with 150 ns of settling). Its figures are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mixer gain, IIP3 at the rf pin (fit)
     - LNA gain, IIP3 at its input (fit)
     - Chain IIP3 (model)
     - Gain error at -40 and -20 dBm
   * - tt
     - 9.18 dB, +3.54 dBm
     - 12.23 dB, +12.88 dBm
     - -8.79 dBm
     - 0.15 dB at most
   * - ss_cold
     - 9.18 dB, +4.16 dBm
     - no fit: 18.4 dB above the floor at -42 dBm
     - not reached
     - not reached
   * - ss_hot
     - 7.66 dB, +3.21 dBm
     - 12.19 dB, +7.13 dBm
     - -9.16 dBm
     - 0.08 dB at most
   * - ff_cold
     - 9.98 dB, +2.71 dBm
     - no fit: 13.1 and 15.4 dB above the floor
     - not reached
     - not reached

The mixer's fit rises by 2.0 to 2.9 dB over the mixer with the whole
bleed on the switching nodes (section 10), and its product grows 18.0 to
18.3 dB over the 6 dB step. The mixer's input now loads the tank more
linearly: the LNA's products at the tank fell by about 17 dB at ff_cold,
to -116 and -104 dBc at -42 and -36 dBm, and so came close to the run's
floor. One-off runs of the LNA deck on the same netlists looked for
levels or timing that clear the floor at every corner:

- Levels of -27 and -33 dBm, and pairs 6 dB apart from -24 to -15 dBm:
  the products grew 15.1 to 22.1 dB over the step, so they are no
  longer third-order there.
- The earlier deck, four levels 3 dB apart: at ff_cold the floor of its
  second window stood above the product at -36 dBm.
- A step of T_LO/128: products grew 13.6 and 16.9 dB at ff_cold and
  ss_cold.
- 400 ns of settling and a 200 ns gap before the second window: 21.1 and
  31.3 dB above the floor at ss_cold (fit +9.96 dBm), and 24.1 and
  19.7 dB at ff_cold, where the fit still fails. The model bench uses
  this timing.

The mixer slip (tests/faults/mixer_degeneration_shorted.patch) was run on
a patched copy of this design at tt and ff_cold. The mixer's fit fell to
+0.02 dBm at tt and -1.43 dBm at ff_cold, with 13.06 and 14.12 dB of
gain, and the chain IIP3 to -12.34 and -13.62 dBm, so the slip fails
chain_iip3 at both corners.

13 Cost of a step on the drawn mixer
====================================

Where a whole-receiver transient spends its time on the drawn mixer, and
what merging the mixer's parallel devices saves. Each row is the receive
deck of `signoff sim signoff/fatrix.toml receive` at tt, cut to 30 ns
after its .op (2652 accepted steps at T_LO/40, about 8930 Newton
iterations) and run by hand with ngspice's `rusage all`, both cells
extracted and reduced, one run each with up to five other ngspice runs
on the 8 cores. Only the mixer's subcircuit differs between rows; the
third and fourth rows are timing cases only, not netlists of the cell.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Mixer netlist
     - Equations
     - Analysis, s
     - Device load, s
     - Factor, s
   * - Reduced extraction, 61 MOS, 675 wires (as simulated before the merge)
     - 3342
     - 29.5
     - 22.7
     - 4.6
   * - Schematic, 25 MOS
     - 2184
     - 18.4
     - 15.8
     - 1.5
   * - Reduced extraction with every wire shorted (timing only)
     - 3030
     - 25.9
     - 21.8
     - 2.1
   * - Reduced extraction with no capacitor (timing only)
     - 3342
     - 30.7
     - 25.1
     - 3.5
   * - Reduced extraction with its parallel MOS merged, 25 MOS, 369 wires
     - 2644
     - 23.8
     - 18.5
     - 3.4

The wiring's resistors cost about 12% of a step and its capacitors
nothing; the rest of the drawn mixer's cost over its schematic is its 61
device evaluations against 25. A capacitance-only extraction would
therefore save at most about 12%, and it would lose the 10 and 11 ohm
of wiring between R_S and the pair's sources, which add to the 150 ohm
of degeneration that sets the gain, so it was not taken. The merge of
parallel devices (an option of layout/reduce_wires.py in commit 2919272)
cut the step by 19%, but the CI run that took it failed (below), and it
was taken out.

The merge against the same reduction without it, each bench one run by
`signoff sim` from one merged extraction:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench, corner
     - Without the merge
     - Merged
     - CPU time
   * - receive, tt
     - 19.343 dB, offset before trim -5.18 mV, code 17
     - 19.338 dB, offset before trim -6.25 mV, code 18
     - 26.3 against 21.6 min
   * - receive, ss_hot
     - 17.630 dB, offset before trim -4.84 mV, code 17
     - 17.616 dB, offset before trim -5.78 mV, code 18
     - 26.6 against 22.1 min
   * - chain_gain, crossing ff_wcs_hot_high (benches/crossings.toml)
     - 16.247 dB
     - 16.245 dB
     - 14.9 against 11.5 min
   * - input_match, all corners and bond wires
     - -11.251 dB worst (ss_cold, 1.8 nH)
     - -11.251 dB worst; every value within 0.001 dB
     - (AC)
   * - LNA run of the model bench, first 40 ns at tt (by hand)
     - 41.4 s
     - 31.6 s
     -
   * - mixer run of the model bench, first 40 ns at tt (by hand)
     - 26.9 s
     - 21.9 s
     -

The receive runs shared the 8 cores with up to seven other runs. The
same runs, cut at 1.06 us and read over one period of the 4 MHz tone in
place of two, gave the conversion gain within 0.002 dB of the two-period
figure (19.337 and 19.339 dB at tt, 17.615 and 17.618 dB at ss_hot), so
receive now ends at 1.06 us.

The merge on the LNA (19 devices into 8) was tried the same way and
dropped: S11 at ss_cold and 1.8 nH read -10.23 dB against -11.25 dB
(Fatrix design failures, section 7).

The CI run of 2919272, with the mixer merged and receive read over one
period, on a clean clone alone on 8 cores, took 78.4 minutes and 519 CPU
minutes (user and system time), against 99 and 655 before: a receive run
took 14.4 to 14.8 CPU minutes (21.0 before), a calib run 5.7 to 6.7
(7.6), the model bench 34.7 to 35.1 a corner (39.2 to 40.1; the LNA's run
11.9 to 12.2, the mixer's 11.4 to 11.5, the chain 9.9 to 10.2). It
failed: the calib and calib_span runs, the chain_noise runs and the
mixer's fit at ss_hot gave no figure, and so the mixer-slip fault could
catch nothing (Fatrix design failures, section 7). The merge was taken
out; the one-period receive window stays.

The CI run of 7a066e5, with the merge out and receive read over one
period, on a clean clone alone on 8 cores, took 98.6 minutes and 616 CPU
minutes, with `365 passed, 0 failed` and SIGNOFF PASS on all three
configurations; receive took 16.2 to 16.7 CPU minutes a corner, and its
conversion gain read as before to 0.01 dB (README, section 1).

14 Crossings on both drawn cells
================================

Run: ``make crossings`` at commit 73ae920, each block's short bench at
the ten crossings of benches/crossings.toml with the receiver's
configuration: the LNA and the mixer from their reduced extractions, the
other blocks from their schematics, eight runs at a time on 8 cores
(37 minutes; chain_gain took 16 to 18 CPU minutes a crossing). The fast
and hot crossings now carry the passives of the fast corner
(ff_bcs_hot_low and ff_bcs_hot_high) as well as the slow ones, where
section 9's ff_hot_low had typical passives, and the
file holds two rows of its own, crossing_gain (chain_gain at the four
fast and hot crossings) and crossing_match (input_match where the tank's
capacitances move together). Every bench ended at every crossing. The
worst figure of each is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure
     - Crossing
     - Limit
   * - chain_gain
     - 16.34 dB; 20.36 dB at most (ss_bcs_cold_high)
     - ff_bcs_hot_low
     - 16 to 22 dB
   * - input_match
     - -10.47 dB (1.8 nH); -10.56 dB at ff_wcs_cold_low
     - ss_bcs_hot_low
     - at most -10 dB
   * - lna_noise
     - 3.04 dB (1.8 nH)
     - ss_bcs_hot_low
     - at most 3.5 dB
   * - lna_loop
     - 54.5 deg (2.8 nH)
     - ss_bcs_hot_high
     - at least 45 deg
   * - lna_mute
     - 35.6 dB
     - ff_bcs_hot_high
     - at least 30 dB
   * - startup
     - 4.1 us (100 us ramp)
     - ss_bcs_hot_high
     - at most 5 us
   * - dac_transfer, smallest and largest step
     - 0.985 (ff_bcs_hot_low) and 1.007 (ff_bcs_hot_low) of the mean step
     - 
     - 0.8 to 1.2
   * - dac_transfer, step with the LO running
     - 2.93 mV (ff_wcs_cold_high) to 4.84 mV (ss_bcs_hot_low)
     - 
     - 3.6 to 4.4 mV at tt only
   * - mixer_bias, pair margin
     - 0.023 V; 0.026 V at ff_bcs_hot_low
     - ss_bcs_hot_low
     - at least 0.05 V
   * - mixer_bias, switch current
     - 430 uA
     - ff_wcs_cold_low
     - at least 170 uA
   * - mixer_cm_loop
     - 53.9 deg
     - ss_bcs_cold_high
     - at least 45 deg

The chain gain at the four fast and hot crossings reads 16.34 dB
(ff_bcs_hot_low), 16.84 dB (ff_bcs_hot_high), 16.89 dB (ff_wcs_hot_low)
and 17.12 dB (ff_wcs_hot_high). Before the switching nodes' buses were
set apart and the input coupling grew to 3 pF (commit 493a44f, the same
bench at those crossings) they read 15.78, 16.25, 16.06 and 16.25 dB
(Fatrix design failures, section 8). S11 at ff_wcs_cold_low and 1.8 nH
read -9.22 dB before the tank MIM fell to 2.77 pF; the retune was set
by a sweep of an ideal capacitance added at the tank in input_match at
every corner and crossing, which balanced the two ends at 0.32 pF less.

The pair's margin misses its 0.05 V at ss_bcs_hot_low and at the new
crossing ff_bcs_hot_low (signoff/pending, crossing_pair_margin). On
both drawn cells it read 0.0231 V at ss_bcs_hot_low before this change
and 0.0229 V after (``signoff sim benches/crossings.toml mixer_bias``
at commits 493a44f and 73ae920), so the change moves it by 0.2 mV. The
0.033 V of section 9 was read on the mixer's schematic. At the four
corners the pair keeps 0.0615 V at ss_hot, against 0.0617 V before.

The trim step follows I R_L, as in section 9, so the row trim_step,
which holds at tt only, is printed as missed at the crossings.
