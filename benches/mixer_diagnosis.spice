Fatrix mixer two-tone diagnosis, currents and low-frequency envelope
* ------------------------------------------------------------------------
* mixer_diagnosis.spice   Where the mixer's IM3 arises
* ------------------------------------------------------------------------

.include common.spice

.param tone = 16m
.param f_lo = 2.178e9

VDD   vdd  0  {vdd}
Xlo   lo_ip lo_in lo_qp lo_qn 0 lo_quadrature

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.186 GHz
* ------------------------------------------------------------------------
* The same tones and LO as mixer_iip3: IF tones at 6 and 8 MHz, IM3
* products at 4 and 10 MHz, and at RF at 2.182 and 2.188 GHz.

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

XMl_lna   ib_lna   ib_lna   0 0 sg13_lv_nmos w=2u l=0.5u
XMl_mix_q ib_mix_q ib_mix_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_dac_q ib_dac_q ib_dac_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_cmp_q ib_cmp_q ib_cmp_q 0 0 sg13_lv_nmos w=2u l=0.5u

.options method=gear reltol=1e-5

* KLU solver
.options klu

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* 300 ns of settling, then 1 us with a maximum step of T_LO/64, after an
* .op at the default tolerance as in mixer_iip3.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3
op
option reltol=1e-5
save rf vdd bb_p bb_n xmix.gate_p xmix.gate_n xmix.vbg xmix.vbp xmix.sw_p xmix.sw_n
+ @n.xmix.xmgp.nsg13_lv_nmos[ids] @n.xmix.xmgn.nsg13_lv_nmos[ids]
+ @n.xmix.xms1.nsg13_lv_nmos[ids] @n.xmix.xms2.nsg13_lv_nmos[ids]
+ @n.xmix.xms3.nsg13_lv_nmos[ids] @n.xmix.xms4.nsg13_lv_nmos[ids]
tran 7.17p 1300n 299n 7.17p
let vrf      = v(rf) - v(vdd)
let vbb      = v(bb_p) - v(bb_n)
let vcm      = (v(bb_p) + v(bb_n)) / 2
let pair     = @n.xmix.xmgp.nsg13_lv_nmos[ids] - @n.xmix.xmgn.nsg13_lv_nmos[ids]
let switch_p = @n.xmix.xms1.nsg13_lv_nmos[ids] + @n.xmix.xms2.nsg13_lv_nmos[ids]
let switch_n = @n.xmix.xms3.nsg13_lv_nmos[ids] + @n.xmix.xms4.nsg13_lv_nmos[ids]
let v_gate_p = v(xmix.gate_p)
let v_gate_n = v(xmix.gate_n)
let v_vbg    = v(xmix.vbg)
let v_vbp    = v(xmix.vbp)
let v_sw_p   = v(xmix.sw_p)
let v_sw_n   = v(xmix.sw_n)
wrdata diagnosis.dat vrf vbb vcm pair switch_p switch_n v_gate_p v_gate_n v_vbg v_vbp v_sw_p v_sw_n
setplot new
let index    = 0
let f_lo     = 2.178e9
let f_one    = 2.184e9
let f_two    = 2.186e9
let t_window = 1u
wrdata params.dat f_lo f_one f_two t_window
.endc

.end
