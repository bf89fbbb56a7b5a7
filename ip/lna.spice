* ------------------------------------------------------------------------
* lna.spice   Resistive shunt-feedback cascode LNA
* ------------------------------------------------------------------------
* out and fb are joined at the tank outside this cell, so a testbench
* can open the feedback loop between them.

.subckt lna rf_in out fb mute ib vdd vss

* ------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------

XCin    rf_in  gate   cap_cmim                      w=90u   l=90u             $ 12 pF, -j6 ohm centres the match
XMrep   ib     ib     vss    vss  sg13_lv_nmos      w=2.1u  l=0.13u  ng=1     $ 1/178 of the input device
XCbias  ib     vss    cap_cmim                      w=40u   l=40u             $ 2.4 pF, replica noise bypass
XRbias  ib     gate   vss         rhigh             w=1u    l=7.4u   b=0      $ 10 kohm, 0.5% of the 50 ohm source

* ------------------------------------------------------------------------
* Input device and cascode
* ------------------------------------------------------------------------

XM1     drain  gate   vss    vss  sg13_lv_nmos      w=360u  l=0.13u  ng=90    $ gm 88 mS at 9 mA
XM2     out    casc   drain  vss  sg13_lv_nmos      w=200u  l=0.13u  ng=50    $ 0.7 V gate-source, drain 0.48 V

* ------------------------------------------------------------------------
* Shunt feedback
* ------------------------------------------------------------------------

XCf     fb     fbmid  cap_cmim                      w=50u   l=50u             $ 3.8 pF DC block
XRf     fbmid  gate   vss         rppd              w=4u    l=4.6u   b=0      $ 316 ohm, gain 13 dB

* ------------------------------------------------------------------------
* Tank tuning
* ------------------------------------------------------------------------
* The tank capacitance is 70% NMOS gate and 30% MIM. The gate capacitance
* moves by -3 to +5% over the process corners while the MIM moves by +10
* to -10%, so the mix holds the resonance within 1% of 2.185 GHz.

XCt     out    vdd    cap_cmim                      w=45u   l=45u             $ 3.0 pF
XMct    vss    out    vss    vss  sg13_lv_nmos      w=296u  l=2u     ng=60    $ 7.5 pF in inversion, Q 440

* ------------------------------------------------------------------------
* Mute
* ------------------------------------------------------------------------
* With mute high, the steering device takes the input device current to
* vdd, the main cascode gate is pulled to vss, and the PMOS shunts the
* tank. The gain from rf_in to out falls by about 39 dB. The input device
* keeps its current, so the stage settles within 40 ns of mute falling.

XM3     vdd    mute   drain  vss  sg13_lv_nmos      w=100u  l=0.13u  ng=25    $ carries 9 mA when muted
XMinvp  casc   mute   vdd    vdd  sg13_lv_pmos      w=8u    l=0.13u  ng=2     $ drives the 3 pF cascode gate
XMinvn  casc   mute   vss    vss  sg13_lv_nmos      w=2u    l=0.13u  ng=1
XCcasc  casc   vss    cap_cmim                      w=45u   l=45u             $ 3.0 pF, cascode gate AC ground
XM5     out    casc   vdd    vdd  sg13_lv_pmos      w=200u  l=0.13u  ng=50    $ tank shunt, muted only

* ------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------

XCwg    gate   vss    cap_cmim                      w=3.6u  l=3.6u            $ estimated wire load, 20 fF
XCwo    out    vss    cap_cmim                      w=3.6u  l=3.6u            $ estimated wire load, 20 fF
XCwb    ib     vss    cap_cmim                      w=2.5u  l=2.5u            $ estimated wire load, 10 fF

.ends lna
