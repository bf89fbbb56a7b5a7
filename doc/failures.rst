.. ------------------------------------------------------------------------
.. failures.rst   Design failures met and their fixes
.. ------------------------------------------------------------------------

=======================
Fatrix design failures
=======================

Each failure met while the receiver and its testbenches were built is
listed below with its cause and fix. Those of sections 1 to 3 and 6 were
seen in schematic simulations, and those of sections 4 and 5 in the checks
and simulations of the drawn cells.

1 Blocks
========

The failures of the leaf blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Block
     - Failure
     - Cause
     - Fix
   * - lna
     - No LNA current, gain -9.7 dB.
     - The replica diode sat on an unconnected node instead of ib.
     - Replica connected to ib.
   * - lna
     - Input impedance capacitive at 2.3 nH, best match at 2.8 nH.
     - A 7.35 pF input coupling cap left too much series reactance.
     - Coupling cap raised to 12 pF.
   * - lna
     - S11 of -7 to -9 dB at the ss and ff corners.
     - The MIM tolerance of +/-10% moved the tank by +/-5%, and the tank
       phase then set the input impedance.
     - About 70% of the tank capacitance is an NMOS gate capacitor, whose
       corner shift opposes the MIM's.
   * - lna
     - With the input device and cascode in the kit's RF model as single
       devices of 90 and 50 fingers, the noise figure was 6.35 dB and S11
       -11.4 dB (benches lna_noise and input_match, ss_hot and ss_cold,
       1.8 nH).
     - The RF model puts its 40 ohm gate resistance once in every device,
       whatever its finger count.
     - Input device and cascode built from unit devices repeated with m.
   * - lna
     - Four-finger units (4 um fingers, m = 22) read 3.55 dB, and
       four-finger units of 2 um fingers 3.72 dB, against 3.44 dB with
       single-finger units (bench lna_noise, ss_hot, 1.8 nH).
     - Fewer units leave more gate resistance, and narrow fingers add the
       RF model's fixed edge charge of each finger to the gate
       capacitance.
     - Two-finger units of 5 x 0.13 um, the source on both sides, 40 of
       them for 1.0 ohm of gate resistance.
   * - lna
     - Units of 8 um fingers drew 10.6 mA against 9.1 mA with 4 um fingers
       at the same width ratio to the replica (bench input_match, ss_hot).
     - The narrow replica and the wide fingers differ in their width
       effects, so the mirror ratio is not the width ratio.
     - The replica width is set from the simulated current, 9.9 mA at tt.
   * - lna
     - With the tank capacitance all MIM, the tank resonance moved from
       2.126 to 2.367 GHz over the corners and S11 fell to -6.0 dB at
       ff_cold (benches input_match and lna_mute).
     - MIM moves by +10 and -10% with the capacitor corner.
     - The tank keeps 70% NMOS gate capacitance, whose corner shift
       opposes the MIM's, now with short channels (next row).
   * - lna
     - A tank MOS capacitor of four-finger units (5 x 0.3 um) has a Q of
       20 in the RF model (a short .ac of the capacitor alone at the four
       corners, a one-off deck that was not kept).
     - The 40 ohm gate resistance of each device sets the Q, so a larger
       device has a lower Q.
     - 366 two-finger units of 3 x 0.2 um, Q 62 to 67, with two MIM plates
       for 30% of the capacitance. The resonance holds within 0.75%.
   * - lna
     - With the new tank centred at 2.185 GHz, S11 was -10.7 dB at ss_cold
       and 1.8 nH, with -25 ohm of reactance at the board (bench
       input_match).
     - The gate and pad present about 0.8 pF, so the real part at the
       board cannot exceed 1/(2 omega C), about 45 ohm, and the low gm of
       the cold corner raises the reactance.
     - LNA current 9.9 mA at tt, cascode as wide as the input device (less
       Miller capacitance), input coupling 25 pF, cascode gate 6 pF, and
       the resonance placed 0.6% above the band centre. S11 is -13.0 dB at
       the worst corner and bond wire.
   * - lna
     - The two-tone run at tt made 24,900 time points in its first
       nanosecond, against 206 with the default model (bench lna_iip3,
       reltol 1e-5, cut to 1 ns).
     - The mute steering device, off while the LNA receives, was in the
       RF model, and the non-quasi-static charge of its off channel held
       the time step near 40 fs. No other RF device did so.
     - The steering device keeps the default model. It moves no
       small-signal figure by more than 0.05 dB.
   * - bias
     - Supply sensitivity of 35 to 40 %/V, too slow on the 100 us ramp at
       ff_cold.
     - NMOS ratio device with the resistor at ground, and the kit NMOS
       has an Early voltage of only 3 to 10 V.
     - Ratio and resistor moved to the PMOS side, NMOS mirror cascoded.
   * - bias
     - Current almost flat with temperature.
     - The 16x PMOS ratio device had no source-bulk tie.
     - K = 4 with the source tied to the bulk.
   * - bias
     - Start-up device left partly on at ss_cold.
     - The sense node sat at 0.4 V.
     - Sense device made a copy of the mirror device, pull-up lengthened
       to 20 um.
   * - bias
     - 4.6 us to settle on the 1 us ramp.
     - About 30 pF of gate area on pbias with 4 um PMOS.
     - PMOS length 2 um, settling 1.1 us.
   * - trim_dac
     - The smallest step between adjacent codes is 0.78 of the mean step
       at ss_cold sample 3, against the trim_monotonic row's 0.8, and
       0.89 to 0.91 without mismatch at every corner, always at the code
       7 to 8 carry (``signoff sim signoff/fatrix.toml dac_transfer``,
       four corners, five samples).
     - The 8-unit and 4-unit switches have the width of the 1-unit
       switch, so they run at a higher current density. Their sources sit
       lower and give about 1% less current a unit.
     - Every switch is now the 1 um unit switch repeated with m as often as
       its source (16, 8, 4, 2 and 1, the half-step switch once), so every
       source sits at the same voltage. Smallest step 0.91 and largest
       1.14 of the mean step over four corners and five samples
       (``signoff sim signoff/fatrix.toml dac_transfer``).
   * - trim_dac
     - Switch widths in proportion to the bit weight (4, 2, 1, 0.5 and
       0.25 um, the half-step switch 0.25 um) cleared the code 7 to 8
       carry, but the major carry rose to 1.10 of the mean step on
       average and 1.23 at ss_cold sample 1, against the
       trim_largest_step row's 1.2 (the same bench at ss_cold and tt,
       five samples each).
     - The narrow switches of the low bits have a higher threshold than
       the wide ones, so equal current density does not give equal
       gate-source voltage, and the low bits lost current.
     - Switches built from one unit device repeated with m (previous
       row).

