* ------------------------------------------------------------------------
* lna_fit.spice   LNA two-tone level steps for the model fit
* ------------------------------------------------------------------------

.include ../benches/common.spice

.param f_one    = 2.184e9
.param f_two    = 2.188e9
.param t_settle = 400n
.param t_gap    = 200n
.param t_window = 0.5u

* EMF peak of each tone; -36 and -42 dBm available a tone. The levels
* fall, so the smaller products are read furthest from the .op. The
* products lie only 20 to 25 dB above the floor at ss_cold and ff_cold,
* so both windows start late: with 150 ns of settling and a 30 ns gap the
* floor stood within 13 to 18 dB of them, and at -27 dBm and above the
* products no longer grow 3 dB per dB.
.param level1 = 10.02m
.param level2 = 5.02m

VDD     vdd   0  {vdd}
Vmute   mute  0  dc 0

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.188 GHz from one 50 ohm port
* ------------------------------------------------------------------------
* The products fall at 2.180 and 2.192 GHz. Every signal repeats each
* 0.25 us, so in each 0.5 us window the odd 2 MHz bins hold only the
* floor. The level steps 5 ns into each gap.

Venv    env   0     pwl(0 {level1} {t_settle+t_window+5n} {level1}
+                       {t_settle+t_window+5.1n} {level2})
Btone1  emf1  0     v = v(env) * sin(2*pi*{f_one}*time)
Btone2  emf   emf1  v = v(env) * sin(2*pi*{f_two}*time)
Rport   emf   board 50  noisy=0
Xpkg    board pad   vdd  0  qfn_package

* ------------------------------------------------------------------------
* LNA, tank and both mixers as load, LO held at DC
* ------------------------------------------------------------------------

Xlna    pad  tank  tank  mute  ib_lna  vdd  0  lna
Xtank   vdd  tank  tank_inductor
Xmix_i  tank  vdd  0  bb_ip  bb_in  ib_mix_i  vdd  0  mixer
Xmix_q  tank  vdd  0  bb_qp  bb_qn  ib_mix_q  vdd  0  mixer
Xload_i bb_ip  bb_in  0  channel_load
Xload_q bb_qp  bb_qn  0  channel_load

Xbias   ib_lna  ib_mix_i  ib_mix_q  ib_dac_i  ib_dac_q  ib_cmp_i  ib_cmp_q  vdd  0  bias
XMdac_i ib_dac_i  ib_dac_i  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMdac_q ib_dac_q  ib_dac_q  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMcmp_i ib_cmp_i  ib_cmp_i  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMcmp_q ib_cmp_q  ib_cmp_q  0  0  sg13_lv_nmos  w=2u  l=0.5u

* trtol=200 holds the step at its T_LO/64 maximum, as in the mixer run.
.options method=gear reltol=1e-5 trtol=200

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf tank
tran 7.17p 1.61u 399n 7.17p
let vemf = v(emf)
let vtank = v(tank)
wrdata lna_fit.dat vemf vtank
setplot new
let index    = 0
let f_one    = 2.184e9
let f_two    = 2.188e9
let t_settle = 400n
let t_gap    = 200n
let t_window = 0.5u
let levels   = 2
wrdata lna_fit_params.dat f_one f_two t_settle t_gap t_window levels
.endc
