Fatrix LNA two-tone intercept with the QFN package
* ------------------------------------------------------------------------
* lna_iip3.spice   Two-tone IM3 of the LNA at the tank node
* ------------------------------------------------------------------------
* A recorded run outside CI (make lna_iip3). One run steps the tones
* through -42, -36, -30 and -24 dBm (at scale 1), so the post script can
* check the 3 dB per dB growth of the products from one run folder. The
* products grow faster than that above about -36 dBm, so the sweep reaches
* down to -42 dBm, where they still stand 20 dB above the floor.

.include common.spice
.include ../ip/bias.spice
.include ../ip/mixer.spice

.param tone  = 5m
.param scale = 1

VDD     vdd  0  {vdd}
Vmute   mute 0  dc 0

* ------------------------------------------------------------------------
* Two tones from one 50 ohm port
* ------------------------------------------------------------------------
* tone x scale is the EMF peak of each tone, so one tone has
* (tone x scale)^2/400 W available. scale moves the whole sweep (1.4125
* for 3 dB). The products fall at 2.182 and 2.188 GHz. All four lie on
* the 2 MHz bins of a 0.5 us window.

Vtone1  emf1   0      dc 0  sin(0 {tone*scale} 2.184e9)
Vtone2  emf    emf1   dc 0  sin(0 {tone*scale} 2.186e9)
Rport   emf    board  50
Xpkg    board  pad  vdd  0  qfn_package

* ------------------------------------------------------------------------
* LNA, tank and mixer load, LO held at DC
* ------------------------------------------------------------------------

Xlna    pad  tank  tank  mute  ib_lna  vdd  0  lna
Xtank   vdd  tank  tank_inductor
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

* Products 70 dB below the tones need a tight tolerance. Under the
* truncation-error control the step follows the 2 MHz envelope, from 2.4
* to 7.2 ps, and the changing step modulates the tones: at tt and -30 dBm
* that made false products at -52 dBc. trtol=200 holds the step at its
* 7.16 ps maximum. A run at a 2 ps step agreed within 0.1 dB at -36 and
* -30 dBm, and within 0.45 dB at -42 dBm.
.options method=gear reltol=1e-5 trtol=200

* KLU solver
.options klu

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* 100 ns of settling, then one 0.5 us window at each level. The maximum
* step is T_LO/64, 7.16 ps. Each level writes the source EMF and the tank
* voltage at the simulator's own time points.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf tank

alterparam tone = 5m
reset
tran 7.16p 601n 100n 7.16p
let vemf = v(emf)
let vtank = v(tank)
wrdata level1.dat vemf vtank

alterparam tone = 10m
reset
tran 7.16p 601n 100n 7.16p
let vemf = v(emf)
let vtank = v(tank)
wrdata level2.dat vemf vtank

alterparam tone = 20m
reset
tran 7.16p 601n 100n 7.16p
let vemf = v(emf)
let vtank = v(tank)
wrdata level3.dat vemf vtank

alterparam tone = 40m
reset
tran 7.16p 601n 100n 7.16p
let vemf = v(emf)
let vtank = v(tank)
wrdata level4.dat vemf vtank
.endc

.end