2 Whole receiver
================

The failures of the whole-receiver benches are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Bench
     - Failure
     - Cause
     - Fix
   * - calib
     - At ss_cold two of five mismatch samples failed the dead-circuit
       guard: an output sat 93 to 100 mV below vdd on a live receiver
       (signoff run, bench calib).
     - The mixer load carries the difference of the gm pair and bleed
       currents, 0.05 mA at ss_cold against 0.12 mA at tt, because the
       tail is starved at ss_cold (an .op of one mixer with the bias
       generator and the LO held static, at the four corners; a one-off
       deck that was not kept).
     - Bleed lowered from 23 to 20 units, so the load carries 0.07 mA at
       ss_cold (0.14 V drop in the same .op).
   * - receive
     - With the bleed at 18 units and the load at 1.76 kohm, the gain at
       ss_hot fell from 16.2 to 15.6 dB while every other corner rose
       (signoff run, bench receive).
     - The larger switch current raised the switch Vgs, so the gm pair's
       drain-source voltage fell to 0.23 V against its 0.30 V saturation
       voltage at ss_hot (the same one-off .op).
     - Switches widened from 8 to 20 um, bleed at 20 units: the pair has
       0.31 V at ss_hot, and the gain over the corners is 18.1 to
       20.8 dB (signoff run, bench receive).
   * - calib
     - Five samples at tt had not finished after 30 minutes.
     - Pulse LO sources set 16 breakpoints a period, and ngspice cuts
       trtol to 1 when XSPICE devices are present. The run took about
       170 steps per LO period at 3.7 iterations each.
     - LO phases made from tanh of a sine with the same 40 ps edges, and
       trtol restored by xtrtol. The run now takes 40 steps a period.
   * - receive
     - The run ended with an ngspice error after the transient.
     - A '>' in a control-block expression was read as an output
       redirect.
     - The comparison is written with gt.
   * - receive
     - The dead-bias guard tripped on a live circuit.
     - PSP gives a PMOS drain current with a negative sign.
     - The bias currents are taken without a sign change.
   * - calib, receive
     - The offset before trim read -1.03 mV in calib sample 1 at tt in
       the CI run, while the output settles to +2.29 mV at code 10000
       with search low (``signoff sim signoff/fatrix.toml calib --corner
       tt --samples 2``; the old window reads -1.08 mV in the same run).
     - The window ran from 15 to 40 ns after the operating point, while
       the outputs were still settling from about -55 mV. The settling
       has a tail to about 60 ns from the mixer gate bias.
     - The clock's first rising edge is at 100 ns and reset is released
       at 90 ns, so the window runs from 60 ns to reset release. The
       measure refuses a window whose halves differ by more than 0.2 mV.
       Each whole-receiver run is 50 ns longer.
   * - calib
     - With the linearized mixer, the measure refused the window before
       trim in two of five samples at tt: its halves differed by 0.62
       and 0.46 mV (signoff run of the receiver's configuration, bench
       calib, samples 3 and 4). Sample 3 still rose from 5.1 to 6.9 mV
       on I between 50 and 100 ns.
     - In the .op the LO stands still. The output common-mode loop of the
       I mixer then settles from there with a time constant of about
       22 ns at tt, and through mismatch part of it appears as a
       differential offset (the row below gives the cause).
     - Reset was released at 190 ns, before the second rising clock
       edge, with the window from 130 ns. That was not enough (next row).
   * - calib, calib_span_high, calib_span_low
     - With the window from 130 ns, two of five samples at ss_hot and all
       four span runs were still refused: the halves differed by 0.21 to
       0.61 mV (CI run on a clean clone, receiver's configuration with the
       extracted LNA). In ss_hot sample 1 the I mixer's output common
       mode fell from 0.61 to 0.45 V after the .op and was still rising
       at 190 ns.
     - The LO phases started at sin(0), so the I mixer's LO stood at
       mid-rail at the .op, with every switch half on, a state that never
       occurs while the LO runs. The Q mixer, whose LO stood at full
       swing, settled within 40 ns in the same runs.
     - The LO starts an eighth of a period in, so both mixers start with
       their switches hard on or off. ss_hot samples 1 and 2 then settle
       within 60 ns and end at 0.24 to 2.79 mV (``signoff sim
       signoff/fatrix.toml calib --corner ss_hot --samples 2``). The span
       runs still differed by 0.21 to 0.23 mV, because the window from
       130 ns holds the clock's falling edge at 150 ns and the tail of its
       rising edge at 100 ns, where the comparators kick the outputs by up
       to 0.4 mV. The window therefore went back
       to 60 to 90 ns, where no clock edge falls, and reset to 90 ns.
   * - calib_span_high, calib_span_low
     - At tt the search ended at code 0 (+64.0 mV before trim) and code
       31 (-60.5 mV), with 8.56 mV left, against 8 mV (``signoff sim
       signoff/fatrix.toml calib_span_high calib_span_low --corner
       tt,ss_hot``).
     - The output common-mode loop holds the outputs near 0.6 vdd, lower
       than the first cut's, so the 8 kohm bench resistor from vdd drove
       more current into the output, and the offset passed the trim's
       span of +/-57.6 mV at tt.
     - The bench resistor is about 10 kohm (rppd, 38 um), for about
       +/-50 mV at tt as the case asks. At tt the cases then start at
       +51.9 and -48.4 mV and end at 0.84 mV in 7 cycles (codes 1 and
       30). With 8 kohm ss_hot had ended at 1.69 mV; ss_hot has not been
       run with 10 kohm.
   * - chain_gain
     - At ff_hot_low the gain read 15.50 dB on I and 15.98 dB on Q, and
       at ss_hot 17.21 and 17.48 dB (make crossings on the schematic;
       bench chain_gain), while the two channels are the same circuit.
     - The tone was read from 40 ns, while the I mixer's output common
       mode still rose from 0.55 to 0.68 V (ff_hot_low), for the reason
       of the row above. The Q mixer, whose LO stood at full swing at the
       .op, was settled.
     - The tone is read from 200 ns, and the LO now starts with every
       switch hard on or off (row above). The crossings have not been run
       again.

