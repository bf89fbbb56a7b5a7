Fatrix chain noise estimate, conversion gain of one mixer
* ------------------------------------------------------------------------
* chain_noise_gain.spice   Mixer conversion gain for the noise estimate
* ------------------------------------------------------------------------

.include common.spice

.param tone = 10m

VDD   vdd  0  {vdd}
Xlo   lo_ip lo_in lo_qp lo_qn 0  lo_quadrature

* ------------------------------------------------------------------------
* Tone at the rf pin
* ------------------------------------------------------------------------
* An ideal source returned to vdd, as the tank node is, so the tone at the
* pin is known without a DFT at RF. 10 mV is about 30 dB under the
* mixer's intercept at the pin.

Vtone  rf  vdd  dc 0 sin(0 {tone} {f_rf})

* ------------------------------------------------------------------------
* I mixer with the blocks on its outputs, code 10000, search low
* ------------------------------------------------------------------------

Xbias  ib_lna ib_mix ib_mix_q ib_dac ib_dac_q ib_cmp ib_cmp_q vdd 0  bias
Xmix   rf lo_ip lo_in bb_p bb_n ib_mix vdd 0  mixer
Xdac   vdd 0 0 0 0 0 bb_p bb_n ib_dac vdd 0  trim_dac
Xcmp   bb_p bb_n 0 0 decide ib_cmp vdd 0  comparator
Xload  bb_p bb_n 0  channel_load

* The unused bias outputs sink into diodes, as their blocks would.
XMl_lna   ib_lna   ib_lna   0 0 sg13_lv_nmos w=2u l=0.5u
XMl_mix_q ib_mix_q ib_mix_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_dac_q ib_dac_q ib_dac_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_cmp_q ib_cmp_q ib_cmp_q 0 0 sg13_lv_nmos w=2u l=0.5u

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* 200 ns for the common-mode loop to leave the .op, then one period of
* 4 MHz. At tt the gain read from 50 ns on differs by 0.02% from the
* gain read from 200 ns.


* KLU solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
save bb_p bb_n
tran 11.46p 0.45u 0.199u
wrdata gain.dat bb_p bb_n
setplot new
let index       = 0
let f_lo        = 2.181e9
let f_bb        = 4e6
let tone        = 10m
let t_tone_from = 0.2u
wrdata params.dat f_lo f_bb tone t_tone_from
.endc

.end
