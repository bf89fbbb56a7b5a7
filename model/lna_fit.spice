* ------------------------------------------------------------------------
* lna_fit.spice   LNA two-tone level steps for the model fit
* ------------------------------------------------------------------------

.include ../benches/common.spice

.param f_one    = 2.184e9
.param f_two    = 2.192e9
.param t_settle = 100n
.param t_gap    = 30n
.param t_window = 0.25u
.param t_step   = {t_window+t_gap}
.param t_first  = {t_settle+t_window+5n}

* EMF peak of each tone; -36 to -27 dBm available a tone, 3 dB apart and
* rising. The fit takes the highest pair 6 dB apart that meets the IIP3
* definition. In 0.25 us windows the floor lies about 125 dB under the
* tones: at tt the products at -39 dBm stood only 19.9 dB above it and
* at ff_cold 15.5 dB, so a level at -39 dBm never served and was dropped;
* from -36 dBm up they stood 28 to 36 dB above it at both corners. The
* pair from -30 to -24 dBm grew 25.8 dB at tt, so -27 dBm is the top.
.param level1 = 10.02m
.param level2 = 14.16m
.param level3 = 20m
.param level4 = 28.25m

VDD     vdd   0  {vdd}
Vmute   mute  0  dc 0

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.192 GHz from one 50 ohm port
* ------------------------------------------------------------------------
* The products fall at 2.176 and 2.200 GHz. Every signal repeats each
* 0.125 us, so in each 0.25 us window the odd 4 MHz bins hold only the
* floor. The level steps 5 ns into each gap. At ff_cold a window from
* 15 ns after a 3 dB step read the floor within 1 dB of one from 45 ns,
* and the first window read the same floor from 100 ns after the .op as
* from 200 ns.

Venv    env   0     pwl(0 {level1}
+                       {t_first} {level1} {t_first+0.1n} {level2}
+                       {t_first+1*t_step} {level2} {t_first+1*t_step+0.1n} {level3}
+                       {t_first+2*t_step} {level3} {t_first+2*t_step+0.1n} {level4})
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
* At T_LO/32 (14.34 ps) the solver cut the step in the two upper levels'
* windows, and the products there rose by about 40 dB (ff_cold).
.options method=gear reltol=1e-5 trtol=200

* KLU solver
.options klu

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf tank
tran 7.17p 1190n 99n 7.17p
let vemf = v(emf)
let vtank = v(tank)
wrdata lna_fit.dat vemf vtank
setplot new
let index    = 0
let f_one    = 2.184e9
let f_two    = 2.192e9
let t_settle = 100n
let t_gap    = 30n
let t_window = 0.25u
let levels   = 4
wrdata lna_fit_params.dat f_one f_two t_settle t_gap t_window levels
.endc
