* ------------------------------------------------------------------------
* trim_dac.spice   5-bit current-steering offset trim DAC
* ------------------------------------------------------------------------

.subckt trim_dac d4 d3 d2 d1 d0 half out_p out_n ib vdd vss

* ------------------------------------------------------------------------
* Unit current reference
* ------------------------------------------------------------------------

XMref   ib    ib    vss  vss  sg13_lv_nmos  w=2u    l=6.5u  m=29   $ 50 uA into 29 units, I_u 1.72 uA

* ------------------------------------------------------------------------
* Binary-weighted sources
* ------------------------------------------------------------------------
* The unit area sets the major carry error at 0.2 step, 3 sigma.

XMu4    s4    ib    vss  vss  sg13_lv_nmos  w=2u    l=6.5u  m=16   $ 16 I_u
XMu3    s3    ib    vss  vss  sg13_lv_nmos  w=2u    l=6.5u  m=8    $ 8 I_u
XMu2    s2    ib    vss  vss  sg13_lv_nmos  w=2u    l=6.5u  m=4    $ 4 I_u
XMu1    s1    ib    vss  vss  sg13_lv_nmos  w=2u    l=6.5u  m=2    $ 2 I_u
XMu0    s0    ib    vss  vss  sg13_lv_nmos  w=2u    l=6.5u  m=1    $ 1 I_u
XMuh    sh    ib    vss  vss  sg13_lv_nmos  w=2u    l=6.5u  m=1    $ 1 I_u, half step

* ------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------

XMi4p   d4_b  d4    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMi4n   d4_b  d4    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMt4p   d4_t  d4_b  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMt4n   d4_t  d4_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

XMi3p   d3_b  d3    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMi3n   d3_b  d3    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMt3p   d3_t  d3_b  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMt3n   d3_t  d3_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

XMi2p   d2_b  d2    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMi2n   d2_b  d2    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMt2p   d2_t  d2_b  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMt2n   d2_t  d2_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

XMi1p   d1_b  d1    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMi1n   d1_b  d1    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMt1p   d1_t  d1_b  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMt1n   d1_t  d1_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

XMi0p   d0_b  d0    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMi0n   d0_b  d0    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMt0p   d0_t  d0_b  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMt0n   d0_t  d0_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

XMihp   half_b half vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
XMihn   half_b half vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMthp   half_t half_b vdd vdd sg13_lv_pmos  w=1u  l=0.13u
XMthn   half_t half_b vss vss sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------
* A set bit sinks from out_n, so a higher code raises out_p - out_n.
* Each switch is the unit switch repeated as often as its source, so
* every source sits at the same voltage and the carries stay even.

XMs4n   out_n d4_t  s4   vss  sg13_lv_nmos  w=1u  l=0.13u  m=16
XMs4p   out_p d4_b  s4   vss  sg13_lv_nmos  w=1u  l=0.13u  m=16
XMs3n   out_n d3_t  s3   vss  sg13_lv_nmos  w=1u  l=0.13u  m=8
XMs3p   out_p d3_b  s3   vss  sg13_lv_nmos  w=1u  l=0.13u  m=8
XMs2n   out_n d2_t  s2   vss  sg13_lv_nmos  w=1u  l=0.13u  m=4
XMs2p   out_p d2_b  s2   vss  sg13_lv_nmos  w=1u  l=0.13u  m=4
XMs1n   out_n d1_t  s1   vss  sg13_lv_nmos  w=1u  l=0.13u  m=2
XMs1p   out_p d1_b  s1   vss  sg13_lv_nmos  w=1u  l=0.13u  m=2
XMs0n   out_n d0_t  s0   vss  sg13_lv_nmos  w=1u  l=0.13u  m=1
XMs0p   out_p d0_b  s0   vss  sg13_lv_nmos  w=1u  l=0.13u  m=1

* Half step goes to out_p during the search and to vdd otherwise
XMshp   out_p half_t sh  vss  sg13_lv_nmos  w=1u  l=0.13u  m=1
XMshv   vdd   half_b sh  vss  sg13_lv_nmos  w=1u  l=0.13u  m=1

.ends trim_dac
