Fatrix trim drift testbench: trim cold, hold the codes, warm the die
* ------------------------------------------------------------------------
* calib_drift.spice   Trim at the run's corner, residual at t_hot
* ------------------------------------------------------------------------
* The receiver is trimmed at the run's corner. The final codes are then
* held by bench sources through kit multiplexers, the temperature is
* raised to t_hot, and the residual is read again on the same mismatch
* draw, because a run keeps its draw. Run at ss_cold with t_hot = 105,
* the second part is ss_hot, which differs from ss_cold only in
* temperature. A recorded run outside CI (make drift).

.include common.spice
.include ../ip/fatrix.spice

.param t_release = 90n

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------

VDD      vdd     0  {vdd}
Vbench   vbench  0  {vdd}
Vhot     hot     0  {t_hot}

Xsrc     board 0  rf_source amp=0
Xpkg     board pad vdd 0                  qfn_package
Xlo      lo_ip lo_in lo_qp lo_qn 0        lo_quadrature
Xclk     clk vbench 0                     clock_source
Vrst     rst_n  0  pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
Vstart   start  0  0

* ------------------------------------------------------------------------
* Logic, held codes and receiver
* ------------------------------------------------------------------------
* Each code bit and search pass a multiplexer: the logic's output while
* select is low, the hold source once select is raised.

Xlogic   clk rst_n start cmp_i cmp_q
+        logic_i4 logic_i3 logic_i2 logic_i1 logic_i0 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0
+        logic_search done
+        calib_logic

Vselect  select   0  0
Vhold_i4 hold_i4  0  0
Vhold_i3 hold_i3  0  0
Vhold_i2 hold_i2  0  0
Vhold_i1 hold_i1  0  0
Vhold_i0 hold_i0  0  0
Vhold_q4 hold_q4  0  0
Vhold_q3 hold_q3  0  0
Vhold_q2 hold_q2  0  0
Vhold_q1 hold_q1  0  0
Vhold_q0 hold_q0  0  0

Xmux_i4  code_i4 logic_i4 hold_i4 select vbench 0  sg13g2_mux2_1
Xmux_i3  code_i3 logic_i3 hold_i3 select vbench 0  sg13g2_mux2_1
Xmux_i2  code_i2 logic_i2 hold_i2 select vbench 0  sg13g2_mux2_1
Xmux_i1  code_i1 logic_i1 hold_i1 select vbench 0  sg13g2_mux2_1
Xmux_i0  code_i0 logic_i0 hold_i0 select vbench 0  sg13g2_mux2_1
Xmux_q4  code_q4 logic_q4 hold_q4 select vbench 0  sg13g2_mux2_1
Xmux_q3  code_q3 logic_q3 hold_q3 select vbench 0  sg13g2_mux2_1
Xmux_q2  code_q2 logic_q2 hold_q2 select vbench 0  sg13g2_mux2_1
Xmux_q1  code_q1 logic_q1 hold_q1 select vbench 0  sg13g2_mux2_1
Xmux_q0  code_q0 logic_q0 hold_q0 select vbench 0  sg13g2_mux2_1
Xmux_s   search  logic_search 0 select vbench 0    sg13g2_mux2_1

Xdut     pad lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn clk
+        code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+        search cmp_i cmp_q vdd 0
+        fatrix
Xload_i  bb_ip bb_in 0                    channel_load
Xload_q  bb_qp bb_qn 0                    channel_load

* ngspice cuts trtol to 1 when XSPICE devices are present, which tripled
* the steps. The logic's edges set their own breakpoints, so the default
* is restored.
.options xtrtol=7

* KLU solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Bias currents at the operating point
let supply = 0
let hot_c  = 0
let level  = 0
op
let const.supply = v(vdd)
let const.hot_c = v(hot)
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata op.dat i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

* Trim run
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) vdd#branch v(clk) v(rst_n) v(done)
+ v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
+ @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
tran 11.46p 0.81u
let i_supply = -vdd#branch
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata run.dat bb_ip bb_in bb_qp bb_qn i_supply clk rst_n done
+ i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

* Final codes onto the hold sources
let last = length(time) - 1
let code_i = 16*(code_i4[last] gt 0.55) + 8*(code_i3[last] gt 0.55) + 4*(code_i2[last] gt 0.55) + 2*(code_i1[last] gt 0.55) + (code_i0[last] gt 0.55)
let code_q = 16*(code_q4[last] gt 0.55) + 8*(code_q3[last] gt 0.55) + 4*(code_q2[last] gt 0.55) + 2*(code_q1[last] gt 0.55) + (code_q0[last] gt 0.55)
echo "code_i = $&code_i"
echo "code_q = $&code_q"
let const.level = const.supply * (code_i4[last] gt 0.55)
alter vhold_i4 dc = $&const.level
let const.level = const.supply * (code_i3[last] gt 0.55)
alter vhold_i3 dc = $&const.level
let const.level = const.supply * (code_i2[last] gt 0.55)
alter vhold_i2 dc = $&const.level
let const.level = const.supply * (code_i1[last] gt 0.55)
alter vhold_i1 dc = $&const.level
let const.level = const.supply * (code_i0[last] gt 0.55)
alter vhold_i0 dc = $&const.level
let const.level = const.supply * (code_q4[last] gt 0.55)
alter vhold_q4 dc = $&const.level
let const.level = const.supply * (code_q3[last] gt 0.55)
alter vhold_q3 dc = $&const.level
let const.level = const.supply * (code_q2[last] gt 0.55)
alter vhold_q2 dc = $&const.level
let const.level = const.supply * (code_q1[last] gt 0.55)
alter vhold_q1 dc = $&const.level
let const.level = const.supply * (code_q0[last] gt 0.55)
alter vhold_q0 dc = $&const.level
alter vselect dc = $&const.supply

* Warm die with the codes held. The new temperature holds until the run
* ends; a reset would restore the corner's.
option temp = $&const.hot_c
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
+ @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
tran 11.46p 0.2u
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata hot.dat bb_ip bb_in bb_qp bb_qn i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

setplot new
let index         = 0
let f_lo          = 2.181e9
let t_before_from = 60n
let t_quiet       = 50n
let t_trim_end    = 0.81u
let t_hot_from    = 60n
let t_hot_to      = 0.2u
let temp_hot      = const.hot_c
wrdata params.dat f_lo t_before_from t_quiet t_trim_end t_hot_from t_hot_to temp_hot
.endc

.end
