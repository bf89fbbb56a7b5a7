* ------------------------------------------------------------------------
* chain_steps.spice   Receiver at code 10000, -40 then -20 dBm
* ------------------------------------------------------------------------
* The circuit of the chain_gain bench, with the tone stepped from -40 to
* -20 dBm available in one run. Each level is read over one period of
* the 4 MHz output.

.include ../benches/common.spice
.include ../ip/fatrix.spice

.param emf_low   = 6.325m
.param emf_high  = 63.25m
.param t_step    = 311n

VDD      vdd  0  {vdd}

* ------------------------------------------------------------------------
* Source, package and LO
* ------------------------------------------------------------------------

Venv     env    0  pwl(0 {emf_low} {t_step} {emf_low} {t_step+0.1n} {emf_high})
Btone    emf    0  v = v(env) * sin(2*pi*{f_rf}*time)
Rport    emf    board  50  noisy=0
Xpkg     board pad vdd 0  qfn_package
Xlo      lo_ip lo_in lo_qp lo_qn 0  lo_quadrature
Vclk     clk    0  0

* ------------------------------------------------------------------------
* Receiver at code 10000, search low
* ------------------------------------------------------------------------

Vcode4   code4  0  {vdd}
Vcode0   code0  0  0
Vsearch  search 0  0
Xdut     pad lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn clk
+        code4 code0 code0 code0 code0 code4 code0 code0 code0 code0
+        search cmp_i cmp_q vdd 0
+        fatrix
Xload_i  bb_ip bb_in 0  channel_load
Xload_q  bb_qp bb_qn 0  channel_load

* KLU solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata op.dat i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

* Windows
* -40 dBm is read from 60 ns to 310 ns and -20 dBm from 341 ns to
* 591 ns, 30 ns after the step at 311 ns. At ss_cold a one-period window
* from 30 ns after the .op read the gain within 0.001 dB and the offset
* within 0.01 mV of their values at 200 ns, and one from 20 ns after the
* step read the -20 dBm gain within 0.003 dB of its value at 50 ns. The
* mixers' common-mode nodes were then within 0.4 mV of their final level
* and did not move the gain. The run is written from the .op on, so that
* this settling can be read at every corner.
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
+ @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
tran 11.46p 591n
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata chain.dat bb_ip bb_in bb_qp bb_qn i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q
setplot new
let index       = 0
let f_bb        = 4e6
let t_window    = 0.25u
let t_low_from  = 60n
let t_high_from = 341n
let emf_low     = 6.325m
let emf_high    = 63.25m
wrdata chain_params.dat f_bb t_window t_low_from t_high_from emf_low emf_high
.endc
