* ------------------------------------------------------------------------
* mixer.spice   Double-balanced Gilbert mixer, zero-IF
* ------------------------------------------------------------------------

.subckt mixer rf lo_p lo_n bb_p bb_n ib vdd vss

* ------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------
* The bleed sources feed the switch sources, so the gm pair runs at
* 0.45 mA per side while the loads carry about 0.16 mA. The load current
* is the difference of the pair and bleed currents, so it swings more over
* the corners than either: 0.07 mA at ss_cold, where the tail is starved,
* 0.2 mA at ss_hot. The output must stay 0.1 V below vdd at ss_cold, and
* the switch current sets the gm pair's headroom at ss_hot.

XMnb     ib    ib    vss  vss  sg13_lv_nmos  w=8u    l=0.5u  m=4    $ 12.5 uA per unit
XMtail   tail  ib    vss  vss  sg13_lv_nmos  w=8u    l=0.5u  m=80   $ 0.9 mA tail
XMnp     vbp   ib    vss  vss  sg13_lv_nmos  w=8u    l=0.5u  m=4    $ 50 uA into the PMOS diode

XMpb     vbp   vbp   vdd  vdd  sg13_lv_pmos  w=1u    l=0.3u  m=4    $ 12.5 uA per unit
XMbleedp sw_p  vbp   vdd  vdd  sg13_lv_pmos  w=1u    l=0.3u  m=20   $ 0.29 mA bleed, load drop 0.28 V at tt, 0.14 V at ss_cold
XMbleedn sw_n  vbp   vdd  vdd  sg13_lv_pmos  w=1u    l=0.3u  m=20   $ 0.29 mA bleed, load drop 0.28 V at tt, 0.14 V at ss_cold
XMrepp   vbg   vbp   vdd  vdd  sg13_lv_pmos  w=1u    l=0.3u  m=4    $ 50 uA replica feed

* ------------------------------------------------------------------------
* Gate bias replica
* ------------------------------------------------------------------------
* The replica runs at the gm pair current density, so its source
* resistor sets the tail headroom.

XMrep    vbg   vbg   shift vss  sg13_lv_nmos  w=1.85u l=0.35u m=1    $ 1/10 of one gm device
XRshift  shift vss   vss        rppd          w=1u    l=13u   b=0    $ 3.4 kohm, 0.2 V tail headroom
XRbp     vbg   gate_p vss       rhigh         w=0.5u  l=7u    b=0    $ 20 kohm gate feed
XRbn     vbg   gate_n vss       rhigh         w=0.5u  l=7u    b=0    $ 20 kohm gate feed

* ------------------------------------------------------------------------
* RF coupling and AC ground
* ------------------------------------------------------------------------

XCin     rf     gate_p  cap_cmim  w=26u  l=26u                      $ 1 pF coupling
XCgnd    gate_n vss     cap_cmim  w=36u  l=36u                      $ 2 pF AC ground

* ------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------
* RF model, one unit a finger repeated with m, so the 40 ohm gate
* resistance of each unit divides by m.

XMgp     sw_p  gate_p tail vss  sg13_lv_nmos  w=1.85u l=0.35u m=10 rfmode=1  $ 0.45 mA, 0.25 V overdrive at tt
XMgn     sw_n  gate_n tail vss  sg13_lv_nmos  w=1.85u l=0.35u m=10 rfmode=1  $ 0.45 mA, 0.25 V overdrive at tt

* ------------------------------------------------------------------------
* Switching quad
* ------------------------------------------------------------------------
* The quad stays on the quasi-static model. With rfmode=1 the
* non-quasi-static charges need sub-picosecond steps at each LO edge: a
* 10 ns run took 44900 steps against 1640 (27 times the CPU time), and
* the conversion gain moved by only 0.13 dB at tt.

XMs1     bb_n  lo_p  sw_p  vss  sg13_lv_nmos  w=1u    l=0.13u m=20   $ low Vgs: source 0.50 V at ss_hot, pair vds 0.31 V
XMs2     bb_p  lo_n  sw_p  vss  sg13_lv_nmos  w=1u    l=0.13u m=20
XMs3     bb_p  lo_p  sw_n  vss  sg13_lv_nmos  w=1u    l=0.13u m=20
XMs4     bb_n  lo_n  sw_n  vss  sg13_lv_nmos  w=1u    l=0.13u m=20

* ------------------------------------------------------------------------
* Load and IF filter
* ------------------------------------------------------------------------

XRlp     vdd   bb_p  vss        rppd          w=2u    l=13.2u b=0    $ 1.76 kohm, 6.8 dB gain, 17 dB chain at ss
XRln     vdd   bb_n  vss        rppd          w=2u    l=13.2u b=0    $ 1.76 kohm, 6.8 dB gain, 17 dB chain at ss
XCifp    bb_p  vdd   cap_cmim  w=26u  l=26u                         $ 1 pF, tau 6.6 ns with the loads
XCifn    bb_n  vdd   cap_cmim  w=26u  l=26u                         $ 1 pF, tau 6.6 ns with the loads

.ends mixer