3 Measurements and sign-off
===========================

The failures of the measurements and of their use in sign-off are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Part
     - Failure
     - Cause
     - Fix
   * - dac_transfer
     - With both LO inputs held at vdd, the static sweep gave a step of
       3.20 mV at tt. With one switch of each pair on, it gave 4.42 mV,
       over the trim_step row's 4.4 mV. A 150 ns run with the LO running
       gave 4.19 mV (bench dac_transfer at tt).
     - With every switch on, each pair's switches couple the two outputs
       through their drain conductance. With one switch on, the overlap
       of the running LO, which couples them for part of each period, is
       missing.
     - The static sweep, with one switch of each pair on, gives the
       shape of the transfer and the step ratios. The run with the LO
       running, from code 0 to code 31, gives the span, and the steps in
       mV are scaled by it.
   * - dac_transfer
     - The sweep stopped with "Option 'singlescale' not possible".
     - Each .op makes a new current plot, and a 'let' of a name that also
       exists in the constants plot writes there instead.
     - The sweep's vectors are created in the constants plot before the
       first .op and are named with their plot after it. The output
       vectors have names of their own.
   * - startup
     - The planted start-up fault was not counted as caught by
       bias_startup in the CI run, although the faulty bias never
       started.
     - The post script stopped with an error on the dead run, which
       sign-off reads as a run that cannot be judged, like a crash, and
       not as a failed row.
     - The measures tell a failed circuit (code MEASURE CIRCUIT: a dead
       bias, a current that never settles, a loop that encircles -1)
       from a broken input. On a failed circuit the post script prints
       each figure of its bench as 'failed', the form of a failed
       ngspice measure, so the row fails; a broken input still stops it
       with an error.
   * - lna_noise
     - The noise figure read 0.21 to 0.26 dB high at every corner, 2.94
       against 2.73 dB at ss_hot and 1.8 nH (bench lna_noise, four
       corners). A .noise run of a bare resistor gave its noise
       temperature as 317 K.
     - ngspice 45 gives a resistor with an instance temperature the noise
       of that temperature raised by TNOM (27 C), so the 50 ohm port set
       to 16.85 C made the noise of 317 K, not 290 K.
     - The port resistor is noiseless, and the measure adds the source's
       4kTR at 290 K: F = 1 + added/source. The corrected figures equal
       the old ones less 27/290 in F at every corner and bond wire.
   * - lna_iip3
     - The products at -30 dBm a tone grew by only 7 dB for 6 dB more
       input, and read IIP3 = -4.1 dBm at tt (bench lna_iip3 at tt, a
       maximum step of 7.16 ps under the truncation-error control).
     - The step followed the 2 MHz envelope, from 2.4 to 7.2 ps, and a
       changing step modulates the tones, so false products appeared at
       -52 dBc (gear) or -66 dBc (trapezoidal). A run at a fixed 2 ps step
       read -72 dBc.
     - trtol=200 holds the step at 7.16 ps. The products then agree with
       the 2 ps run within 0.1 dB, at a sixth of its time. The post
       script also reads the false products of clean tones on the run's
       own time points and counts them in the floor.
   * - lna_iip3
     - Every bin of the tank voltage read about 1e-8 V with no tones at
       all, and the products at -24 dBm, where the step varies again,
       moved by 1 dB when the DC was taken off (bench lna_iip3 at tt, a
       run with zero EMF).
     - The window's ends fall between time points, and an uneven step
       makes the DFT of the 1.19 V DC leak into the tone bins.
     - The post script takes the window's mean off the tank voltage
       before the DFT. The empty bins then read 7e-11 V without tones.

4 Drawn LNA
===========

