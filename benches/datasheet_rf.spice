Fatrix input match and LNA noise over a wide band
* ------------------------------------------------------------------------
* datasheet_rf.spice   S11 and noise figure, 1.9 to 2.5 GHz
* ------------------------------------------------------------------------

.include common.spice
.include ../ip/bias.spice
.include ../ip/mixer.spice
.include ../ip/tank_inductor.spice

VDD     vdd  0  {vdd}
Vmute   mute 0  dc 0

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
op

* Input impedance at the board side of the package
ac lin 121 1.9G 2.5G
let zin = v(board) / (-i(v.xsrc.vemf))
let s11 = db((zin - 50) / (zin + 50))
let s11_band_db = vecmax(s11[54,60])
print s11_band_db
wrdata s11.dat s11

* Noise figure, source at 290 K
noise v(tank) v.xsrc.vemf lin 121 1.9G 2.5G
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_band_db = vecmax(nf[54,60])
print nf_band_db
wrdata nf.dat nf
.endc

.end
