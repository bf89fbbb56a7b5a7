* ------------------------------------------------------------------------
* mixer.spice   Double-balanced Gilbert mixer, zero-IF
* ------------------------------------------------------------------------

.subckt mixer rf lo_p lo_n bb_p bb_n ib vdd vss

* ------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------
* NMOS units of 4 x 0.25 um carry 12.5 uA each at tt.

XMnb     ib    ib    vss   vss  sg13_lv_nmos  w=4u    l=0.25u m=4    $ 50 uA reference
XMnq     vbq   ib    vss   vss  sg13_lv_nmos  w=4u    l=0.25u m=4    $ 50 uA into the PMOS diode
XMpq     vbq   vbq   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=4

* ------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------
* The replica runs at the gm pair's current density, so its source
* resistor sets the pair's source voltage, 0.10 V at ss_cold and 0.16 V
* at ss_hot.

XMrepp   vbg   vbq   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=4    $ 50 uA replica feed
XMrep    vbg   vbg   shift vss  sg13_lv_nmos  w=1.4u  l=0.25u m=2    $ 2 of the pair's 30 units
XRshift  shift vss   vss        rppd          w=1u    l=12.5u b=0    $ 3.3 kohm
XRbp     vbg   gate_p vss       rhigh         w=0.5u  l=7u    b=0    $ 20 kohm gate feed
XRbn     vbg   gate_n vss       rhigh         w=0.5u  l=7u    b=0    $ 20 kohm gate feed

* ------------------------------------------------------------------------
* Split tail sources
* ------------------------------------------------------------------------
* The tails mirror a unit whose drain XMnc holds at the pair's source
* voltage, so the tail current does not fall when the tails leave
* saturation. At ss_cold and ss_hot they sit 2 to 4 mV below its edge,
* the price of the pair's drain margin at ss_hot.

XMpt     ng    vbq   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=4    $ 50 uA tail reference
XMnc     ng    vbg   x     vss  sg13_lv_nmos  w=1.4u  l=0.25u m=2    $ pair replica, x at the pair's source voltage
XMnr     x     ng    vss   vss  sg13_lv_nmos  w=4u    l=0.25u m=4
XMtailp  src_p ng    vss   vss  sg13_lv_nmos  w=4u    l=0.25u m=60   $ 0.88 mA at tt, 0.51 mA at ss_cold
XMtailn  src_n ng    vss   vss  sg13_lv_nmos  w=4u    l=0.25u m=60
XRs      src_p src_n vss        rppd          w=4.8u  l=2.7u  b=0    $ 150 ohm, 1 + gm R_S/2 = 1.6 at tt; the drawn switching nodes' 120 to 135 fF take what 360 ohm left

* ------------------------------------------------------------------------
* RF coupling and AC ground
* ------------------------------------------------------------------------

XCin     gate_p rf      cap_cmim  w=26u  l=26u  m=3                 $ 3 pF coupling against about 0.25 pF at the gate, bottom plates on rf
XCgnd    gate_n vss     cap_cmim  w=25.38u l=25.38u m=2            $ 2 pF AC ground, two plates of the 36 um plate's capacitance

* ------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------
* RF model, one unit a finger repeated with m, so the 40 ohm gate
* resistance of each unit divides by m. 30 units a side suit an
* interdigitated pair with dummies at both ends.

XMgp     sw_p  gate_p src_p vss  sg13_lv_nmos  w=1.4u  l=0.25u m=30 rfmode=1  $ 0.19 V overdrive at tt, 0.14 V at ss_cold
XMgn     sw_n  gate_n src_n vss  sg13_lv_nmos  w=1.4u  l=0.25u m=30 rfmode=1

* ------------------------------------------------------------------------
* Output common-mode loop and bleed
* ------------------------------------------------------------------------
* The loop sets the bleed so that the outputs sit at 0.6 vdd plus the
* loop's 20 to 50 mV error, 0.70 to 0.80 V over the corners. Half the
* bleed feeds the outputs, so the switches carry the pair current less
* the other half, 0.35 mA a side at ss_cold and 0.51 mA at ss_hot. With
* the whole bleed on the outputs the switching nodes fall another 0.06 V
* at ss_hot and the pair keeps only 0.01 V above saturation. The sense
* node's cap is the dominant pole.

XRcmp    bb_p  cm    vss        rhigh         w=0.5u  l=210u  b=0    $ 570 kohm, 0.1% of the differential load
XRcmn    bb_n  cm    vss        rhigh         w=0.5u  l=210u  b=0
XCcm     cm    vss   cap_cmim   w=20u  l=20u                        $ 0.6 pF
XRtop    vdd   ref   vss        rhigh         w=0.5u  l=40u   b=0    $ ref = 0.6 vdd
XRbot    ref   vss   vss        rhigh         w=0.5u  l=60u   b=0
XMota    otail ng    vss   vss  sg13_lv_nmos  w=4u    l=0.25u m=8    $ 100 uA
XMcm     vbd   cm    otail vss  sg13_lv_nmos  w=4u    l=0.5u  m=2
XMref    vbp   ref   otail vss  sg13_lv_nmos  w=4u    l=0.5u  m=2
XMpd     vbd   vbd   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=4    $ matches XMpb
XMpb     vbp   vbp   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=4
XMbleedp bb_p  vbp   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=24   $ 0.32 mA at tt into each output
XMbleedn bb_n  vbp   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=24
XMfeedp  sw_p  vbp   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=24   $ 0.33 mA at tt into each switching node
XMfeedn  sw_n  vbp   vdd   vdd  sg13_lv_pmos  w=1u    l=0.3u  m=24

* ------------------------------------------------------------------------
* Switching quad
* ------------------------------------------------------------------------
* The quad stays on the quasi-static model. With rfmode=1 the
* non-quasi-static charges need sub-picosecond steps at each LO edge: a
* 10 ns run took 44900 steps against 1640 (27 times the CPU time), and
* the conversion gain moved by only 0.13 dB at tt. 40 units a switch, 160
* in all, suit a common-centroid quad.

XMs1     bb_n  lo_p  sw_p  vss  sg13_lv_nmos  w=1u    l=0.13u m=40   $ wider gains IIP3 and loses gain, dB for dB
XMs2     bb_p  lo_n  sw_p  vss  sg13_lv_nmos  w=1u    l=0.13u m=40
XMs3     bb_p  lo_p  sw_n  vss  sg13_lv_nmos  w=1u    l=0.13u m=40
XMs4     bb_n  lo_n  sw_n  vss  sg13_lv_nmos  w=1u    l=0.13u m=40

* ------------------------------------------------------------------------
* Load and IF filter
* ------------------------------------------------------------------------
* R_L || 10 kohm sets the trim step, so the load keeps the first cut's
* value.

XRlp     vdd   bb_p  vss        rppd          w=1u    l=13.2u b=0 m=2 $ 1.76 kohm, two bars interleaved with the other load
XRln     vdd   bb_n  vss        rppd          w=1u    l=13.2u b=0 m=2 $ 1.76 kohm
XCifp    bb_p  vdd   cap_cmim  w=26u  l=26u                         $ 1 pF, tau 6.6 ns with the loads
XCifn    bb_n  vdd   cap_cmim  w=26u  l=26u                         $ 1 pF, tau 6.6 ns with the loads

.ends mixer
