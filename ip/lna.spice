* ------------------------------------------------------------------------
* lna.spice   Resistive shunt-feedback cascode LNA
* ------------------------------------------------------------------------
* out and fb are joined at the tank outside this cell, so a testbench
* can open the feedback loop between them.
*
* The input device, cascode, tank capacitor and tank shunt use the kit's
* RF model (rfmode=1), built from unit devices repeated with m, as the
* kit's RF cells are. The RF model puts 40 ohm of gate resistance in each
* device whatever its finger count, so only the unit count divides it.
* The NMOS unit is two fingers of 5 x 0.13 um with the drain in the middle
* and the source on both sides. Wider fingers raise the distributed gate
* resistance, and narrower ones add the RF model's fixed edge charge to
* every finger.

.subckt lna rf_in out fb mute ib vdd vss

* ------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------

XCin    rf_in  gate   cap_cmim                      w=26u   l=26u   m=25              $ 25 pF, -j2.9 ohm in series with the match
XMrep   ib     ib     vss    vss  sg13_lv_nmos      w=2.3u  l=0.13u  ng=1            $ 1/174 of the input device, 9.9 mA at tt
XCbias  ib     vss    cap_cmim                      w=20u   l=20u   m=4               $ 2.4 pF, replica noise bypass
XRbias  ib     gate   vss         rhigh             w=1u    l=7.4u   b=0              $ 10 kohm, 0.5% of the 50 ohm source

* ------------------------------------------------------------------------
* Input device and cascode
* ------------------------------------------------------------------------

XM1     drain  gate   vss    vss  sg13_lv_nmos      w=10u   l=0.13u  ng=2  m=40  rfmode=1  $ 400 um, gm 97 mS at tt, gate resistance 1.4 ohm
XM2     out    casc   drain  vss  sg13_lv_nmos      w=10u   l=0.13u  ng=2  m=40  rfmode=1  $ as wide as XM1, so the drain gain and the Miller load stay low

* ------------------------------------------------------------------------
* Shunt feedback
* ------------------------------------------------------------------------

XCf     fb     fbmid  cap_cmim                      w=25u   l=25u   m=4               $ 3.8 pF DC block
XRf     fbmid  gate   vss         rppd              w=4u    l=3.9u   b=0              $ 271 ohm, sets the extracted match against the gain

* ------------------------------------------------------------------------
* Tank tuning
* ------------------------------------------------------------------------
* The tank capacitance is about 70% NMOS gate and 30% MIM. The gate
* capacitance moves by -5 to +5% over the corners while the MIM moves by
* +10 to -10%, so the mix holds the resonance within 1% at the corners.
* At their crossings (ff transistors with wcs passives, ss with bcs) both
* move the same way, and the input match at 1.8 nH sets the MIM: it is
* sized with both drawn mixers as the load, so that those two crossings
* keep the same margin. The gate capacitor uses short channels for a Q of
* about 64 in the RF model.

XCt     out    vdd    cap_cmim                      w=21.42u l=21.42u m=4            $ 2.77 pF, four plates quarter the series resistance
XMct    vss    out    vss    vss  sg13_lv_nmos      w=6u    l=0.2u   ng=2  m=400 rfmode=1  $ 7.2 pF in inversion, Q 64

* ------------------------------------------------------------------------
* Mute
* ------------------------------------------------------------------------
* With mute high, the steering device takes the input device current to
* vdd, the main cascode gate is pulled to vss, and the PMOS shunts the
* tank. The gain from rf_in to out falls by about 39 dB. The input device
* keeps its current, so the stage settles within 40 ns of mute falling.
*
* The steering device is off while the LNA receives, and keeps the default
* model. In the RF model it moves no small-signal figure by more than
* 0.05 dB, but the non-quasi-static charge of its off channel cut the time
* step of the two-tone run a hundredfold.

XM3     vdd    mute   drain  vss  sg13_lv_nmos      w=10u   l=0.13u  ng=2  m=10            $ carries 10 mA when muted
XMinvp  casc   mute   vdd    vdd  sg13_lv_pmos      w=8u    l=0.13u  ng=2             $ drives the 6 pF cascode gate
XMinvn  casc   mute   vss    vss  sg13_lv_nmos      w=2u    l=0.13u  ng=1
XCcasc  casc   vss    cap_cmim                      w=21.33u l=21.33u m=9            $ 6 pF, cascode gate AC ground
XM5     out    casc   vdd    vdd  sg13_lv_pmos      w=10u   l=0.13u  ng=2  m=20  rfmode=1  $ tank shunt, muted only

.ends lna
