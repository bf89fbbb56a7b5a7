Fatrix chain gain testbench
* ------------------------------------------------------------------------
* chain_gain.spice   Conversion gain at a fixed mid-scale trim code
* ------------------------------------------------------------------------

.include common.spice
.include ../ip/fatrix.spice
.include ../ip/bias.spice
.include ../ip/lna.spice
.include ../ip/tank_inductor.spice
.include ../ip/trim_dac.spice
.include ../ip/comparator.spice

VDD      vdd  0  {vdd}

* ------------------------------------------------------------------------
* Source, package and LO
* ------------------------------------------------------------------------
* -40 dBm available from 50 ohm is 6.325 mV of EMF peak.

Xsrc     board 0  rf_source amp=6.325m freq={f_rf}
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

* Bias currents at the operating point
op
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata op.dat i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

* 200 ns for the outputs to leave the .op, then two periods of 4 MHz.
* The mixers' common-mode loops settle from the .op, where the LO stands
* still, in up to about 200 ns (ss_bcs_cold_low).
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) vdd#branch
+ @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
tran 11.46p 0.70u 0.199u
let i_supply = -vdd#branch
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata run.dat bb_ip bb_in bb_qp bb_qn i_supply
+ i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q
setplot new
let index       = 0
let t_tone_from = 0.2u
let f_bb        = 4e6
let emf         = 6.325m
wrdata params.dat t_tone_from f_bb emf

* CPU time of the run
shell sh $ROOT/scripts/cpu_seconds.sh cpu_seconds.txt
.endc

.end