The failures met while the LNA core was drawn and extracted are listed in
the table below. Figures come from the extracted cell with resistance
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Check
     - Failure
     - Cause
     - Fix
   * - lvs
     - 13 MIM capacitors in the layout against 5 in the schematic, and 16
       nets of single plates left unmatched (``signoff run
       signoff/lna.toml``).
     - The cap_cmim generator joins the units of one column only, through
       the tab at the centre of each unit.
     - A TopMetal1 bar along one edge and a Metal5 bar along the other
       join the columns of every array. The schematic lists each
       capacitor as its drawn units with m.
   * - drc
     - Metal2 areas under 0.144 um\ :sup:`2` at four via landing pads,
       Metal1 spaces under 0.22 um at the guard-ring ties, and TopMetal1
       spaces under 1.64 um at the MIM bars (the kit deck, same run).
     - Landing pads were drawn at the size of their via, the ties were
       wider than 0.15 um beside the gate ring, and the bars were drawn
       against the plates.
     - Pads of 0.51 x 0.4 um, ties at most 0.3 um wide, and bars kept
       1.64 um (TopMetal1) or 0.6 um (Metal5) from the plates, with short
       necks out to the tabs.
   * - spec
     - S11 of -8.3 dB at ss_cold and 1.8 nH on the first extraction
       (row input_match of ``signoff run signoff/lna.toml``).
     - The wiring added about 2.8 ohm to the gate, 2.4 ohm between the
       supply port and the tank MIM, and 0.36 ohm in the tank, which
       lowered the tank resistance and so raised the input resistance.
     - Metal3 to Metal5 gate plates under the input device, fed straight
       from the coupling capacitor, TopMetal2 over the whole tank node,
       and the supply port placed on the tank MIM's bar. The same row
       then read -10.4 dB. The extraction now has 0.96 ohm from the
       coupling capacitor to the input gates, and 0.22 ohm (tank) and
       0.10 ohm (vss) from the ports to the MOS tank capacitor.
   * - pex
     - 320 units of the tank MOS capacitor read 5.05 pF as extracted
       against 6.29 pF in the schematic (a one-off .ac of the units at
       tt, in a deck that was not kept).
     - Every extracted finger carries pre_layout=0, which takes out the
       overlap and fringe charge that the kit's model estimates for a
       schematic, and Magic returns only part of it as wiring.
     - The schematic keeps the 400 units that are drawn, so the
       schematic's tank sits low and the extraction's is centred. A
       sweep of +/-0.3 pF at the extracted tank found the drawn count
       best at ss_cold.
   * - spec
     - With the linearized mixer as load, S11 of -10.3 dB at ss_cold and
       1.8 nH, against the -12 dB wanted (``signoff sim
       signoff/fatrix.toml input_match``, merged extraction). The LNA
       input read 54 - j46 ohm at ss_cold.
     - The input is too capacitive for the shortest bond wire. The gate
       has 259 fF to vss as extracted, against 40 fF estimated. About
       200 fF of it is the Metal5 bottom plate of the input coupling MIM
       over the substrate, which the kit's model of cap_cmim leaves out.
     - R_F lowered from 316 to 271 ohm, which takes reactance out of the
       input. S11 is -12.2 dB at worst, and the worst noise figure rises
       by 0.19 dB to 3.05 dB (ss_hot, 1.8 nH).
   * - pex
     - receive at tt on signoff's own extraction had not finished after
       40 minutes (37 CPU minutes, ``signoff sim signoff/fatrix.toml
       receive --corner tt``), against 10.7 CPU minutes on the schematic
       on the same loaded machine. One run of input_match took about
       80 s against 1 s.
     - Magic extracts every finger as a device of its own, so the LNA
       became 1024 PSP devices, 1000 of them in the RF model, against 8
       in the schematic.
     - The receiver benches simulate the extraction with the fingers of
       each row merged into one device (make merged), 19 devices in all.
       receive at tt then takes 18.7 CPU minutes. The merge moved S11 by at
       most 0.04 dB and the noise figure by 0.003 dB against signoff's
       own extraction at tt.

5 Drawn mixer
=============

