* ------------------------------------------------------------------------
* comparator.spice   Preamp, clocked latch and SR output latch
* ------------------------------------------------------------------------

.subckt comparator in_p in_n clk en out ib vdd vss

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

XMnb    ib     ib     vss   vss  sg13_lv_nmos  w=4u   l=1u    m=2    $ 25 uA per unit
XMtail  tail   tg     vss   vss  sg13_lv_nmos  w=4u   l=1u    m=6    $ 150 uA preamp tail
XMnp    vbp    ib     vss   vss  sg13_lv_nmos  w=4u   l=1u    m=1    $ 25 uA into the PMOS diode
XMpb    vbp    vbp    vdd   vdd  sg13_lv_pmos  w=4u   l=1u    m=3    $ 8.3 uA per unit

* ------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------
* Biased only while en (search) is high, because a biased preamp loads
* the mixer output nonlinearly while the receiver receives.

XMgon   tg     en     ib    vss  sg13_lv_nmos  w=1u   l=0.13u        $ passes the mirror gate while en is high
XMgoff  tg     en_b   vss   vss  sg13_lv_nmos  w=1u   l=0.13u        $ holds the tail off while en is low
XMenp   en_b   en     vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u
XMenn   en_b   en     vss   vss  sg13_lv_nmos  w=0.5u l=0.13u

* ------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------
* The PMOS sources carry most of the branch current, so the
* 20 kohm loads drop only 0.34 V at 17 uA and the input pair keeps
* its headroom at 0.95 V input common mode. The loads are long rppd
* strips, because rhigh mismatch would add 0.5 mV of offset.

XMinp   amp_n  in_p   tail  vss  sg13_lv_nmos  w=10u  l=3u    m=8    $ 240 um2, 0.36 mV pair sigma
XMinn   amp_p  in_n   tail  vss  sg13_lv_nmos  w=10u  l=3u    m=8    $ 240 um2, 0.36 mV pair sigma
XMlp    amp_n  vbp    vdd   vdd  sg13_lv_pmos  w=4u   l=1u    m=7    $ 58 uA of the 75 uA branch
XMln    amp_p  vbp    vdd   vdd  sg13_lv_pmos  w=4u   l=1u    m=7    $ 58 uA of the 75 uA branch
XRlp    vdd    amp_n  vss        rppd          w=1u   l=76u   b=0    $ 20 kohm, 0.07 mV offset sigma
XRln    vdd    amp_p  vss        rppd          w=1u   l=76u   b=0    $ 20 kohm, 0.07 mV offset sigma

* ------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------

XMckp   clk_b  clk    vdd   vdd  sg13_lv_pmos  w=4u   l=0.13u
XMckn   clk_b  clk    vss   vss  sg13_lv_nmos  w=2u   l=0.13u

* ------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------
* It resets while clk is high and decides when clk falls.

XMlt    ltail  clk_b  vss   vss  sg13_lv_nmos  w=8u   l=0.13u
XMla    xa     amp_p  ltail vss  sg13_lv_nmos  w=8u   l=1u            $ 2 mV pair sigma before the preamp gain
XMlb    xb     amp_n  ltail vss  sg13_lv_nmos  w=8u   l=1u
XMna    lat_a  lat_b  xa    vss  sg13_lv_nmos  w=4u   l=0.5u
XMnb2   lat_b  lat_a  xb    vss  sg13_lv_nmos  w=4u   l=0.5u
XMpa    lat_a  lat_b  vdd   vdd  sg13_lv_pmos  w=4u   l=0.5u
XMpb2   lat_b  lat_a  vdd   vdd  sg13_lv_pmos  w=4u   l=0.5u
XMra    lat_a  clk_b  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u
XMrb    lat_b  clk_b  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u
XMrxa   xa     clk_b  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u
XMrxb   xb     clk_b  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u

* ------------------------------------------------------------------------
* SR output latch
* ------------------------------------------------------------------------
* Inverters isolate the latch nodes, because the NOR gate loads change
* with the held state and would bias the next decision.

XMap    set    lat_a  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u
XMan    set    lat_a  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u
XMbp    reset  lat_b  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u
XMbn    reset  lat_b  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u

XMq1p   qp1    reset  vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u
XMq2p   out    out_b  qp1   vdd  sg13_lv_pmos  w=2u   l=0.13u
XMq1n   out    reset  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u
XMq2n   out    out_b  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u
XMr1p   rp1    set    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u
XMr2p   out_b  out    rp1   vdd  sg13_lv_pmos  w=2u   l=0.13u
XMr1n   out_b  set    vss   vss  sg13_lv_nmos  w=0.5u l=0.13u
XMr2n   out_b  out    vss   vss  sg13_lv_nmos  w=0.5u l=0.13u

.ends comparator
