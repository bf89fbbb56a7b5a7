* ------------------------------------------------------------------------
* bias.spice   Constant-gm bias generator with start-up
* ------------------------------------------------------------------------

.subckt bias ib_lna ib_mix_i ib_mix_q ib_dac_i ib_dac_q ib_cmp_i ib_cmp_q vdd vss

* ------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------
* The resistor sits in the source of the 4x PMOS, whose bulk is tied to
* its own source to avoid a body-effect term in the current.

XMPA   pbias     pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=1  $ 10 uA unit, vdsat 0.2 V
XMPB   nbias     pbias   source   source  sg13_lv_pmos  w=12u   l=2u   ng=1  m=4  $ K = 4
XR1    vdd       source  vss              rppd          w=1u    l=46u  b=0        $ 12 kohm sets 10 uA at tt
XMNAC  pbias     ncas    drain_a  vss     sg13_lv_nmos  w=8u    l=2u   ng=1  m=1  $ holds mirror vds against vdd
XMNA   drain_a   nbias   vss      vss     sg13_lv_nmos  w=8u    l=4u   ng=1  m=1  $ long L for mirror accuracy
XMNBC  nbias     ncas    drain_b  vss     sg13_lv_nmos  w=8u    l=2u   ng=1  m=1  $ matches XMNAC
XMNB   drain_b   nbias   vss      vss     sg13_lv_nmos  w=8u    l=4u   ng=1  m=1  $ matches XMNA

* ------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------

XMPC   ncas      pbias   vdd      vdd     sg13_lv_pmos  w=6u    l=2u   ng=1  m=1  $ 5 uA
XMNC   ncas      ncas    vss      vss     sg13_lv_nmos  w=1u    l=3u   ng=1  m=1  $ ncas about 0.5 V, mirror vds 0.2 V

* ------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------
* While the core is off, sense is high and XMSK pulls pbias down. Once the
* core runs, XMSN sinks ten times the pull-up current, so XMSK is held off.

XMSP   sense     vss     vdd      vdd     sg13_lv_pmos  w=0.5u  l=20u  ng=1  m=1  $ weak pull-up, about 1 uA
XMSN   sense     nbias   vss      vss     sg13_lv_nmos  w=8u    l=4u   ng=1  m=1  $ copy of XMNB, 10 uA
XMSK   pbias     sense   vss      vss     sg13_lv_nmos  w=1u    l=1u   ng=1  m=1  $ kick, long L for low leakage

* ------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------

XMO1   ib_lna    pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=5  $ 50 uA
XMO2   ib_mix_i  pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=5  $ 50 uA
XMO3   ib_mix_q  pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=5  $ 50 uA
XMO4   ib_dac_i  pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=5  $ 50 uA
XMO5   ib_dac_q  pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=5  $ 50 uA
XMO6   ib_cmp_i  pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=5  $ 50 uA
XMO7   ib_cmp_q  pbias   vdd      vdd     sg13_lv_pmos  w=12u   l=2u   ng=1  m=5  $ 50 uA

* ------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------
* Each output runs to a distant block. These are estimated wire loads of
* 10 fF per bias net.

XC1    ib_lna    vss  cap_cmim  w=2.6u  l=2.6u
XC2    ib_mix_i  vss  cap_cmim  w=2.6u  l=2.6u
XC3    ib_mix_q  vss  cap_cmim  w=2.6u  l=2.6u
XC4    ib_dac_i  vss  cap_cmim  w=2.6u  l=2.6u
XC5    ib_dac_q  vss  cap_cmim  w=2.6u  l=2.6u
XC6    ib_cmp_i  vss  cap_cmim  w=2.6u  l=2.6u
XC7    ib_cmp_q  vss  cap_cmim  w=2.6u  l=2.6u

.ends bias
