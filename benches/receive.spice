Fatrix receive testbench
* ------------------------------------------------------------------------
* receive.spice   Trim, then a 4 MHz baseband tone
* ------------------------------------------------------------------------

.include common.spice
.include ../ip/fatrix.spice
.include receiver.spice

* Reset is released 10 ns ahead of the first rising clock edge, 30 ns
* after the offset window before trim opens, so no clock edge falls in
* the window.
.param t_release = 90n
.param v_start   = {vdd}
.param t_ramp    = 1n
.param t_tone    = 0.77u

* -40 dBm available from 50 ohm is 6.325 mV of EMF peak.
Xsrc     board 0  rf_source amp=6.325m freq={f_rf} delay={t_tone}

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
op
let i_lna   = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
let i_mix_i = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
let i_mix_q = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
let i_dac_i = @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
let i_dac_q = @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids]
let i_cmp_i = @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
let i_cmp_q = @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
wrdata op.dat i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

* Trim and receive run. The gain is read over one period of the 4 MHz
* tone, from 0.80 to 1.05 us. Over two periods, to 1.31 us, it read
* within 0.002 dB of one at tt and ss_hot (the same runs cut at 1.06 us),
* and the run is 19% shorter.
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) vdd#branch v(clk) v(rst_n) v(done)
+ v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
+ @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo6.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmo7.nsg13_lv_pmos[ids]
tran 11.46p 1.06u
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

* Final codes and windows
let last = length(time) - 1
let code_i = 16*(code_i4[last] gt 0.55) + 8*(code_i3[last] gt 0.55) + 4*(code_i2[last] gt 0.55) + 2*(code_i1[last] gt 0.55) + (code_i0[last] gt 0.55)
let code_q = 16*(code_q4[last] gt 0.55) + 8*(code_q3[last] gt 0.55) + 4*(code_q2[last] gt 0.55) + 2*(code_q1[last] gt 0.55) + (code_q0[last] gt 0.55)
echo "code_i = $&code_i"
echo "code_q = $&code_q"
setplot new
let index         = 0
let f_lo          = 2.181e9
let t_before_from = 60n
let t_quiet       = 50n
let t_trim_end    = 0.77u
let t_tone_from   = 0.80u
let f_bb          = 4e6
let emf           = 6.325m
wrdata params.dat f_lo t_before_from t_quiet t_trim_end t_tone_from f_bb emf

* CPU time of the run
shell sh $ROOT/scripts/cpu_seconds.sh cpu_seconds.txt
.endc

.end
