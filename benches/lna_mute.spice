Fatrix LNA mute attenuation with the QFN package
* ------------------------------------------------------------------------
* lna_mute.spice   Gain from the source EMF to the tank, mute low and high
* ------------------------------------------------------------------------
* During the search the mute input is high. The attenuation is the gain
* to the tank with mute low over the gain with mute high, at 31 points
* over the band.

.include common.spice
.include ../ip/bias.spice
.include ../ip/mixer.spice

VDD     vdd  0  {vdd}
.param mute_on = 0
Vmute   mute 0  dc {vdd*mute_on}

* ------------------------------------------------------------------------
* Source, package and LNA
* ------------------------------------------------------------------------

Xsrc    board  0  rf_source  acmag=1
Xpkg    board  pad  vdd  0  qfn_package
Xlna    pad  tank  tank  mute  ib_lna  vdd  0  lna
Xtank   vdd  tank  tank_inductor

* ------------------------------------------------------------------------
* Mixer load, LO held at DC
* ------------------------------------------------------------------------

Xmix_i  tank  vdd  0  bb_ip  bb_in  ib_mix_i  vdd  0  mixer
Xmix_q  tank  vdd  0  bb_qp  bb_qn  ib_mix_q  vdd  0  mixer
Xload_i bb_ip  bb_in  0  channel_load
Xload_q bb_qp  bb_qn  0  channel_load

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

Xbias   ib_lna  ib_mix_i  ib_mix_q  ib_dac_i  ib_dac_q  ib_cmp_i  ib_cmp_q  vdd  0  bias
XMdac_i ib_dac_i  ib_dac_i  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMdac_q ib_dac_q  ib_dac_q  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMcmp_i ib_cmp_i  ib_cmp_i  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMcmp_q ib_cmp_q  ib_cmp_q  0  0  sg13_lv_nmos  w=2u  l=0.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank

op
ac lin 31 2.17G 2.20G
let gain = v(tank)
wrdata gain_on.dat gain

alterparam mute_on = 1
reset
op
ac lin 31 2.17G 2.20G
let gain = v(tank)
wrdata gain_off.dat gain
.endc

.end
