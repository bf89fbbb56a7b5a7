Fatrix mixer two-tone test with its real bias and loads
* ------------------------------------------------------------------------
* mixer_iip3.spice   Two-tone IIP3 of one mixer, one input level a run
* ------------------------------------------------------------------------
* A recorded power sweep outside CI (make iip3): signoff runs this deck at
* each corner and each tone amplitude, and the post script prints the
* input level, gain and IIP3 of every run. The mixer, its trim DAC at
* mid-scale, its comparator and the bias generator are the kit-transistor
* blocks of the receiver; the LO is the bench's quadrature source.

.include common.spice

.param tone = 20m

VDD   vdd  0  {vdd}
Xlo   lo_ip lo_in lo_qp lo_qn 0 lo_quadrature

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.186 GHz
* ------------------------------------------------------------------------
* Two 50 ohm sources in series, returned to vdd as the tank node is in
* the chain. The IF tones fall at 3 and 5 MHz, the IM3 products at 1 and
* 7 MHz.

Xtone1  rf   mid  rf_source  amp={tone} freq=2.184e9
Xtone2  mid  vdd  rf_source  amp={tone} freq=2.186e9

* ------------------------------------------------------------------------
* Mixer with the blocks on its outputs
* ------------------------------------------------------------------------

Xbias  ib_lna ib_mix ib_mix_q ib_dac ib_dac_q ib_cmp ib_cmp_q vdd 0  bias
Xmix   rf lo_ip lo_in bb_p bb_n ib_mix vdd 0  mixer
Xdac   vdd 0 0 0 0 0 bb_p bb_n ib_dac vdd 0  trim_dac
Xcmp   bb_p bb_n 0 decide ib_cmp vdd 0  comparator
Xload  bb_p bb_n 0  channel_load

* The unused bias outputs sink into diodes, as their blocks would.
XMl_lna   ib_lna   ib_lna   0 0 sg13_lv_nmos w=2u l=0.5u
XMl_mix_q ib_mix_q ib_mix_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_dac_q ib_dac_q ib_dac_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_cmp_q ib_cmp_q ib_cmp_q 0 0 sg13_lv_nmos w=2u l=0.5u

* Intermodulation 60 dB down needs a tight tolerance.
.options method=gear reltol=1e-5

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* 60 ns of settling, then exactly 1 us, a whole number of periods of every
* tone and product. The post script takes the DFT of the uniform samples.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf vdd bb_p bb_n
tran 2p 1060n 60n
linearize rf vdd bb_p bb_n
let vrf = v(rf) - v(vdd)
let vbb = v(bb_p) - v(bb_n)
wrdata iip3.dat vrf vbb
.endc

.end
