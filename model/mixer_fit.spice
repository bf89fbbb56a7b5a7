* ------------------------------------------------------------------------
* mixer_fit.spice   Mixer two-tone level steps for the model fit
* ------------------------------------------------------------------------

.include ../benches/common.spice

.param f_lo     = 2.172e9
.param f_one    = 2.184e9
.param f_two    = 2.188e9
.param t_settle = 150n
.param t_gap    = 50n
.param t_window = 0.5u

* EMF peak of each tone at two levels, 6 dB apart and falling. After the
* .op the floor falls slowly (at ss_cold 1.1 uV in a window from 100 ns,
* 0.37 uV from 150 ns), so the larger products are read first. A step
* settles within 45 ns.
.param level1 = 15.92m
.param level2 = 7.98m

VDD   vdd  0  {vdd}
Xlo   lo_ip lo_in lo_qp lo_qn 0 lo_quadrature

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.188 GHz
* ------------------------------------------------------------------------
* With the LO at 2.172 GHz the IF tones fall at 12 and 16 MHz and the IM3
* products at 8 and 20 MHz, clear of the second-order products at 4, 24,
* 28 and 32 MHz. Every signal repeats each 0.25 us, so in each 0.5 us
* window the odd 2 MHz bins hold only the floor. The level steps 5 ns
* into each gap, and the 50 ohm ports sit in series and return to
* vdd as the tank does.
*
* The windows stay at 0.5 us. Tones 8 MHz apart would allow 0.25 us, but
* only with the IF tones at 24 and 32 MHz, and there the fit read 0.8 dB
* more IIP3 at tt (+3.61 against +2.81 dBm), as it did with IF tones at
* 24 and 28 MHz. Part of the product comes from the output swing, which
* the pole lowers at those frequencies.

Venv    env   0     pwl(0 {level1} {t_settle+t_window+5n} {level1}
+                       {t_settle+t_window+5.1n} {level2})
Btone1  emf1  vdd   v = v(env) * sin(2*pi*{f_one}*time)
Btone2  emf   emf1  v = v(env) * sin(2*pi*{f_two}*time)
Rport   emf   rf    100  noisy=0

* ------------------------------------------------------------------------
* Mixer at code 10000 with its bias, DAC, comparator and load
* ------------------------------------------------------------------------

Xbias  ib_lna ib_mix ib_mix_q ib_dac ib_dac_q ib_cmp ib_cmp_q vdd 0  bias
Xmix   rf lo_ip lo_in bb_p bb_n ib_mix vdd 0  mixer
Xdac   vdd 0 0 0 0 0 bb_p bb_n ib_dac vdd 0  trim_dac
Xcmp   bb_p bb_n 0 0 decide ib_cmp vdd 0  comparator
Xload  bb_p bb_n 0  channel_load

XMl_lna   ib_lna   ib_lna   0 0 sg13_lv_nmos w=2u l=0.5u
XMl_mix_q ib_mix_q ib_mix_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_dac_q ib_dac_q ib_dac_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_cmp_q ib_cmp_q ib_cmp_q 0 0 sg13_lv_nmos w=2u l=0.5u

* trtol=200 holds the step at its T_LO/64 maximum. A step that follows
* the envelope modulates the tones and puts false products on the IM3
* bins. At T_LO/40 (11.46 ps) the run at ff_cold took only 7% less CPU
* time, because the switching sets most steps, and the floor rose until
* the products stood 20.5 dB above it, against 43.3 dB at T_LO/64.
.options method=gear reltol=1e-5 trtol=200

* KLU solver
.options klu

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* The .op runs at the default tolerance, because at 1e-5 gmin and source
* stepping fail at ss_cold.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3
op
option reltol=1e-5
save rf vdd bb_p bb_n
tran 7.17p 1.2u 149n 7.17p
let vrf = v(rf) - v(vdd)
let vbb = v(bb_p) - v(bb_n)
wrdata mixer_fit.dat vrf vbb
setplot new
let index    = 0
let f_lo     = 2.172e9
let f_one    = 2.184e9
let f_two    = 2.188e9
let t_settle = 150n
let t_gap    = 50n
let t_window = 0.5u
let levels   = 2
wrdata mixer_fit_params.dat f_lo f_one f_two t_settle t_gap t_window levels
.endc
