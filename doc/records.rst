.. ------------------------------------------------------------------------
.. records.rst   Long runs recorded outside CI
.. ------------------------------------------------------------------------

===========================
Fatrix recorded runs
===========================

The runs below take too long for CI. Each is a make target that runs one
bench through ``signoff sim`` on the schematic
(every block as kit transistors with estimated wire loads), and its
figures are copied here by hand from the run's output. None comes from an
extracted layout or from the model.

1 Mixer two-tone power sweep
============================

Run: ``make iip3``, bench mixer_iip3 at ss_cold and ff_cold, 8, 16, 32 and
64 mV of EMF a tone. One I mixer with its bias generator, its trim DAC at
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

The run was made with reset released at 8 us and the first clock edge
at 50 ns. The clock's first edge has since moved to 100 ns, so the deck
now releases reset at 7.99 us, 10 ns ahead of a rising edge (7.04 us
after vdd reaches 1.14 V). The run has not been repeated since.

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
window now runs from 60 ns to reset release at 90 ns. The run has not
been repeated since.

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

The target was proved on two samples (``make drift JOBS=2
DRIFT_SAMPLES=2``, 11 minutes on two cores, about 11 CPU-minutes a
sample). The full run of five samples has not been made. The figures of
the two samples are listed below, I then Q. The drift is the residual at
ss_hot less the residual at ss_cold, with its sign.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset before trim (ss_cold)
     - Codes
     - Residual at ss_cold
     - Residual at ss_hot
     - Drift
   * - 1
     - 3.66, 1.31 mV
     - 15, 16
     - 0.50, 1.33 mV
     - 0.49, 1.56 mV
     - -0.01, +0.23 mV
   * - 2
     - 1.52, -1.04 mV
     - 15, 16
     - 1.85, 1.04 mV
     - 2.54, 0.26 mV
     - -0.69, +1.30 mV

The largest residual at ss_hot, 2.54 mV, is within a third of the 8 mV
limit. The trim step grows from 3.06 mV at ss_cold to 4.64 mV at ss_hot
(bench dac_transfer, no mismatch), so a residual that tracks I R_L grows
about 1.5 times.

5 Calibration spread at ss_hot
==============================

Run: ``make spread``, the calib bench at ss_hot with 30 mismatch samples
(``SPREAD_SAMPLES``), then ``scripts/samples.tcl``, which prints the
residual, offset before trim and final codes of every sample, and the
mean and sample sigma (n - 1) of each figure over the samples. The
offset before trim is read at code 10000 with search low, from 60 ns to
reset release at 90 ns.

The target was proved on two samples (``make spread JOBS=2
SPREAD_SAMPLES=2``, 8.4 minutes on two cores, about 8.3 CPU-minutes a
sample). The full run of 30 samples has not been made. The two samples
gave the figures below, I then Q.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset before trim
     - Codes
     - Residual
     - Cycles
   * - 1
     - 2.63, 2.03 mV
     - 15, 16
     - 1.60, 2.04 mV
     - 7
   * - 2
     - -0.81, -0.77 mV
     - 16, 16
     - 0.78, 0.76 mV
     - 7

Two samples give no useful sigma. The 30-sample run is needed for the
mean and sigma of the offset before trim.
