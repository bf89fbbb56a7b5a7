Fatrix mixer two-tone test with its real bias and loads
* ------------------------------------------------------------------------
* mixer_iip3.spice   Two-tone IIP3 of one mixer, one input level a run
* ------------------------------------------------------------------------

.include common.spice

.param tone = 16m
.param f_lo = 2.178e9

VDD   vdd  0  {vdd}
Xlo   lo_ip lo_in lo_qp lo_qn 0 lo_quadrature

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.186 GHz
* ------------------------------------------------------------------------
* Two 50 ohm sources in series, returned to vdd as the tank node is in
* the chain. With the LO at 2.178 GHz the IF tones fall at 6 and 8 MHz and
* the IM3 products at 4 and 10 MHz, clear of every second-order product
* (2, 12, 14 and 16 MHz). Every signal repeats each 0.5 us, so in a 1 us
* window the odd 1 MHz bins hold only what has not settled and the
* numerical noise.

Xtone1  rf   mid  rf_source  amp={tone} freq=2.184e9
Xtone2  mid  vdd  rf_source  amp={tone} freq=2.186e9

* ------------------------------------------------------------------------
* Mixer with the blocks on its outputs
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

* Intermodulation 60 dB down needs a tight tolerance.
.options method=gear reltol=1e-5

* KLU solver
.options klu

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* 300 ns of settling, then 1 us with a maximum step of T_LO/64. An .op at
* the default tolerance comes first and gives the transient's operating
* point its starting guess; at 1e-5 alone, gmin and source stepping fail
* at ss_cold.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3
op
option reltol=1e-5
save rf vdd bb_p bb_n
tran 7.17p 1300n 299n 7.17p
let vrf = v(rf) - v(vdd)
let vbb = v(bb_p) - v(bb_n)
wrdata iip3.dat vrf vbb
setplot new
let index    = 0
let f_lo     = 2.178e9
let f_one    = 2.184e9
let f_two    = 2.186e9
let t_window = 1u
wrdata params.dat f_lo f_one f_two t_window
.endc

.end