The failures met while the mixer cell was drawn are listed in the table
below. Each was seen in `signoff run signoff/mixer.toml` with its checks
limited to drc, lvs and pex, on the GDS that layout/mixer.tcl wrote.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Part
     - Failure
     - Cause
     - Fix
   * - mixer
     - 424 Metal2 areas under 0.144 um2 (M2.d), 304 Metal1 spaces under
       0.18 um (M1.b) and 32 Via2 endcaps (V2.c1) along the gate bars of
       every plain NMOS and PMOS cell (first drc run).
     - The generator gives each finger of a plain MOS its own gate
       contact pad unless conn_gates is set, and the Via2 drawn along the
       expected gate bar sat on the gaps between the pads.
     - Every plain MOS cell is generated with conn_gates 1, which draws
       one Metal1 and Metal2 gate bar as the RF cells have.
   * - mixer
     - Four poly slivers 0.05 um long at the bends of the bent rhigh
       resistors (Rhi.a, Rhi.f, Sal.e), and LVS found 2 rhigh devices
       against 6 (first drc and lvs runs).
     - The generator's bent rhigh (snake 1) leaves a sliver of poly and
       salicide block at each bend.
     - Each long rhigh is drawn as straight bars of equal length in
       series, joined head to head on Metal2. LVS merges the series bars
       into the schematic's one device.
   * - mixer
     - TopMetal1 spaces of 1.34 um (TM1.b), TopMetal1 0.5 um from the MIM
       (MIM.e) and Metal5 0.3 um from a bottom plate (M5.f) at every MIM
       unit (first drc run).
     - The LNA's bars are placed for arrays, whose units the generator
       joins with tabs and whose plates sit 1.1 um inside the bounding
       box. A single unit has no tabs and its top plate sits 0.8 um
       inside it.
     - Each single unit gets tabs drawn as the generator draws them,
       with the TopMetal1 bar 1.66 um from the top plate and the Metal5
       bar 0.8 um from the bottom plate.
   * - mixer
     - Metal3 areas of 0.06 um2 (M3.d) beside the two-finger cells of the
       common-mode pair, and 196 Via2 endcaps on Metal3 (M3.c1) at the
       ends of the source and drain bands (first drc run).
     - A band ended on its last via, and a two-finger cell has one drain
       stripe in the middle, so the drain strap's Via3 landed beside the
       band and its drain was left open.
     - Source and drain bands run over the whole cell and 0.06 um past
       its outer stripes.
   * - mixer
     - Twelve Metal3 spaces of 0.23 um (M3.e) between the source and
       drain bands of the gm pair (first drc run).
     - Bands over 0.39 um tall need 0.24 um between them.
     - The bands of each cell keep at least 0.3 um apart, and only the
       1 um rows, whose bands are 0.2 um tall, go down to 0.23 um.
   * - mixer
     - Metal1 spaces of 0.185 um (M1.e) between the gate bars and the
       guard rings, 51 and then 200 of them (second and third drc runs).
     - A wide Metal1 needs 0.22 um to a long gate bar. The ring tie first
       widened the ring itself, and then its body came 0.18 um below the
       ring.
     - The tie body lies 0.25 um below the ring and joins it through
       0.2 um necks, so no wide Metal1 runs along a gate bar.
   * - mixer
     - Metal2 spaces of 0.15 um (M2.b) in the two cells of 0.5 um
       channels (second drc run).
     - With joined gates, the generator's source and drain stripes of a
       0.5 um channel end 0.15 um from the gate bar.
     - Cells of 0.5 um channels are generated with vias over 90% of the
       diffusion (viasrc and viadrn 90), which shortens the stripes.
   * - mixer
     - The bench chain_gain with the extracted mixer did not finish in
       its 20 minutes at tt (run of `signoff sim signoff/mixer.toml
       chain_gain --corner tt`, 18 CPU minutes spent). The schematic
       takes 4.3 CPU minutes. Its operating point alone took about
       2.5 minutes.
     - Magic extracts each finger as a device of its own, 488 MOS
       devices a mixer against 32 in the schematic, and its resistance
       extraction adds 8,056 resistors on about 1,900 nodes, most of them
       in the poly of the gates and in the supply wiring.
     - The bench's time-out in the mixer's configuration is 120 minutes.
       The run time of the whole-receiver benches with the extracted
       mixer is still open.
   * - mixer
     - Conversion gain on the extracted mixer of 12.79 dB at ss_hot and
       at most 14.47 dB over the four corners, against 16 to 22 dB
       (chain_gain in signoff/mixer.toml, CI run of the commit before
       this change). One-off runs of a one-mixer deck with a 50 ohm
       source, its bias, DAC, comparator and channel load, not kept in the
       project, gave 5.67 dB at tt on the schematic and 2.15 dB on the
       extraction.
     - Three things, found by removing one kind of parasitic at a time
       from the extracted netlist in that bench: about 160 fF on each
       switching node (sw_p, sw_n), most of it inside the devices (the
       quad's, bleeds' and pair's stripes and bands), which alone took
       3.4 dB; 63 and 72 ohm of wiring between R_S in the resistor row and
       the pair's sources, through the spines at both sides; and 116 fF
       on gate_p, whose Metal5 bottom plate lay over the device rows.
     - R_S lies under the pair's buses at the centre of the pair (11 and
       10 ohm of wiring), the input capacitor has gate_p on its top plate
       and grew to 2 pF, and R_S fell so that the pair's gain makes up
       for the switching nodes. With R_S of 120 ohm the same one-mixer
       deck at ss_hot gave 4.82 dB on the extraction, against 4.48 dB on
       the first drawn mixer's schematic.
   * - chain_gain
     - With R_S of 120 ohm the receiver's chain on the mixer's schematic
       read 22.17 dB at ff_cold, over the row's 22 dB, and 21.45 dB at tt
       (`signoff sim signoff/fatrix.toml chain_gain`, extracted LNA).
     - The schematic has no estimate of the switching nodes' 160 fF, so
       it reads 3 to 4 dB above the extracted mixer, and the receiver's
       configuration simulates the mixer's schematic.
     - R_S of 150 ohm, between the extracted mixer's lower limit at
       ss_hot and the schematic's upper limit at ff_cold.
   * - mixer
     - Switching nodes with no spines, a quad ordered 1 2 2 1 3 4 4 3 and
       the bleeds' buses under their own row moved the switching nodes'
       capacitance from 172 to 160 fF only (extraction of the redrawn
       cell), and gained no conversion gain.
     - The capacitance lies in the devices, not in the buses.
     - Kept, because the quad ordering stops the two switching nodes
       running side by side (25.5 to 18.6 fF between them); the gain
       came from R_S and its wiring.
   * - merge_fingers.py
     - With the extraction's wires of at most 5 ohm shorted as well, a
       one-mixer run took 3.5 instead of 7.7 minutes and read 0.15 dB high,
       but `signoff sim` refused the netlist as no extraction of the cell
       (one net more than the schematic).
     - Not found in the time there was; signoff's check of an extracted
       netlist reads its nets in a way that the shorted netlist upsets.
     - The option was removed: both configurations simulate the merge
       without shorted wires, and the receiver's benches keep the mixer's
       schematic.

6 Mixer linearity
=================

The failures met while the mixer was linearized are listed in the table
below. The figures are from schematic runs at ss_cold with 16 mV of EMF a
tone at the rf pin (-26 dBm), unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Part
     - Failure
     - Cause
     - Fix
   * - mixer
     - With the switching quad on the kit's RF model, a 10 ns transient of
       one mixer took 44900 time points against 1640 on the quasi-static
       model, 27 times the CPU time; a 0.31 us gain run had not ended
       after 21 minutes (one-off runs at tt).
     - The non-quasi-static charges of the RF model follow each 40 ps LO
       edge with sub-picosecond steps. chgtol of 1e-11 and trtol of 40
       still left 4500 points.
     - The gm pair is on the RF model, the quad stays quasi-static. The
       quad on the RF model moved the conversion gain by 0.13 dB at tt.
   * - mixer
     - IIP3 of -5.9 dBm at the rf pin (bench mixer_diagnosis and
       mixer_iip3 on the first cut), while the pair's own drain current
       gave +10.5 dBm in the same run on a later design.
     - The switching quad, not the pair, makes the IM3. Its distortion
       falls steeply with the switch DC current, which the first cut left
       at 0.07 to 0.10 mA a side, and the current through a switch source
       of 160 fF at 2.2 GHz is split nonlinearly with the switch's gm.
     - Switch current held by an output common-mode loop, 0.20 mA a side
       at ss_cold (make diagnosis, Fatrix recorded runs, section 7).
   * - mixer
     - The two IM3 products grew by 18 and 12 dB for 6 dB of input in a
       diagnosis run with the LO at 2.180 GHz.
     - With IF tones at 4 and 6 MHz, the products at 2 and 8 MHz share
       their bins with the baseband second-order products (6 - 4 and
       2 x 4 MHz).
     - LO at 2.178 GHz: IF tones at 6 and 8 MHz, products at 4 and 10
       MHz, every second-order product elsewhere.
   * - mixer
     - Tails of 64 units of 8 x 0.5 um put 0.5 pF on each source: the
       degeneration was mostly capacitive at 2.2 GHz and the rf pin showed
       -9.5 kohm in parallel with 110 fF (an .ac of one mixer at tt).
     - A source loaded by a capacitor presents a negative input
       resistance at the gate.
     - Tail units of 4 x 0.25 um: 0.24 pF a source, +23 kohm at the rf
       pin.
   * - mixer
     - The operating point failed at ss_cold in every transient at
       reltol 1e-5: gmin and source stepping both failed.
     - The tail reference's cascode took its gate from the gate bias,
       which the bleed reference fed, so the three formed one loop.
     - The gate bias and the tail reference are fed from their own PMOS
       diode (vbq), and the two-tone decks take a first .op at the
       default tolerance as the starting guess.
   * - mixer_iip3
     - The numerical floor of the sweep, read in the odd 1 MHz bins, was
       4 to 9 uV after 100 ns of settling, 20 to 30 dB under the products.
     - The reference gate (20 kohm with 2 pF, tau 40 ns) was still
       settling from the .op, where the LO sits at mid-rail.
     - 300 ns of settling: 0.2 to 3 uV.
   * - mixer
     - With 1.5 pF on the loop's sense node the floor rose to 0.34 mV at
       ss_cold.
     - The loop crossed unity near 1 MHz, so it had not settled from the
       .op after 300 ns.
     - 0.6 pF: crossing near 6 MHz, margin 50 to 55 degrees.
   * - mixer
     - Switches of 20 um, with 95 fF at each switch source instead of
       160 fF, raised the gain by 0.7 to 0.8 dB but lowered IIP3 by 2.3
       to 2.4 dB at ss_cold and tt.
     - A smaller switch at the same current leaves weak inversion, and
       its commutation then depends on the signal current.
     - 40 um switches; 80 and 120 um traded gain for IIP3 about dB for dB.
   * - chain_gain
     - 16.97 dB at ss_hot with R_S of 400 ohm, against 17 dB (the row's
       16 dB with 1 dB of margin).
     - The degeneration, 1 + gm R_S/2 of 2.3 at ss_hot, takes 7 dB of
       the pair's gain.
     - R_S of 360 ohm: 17.2 dB at ss_hot.
   * - mixer
     - With R_S of 150 ohm, set for the extracted mixer's gain, the chain's
       two-tone run gave -15.8 to -8.6 dBm at single levels, and the
       product grew 11.1 dB (ss_cold) and 24.4 dB (ff_cold) for 6 dB
       (make chain-iip3, Fatrix recorded runs, section 8).
     - The comparator's biased preamp on the mixer outputs (next row),
       found by the runs of Fatrix recorded runs, section 11.
     - With the preamp off while receiving, the same run gives -9.08 dBm
       at ss_cold and -12.24 dBm at ff_cold, and the product grows 18.3
       and 18.2 dB for 6 dB (section 8).
   * - comparator
     - The output's IM3 at tt was -49.1 dBc at -26 dBm a tone at the rf
       pin and -39.5 dBc at -23 dBm, against -54.1 and -47.9 dBc with the
       comparator removed (one-off runs of one mixer, Fatrix recorded
       runs, section 11).
     - The comparator's preamp was biased while the receiver received.
       Its 240 um2 input pair left its linear range at the baseband swing,
       and its input current carried the products into the mixer output.
     - The preamp's tail is switched by search, so the comparator is
       biased only during the search, while the LNA is muted.
   * - model
     - The model bench stopped at the mixer fit at every corner (bench
       model, four corners): no 6 dB step grew 18 +/- 0.5 dB, and at tt
       the mixer expanded below -29 dBm and compressed at -26 dBm.
     - The comparator's biased preamp, as in the row above.
     - With the preamp off while receiving, the fit holds at every
       corner (Fatrix recorded runs, section 10).
   * - mixer
     - With the whole bleed moved from the switching nodes to the outputs,
       the pair kept 0.011 V above saturation at ss_hot against 0.05 V,
       and the trim step at tt fell from 3.72 to 3.28 mV against 3.6 mV
       (mixer_bias and dac_transfer, signoff sim on the schematic).
     - The switches then carried the whole pair current, 0.83 mA a side
       at ss_hot against 0.20 mA, so their V_GS rose and the switching
       nodes fell by 0.10 V. The bleed's output resistance, about
       8 kohm a side, lay in parallel with R_L.
     - Half the bleed on the outputs and half on the switching nodes
       (0.51 mA a side in the switches at ss_hot), the gate bias
       replica's source resistor 3.3 kohm in place of 3.7 kohm, which
       leaves the pair 0.071 V, and the DAC's reference
       shared by 32 units in place of 34. Switches of 60 units in place
       of 40 left 0.044 V, and half the bleed alone 0.051 V and 3.49 mV.
   * - model
     - With half the bleed on the outputs, the model bench's LNA fit
       failed at ss_cold and ff_cold: the tank's products at -42 and
       -36 dBm stood 13 to 18 dB above the floor of the run, against 20 dB
       (bench model, four corners).
     - The mixer's input now loads the tank more linearly, and the LNA's
       products at ff_cold fell by about 17 dB, to -116 and -104 dBc. At
       -27 dBm and above they grew 15 to 22 dB for 6 dB, so higher levels
       do not serve.
     - 400 ns of settling and a 200 ns gap before the second window:
       21.1 dB at ss_cold, and 24.1 and 19.7 dB at ff_cold, where the fit
       still fails (signoff/pending).
   * - chain_noise
     - The estimate of the chain noise figure read 22.1 to 25.0 dB
       against 6 dB (bench chain_noise, four corners), and 22.2 to 25.0 dB
       in the CI run of ce9d8bb.
     - The mixer's baseband noise with the LO frozen, 82 to 109 nV a root
       hertz (83 to 110 in the CI run of ce9d8bb), 87% of it from the 20 kohm gate feed resistors, whose 4 MHz
       noise the running LO moves to f_LO +/- 4 MHz.
     - Not fixed. The estimate follows its definition; a run with the LO
       running (a periodic noise analysis) would not carry that part.

7 Receiver on the drawn core
============================

The failures met when the receiver's configuration took both drawn
cells, from their reduced extractions, into every bench. Each was seen
in the run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Part
     - Failure
     - Cause
     - Fix
   * - trim_dac
     - The trim step with the LO running fell to 3.42 mV at tt against
       3.6 mV (bench dac_transfer, signoff sim, both cells extracted).
     - The DAC's current reaches the outputs through the extracted
       mixer's loads and wiring, which the schematic does not hold; no
       run separated the parts of the 9% fall.
     - The DAC's reference is shared by 29 units in place of 32, so
       each unit carries 1.72 uA in place of 1.56 uA. The step reads
       3.75 mV at tt (bench dac_transfer, CI run of 7a066e5). The mixer is not
       resized.
   * - mixer_bias
     - The bench found no vector for the pair's and the switches'
       currents once the mixer was extracted (signoff sim mixer_bias).
     - Its probes named the schematic's devices, which the extraction
       splits and renames.
     - The bench drives replica devices from the mixer's own nets
       (gates, sources and drains as extracted) and reads their
       currents and saturation margins.
   * - receive, calib
     - On both extracted cells the whole-receiver runs took several
       times their budget: a 0.12 us calib run at tt took 436 s with
       Sparse 1.3, and signoff's own netlists of 1024 fingers did not end
       receive at tt in 40 minutes.
     - Every finger a device of its own, thousands of wire resistors,
       and ngspice's default solver.
     - KLU in every transient bench, the fingers of each row merged and
       the wire network reduced (layout/reduce_wires.py), and the trim
       runs at T_LO/20 with trtol 14 (same codes as T_LO/40 at tt,
       ss_hot and ff_cold, offsets within 0.13 mV, 41% less CPU). A
       calib sample at tt takes 8.3 CPU minutes (signoff sim calib,
       this design, beside seven other runs on 8 cores).
   * - model
     - The LNA's fit at ff_cold stopped: "the fit at -33.0 dBm is not
       compressive (a3 = 0.8555)" (signoff sim model at ff_cold, LNA
       stepped from -39 to -27 dBm), though its products grew 18.1 to
       18.3 dB for 6 dB and stood 28 to 34 dB above the floor from -36
       dBm up.
     - The products lay 78 to 87 degrees from the phase of a cubic's,
       in quadrature, from the tank and device capacitances' nonlinearity,
       so the sign of their small in-phase part decided the test.
     - A product more than 45 degrees from the expansive phase is fitted
       by its size as compressive, which in the model adds in phase to
       the mixer's compressive product and so gives the lower chain
       IIP3; a product within 45 degrees of the expansive phase still
       fails (tests fit.lna_quadrature and fit.lna_near_expansive). The
       bench prints each LNA level's phase.
   * - model
     - With the LNA's step at T_LO/32 (14.34 ps) in place of T_LO/64,
       its products at -30 and -27 dBm rose by about 40 dB and the pairs
       grew 53 to 56 dB for 6 dB (one-off run at ff_cold, not kept).
     - The solver cut the step in the upper levels' windows (up to 23%
       more points a window), and a step that follows the envelope puts
       false products on the IM3 bins.
     - The step stays at T_LO/64. The lowest level, -39 dBm, which stood
       15.5 dB above the floor at ff_cold and 19.9 dB at tt and so never
       served, is dropped: the run holds -36 to -27 dBm and is 19%
       shorter.
   * - model
     - With the mixer's step at T_LO/40 (11.46 ps), its products stood
       20.5 dB above the floor against 43.3 dB at T_LO/64, and the run
       took 637 against 682 CPU seconds (one-off run at ff_cold, not
       kept).
     - The switching sets most of the steps, so the cap saves little,
       and the coarser step raises the floor.
     - The step stays at T_LO/64.
   * - reduce_wires.py
     - With the LNA's MOS devices in parallel merged as the mixer's are
       (--parallel, 19 devices into 8), S11 at ss_cold and 1.8 nH read
       -10.23 dB against -11.25 dB, and the noise figure at ss_hot and
       1.8 nH 3.098 dB against 3.047 dB (signoff sim input_match and
       lna_noise, all corners, against the same merged extraction
       reduced without the merge).
     - Not separated by a run. The merged device enters its nets at the
       pieces of its largest part only, so the wiring of the input
       device's other rows no longer carries their share of the gate
       and source current, and the match at the edge of its bond-wire
       spread follows that wiring.
     - The LNA is reduced without the merge.
   * - reduce_wires.py
     - With the mixer's parallel MOS devices merged (--parallel, 60
       devices into 25 on that run's extraction), the CI run of 2919272
       failed: every calib and calib_span run stopped on its offset
       window before trim, which still settled (halves 0.31 to 0.36 mV
       apart against 0.2 mV); the transient of chain_noise stopped at
       0.11 ps at every corner (timestep too small at lo_ip); and the
       mixer's fit at ss_hot stood 21.4 dB above its floor, short of the
       23 dB it asks. receive, at T_LO/40, passed at every corner.
     - Not found in the time there was. Magic's extraction of the mixer
       differs from run to run (2416, 2421 and 2446 wires after the
       finger merge in three builds of the same GDS script), so the
       parts merged and the pieces kept differ too; on another build's
       extraction (61 devices into 25) chain_noise at tt ran past its
       start.
     - The merge was taken out of reduce_wires.py and its tests; the
       mixer is simulated as before. The code stands in commit 2919272.

8 Crossings on the drawn core
=============================

The failures met when the short benches ran at the crossings of
benches/crossings.toml on both drawn cells, from their reduced
extractions. Each was seen in the run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - Part
     - Failure
     - Cause
     - Fix
   * - mixer
     - chain_gain read 15.78 dB at ff transistors with bcs passives,
       1.14 V and 105 C, against 16 dB, and 16.06 to 16.25 dB at the
       other fast and hot crossings (``signoff sim benches/crossings.toml
       chain_gain``, commit 493a44f). The corner ff_hot_low of the
       crossings had typical passives and had never been run on the
       drawn mixer.
     - The drawn switching nodes. In a one-mixer deck at that crossing
       (rf pin driven from 60 ohm, not kept in the project) the mixer
       gave 3.90 dB on its extraction and 6.68 dB on its schematic, and
       6.19 dB on the extraction with the wiring capacitance of sw_p and
       sw_n taken out; the 17.3 fF between the two nodes' buses alone
       cost 0.5 dB, and the 97 fF of wiring on gate_p 0.5 dB through the
       2 pF input divider.
     - The switching nodes' buses are 0.4 um wide with 1.6 um to their
       neighbours (sw_p to sw_n 7.7 fF), +0.26 dB in the one-mixer deck,
       and the input coupling is three plates, 3 pF, +0.25 dB more.
       chain_gain reads 16.34 dB at that crossing with the retuned tank
       below (Fatrix recorded runs, section 14).
       Tried in the same deck and dropped: 3 um to the neighbours with
       0.6 um buses (+0.09 dB against +0.21 dB at 1.6 um, as the fringe
       goes to the substrate instead), the input plates at the foot of
       their column (no gain, as the rf plates then couple 15 fF onto
       sw_p) and gate_p's bus set apart as well (+0.01 dB).
   * - lna
     - S11 read -9.22 dB at ff transistors with wcs passives, -40 C,
       1.14 V and 1.8 nH, and -9.47 dB at 1.26 V, against -10 dB
       (``signoff sim benches/crossings.toml input_match``, commit
       493a44f); with the 3 pF input coupling above, -8.97 dB.
     - The tank's MOS and MIM capacitance both rise at this crossing,
       and the drawn mixers add about 0.3 pF to the tank over their
       schematics (rf wiring, MIM bottom plates and gate_p wiring
       through the coupling capacitor), so the tank resonates low and
       the input turns capacitive at the band's upper edge (45 - j34
       ohm). With the mixers taken out the same case read -11.1 dB
       (one-off run of the bench's deck, not kept).
     - The tank MIM is 2.77 pF in place of 3.1 pF. 0.3 pF less balances
       this crossing against ss transistors with bcs passives at 105 C,
       whose tank resonates high: -10.56 and -10.47 dB at 1.8 nH, the
       worst over every corner and crossing (Fatrix recorded runs,
       section 14). More feedback resistance was tried in the same sweep
       of one-off runs and made the first case worse (-8.25 dB with
       30 ohm more).
