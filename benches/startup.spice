bias start-up testbench
* ------------------------------------------------------------------------
* startup.spice   Bias generator start-up on supply ramps
* ------------------------------------------------------------------------

.param t_ramp = 1u

VDD  vdd  0  dc {vdd} pwl(0 0 {t_ramp} {vdd})

Xbias  ib_lna ib_mix_i ib_mix_q ib_dac_i ib_dac_q ib_cmp_i ib_cmp_q vdd 0  bias

* ------------------------------------------------------------------------
* Block input loads
* ------------------------------------------------------------------------

Vsense_lna    ib_lna    load_lna    0
Vsense_mix_i  ib_mix_i  load_mix_i  0
Vsense_mix_q  ib_mix_q  load_mix_q  0
Vsense_dac_i  ib_dac_i  load_dac_i  0
Vsense_dac_q  ib_dac_q  load_dac_q  0
Vsense_cmp_i  ib_cmp_i  load_cmp_i  0
Vsense_cmp_q  ib_cmp_q  load_cmp_q  0

XMload_lna    load_lna    load_lna    0  0  sg13_lv_nmos  w=2u  l=1u
XMload_mix_i  load_mix_i  load_mix_i  0  0  sg13_lv_nmos  w=2u  l=1u
XMload_mix_q  load_mix_q  load_mix_q  0  0  sg13_lv_nmos  w=2u  l=1u
XMload_dac_i  load_dac_i  load_dac_i  0  0  sg13_lv_nmos  w=2u  l=1u
XMload_dac_q  load_dac_q  load_dac_q  0  0  sg13_lv_nmos  w=2u  l=1u
XMload_cmp_i  load_cmp_i  load_cmp_i  0  0  sg13_lv_nmos  w=2u  l=1u
XMload_cmp_q  load_cmp_q  load_cmp_q  0  0  sg13_lv_nmos  w=2u  l=1u

* The nodeset puts the operating point on the running state, so the op
* values are the started currents even if the start-up circuit fails.
.nodeset v(xbias.nbias)=0.37 v(xbias.pbias)=0.63


* KLU solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vdd#branch vsense_lna#branch vsense_mix_i#branch vsense_mix_q#branch vsense_dac_i#branch vsense_dac_q#branch vsense_cmp_i#branch vsense_cmp_q#branch

* ------------------------------------------------------------------------
* Started operating point
* ------------------------------------------------------------------------

op
let i_lna   = i(vsense_lna)
let i_mix_i = i(vsense_mix_i)
let i_mix_q = i(vsense_mix_q)
let i_dac_i = i(vsense_dac_i)
let i_dac_q = i(vsense_dac_q)
let i_cmp_i = i(vsense_cmp_i)
let i_cmp_q = i(vsense_cmp_q)
wrdata op.dat i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q
let idd_ua = -i(vdd)*1e6
let op_sum_ua = (i_lna + i_mix_i + i_mix_q + i_dac_i + i_dac_q + i_cmp_i + i_cmp_q)*1e6
let op_lna_ua = i_lna*1e6
let op_cmp_q_ua = i_cmp_q*1e6
print op_lna_ua op_cmp_q_ua op_sum_ua idd_ua

* ------------------------------------------------------------------------
* 1 us supply ramp
* ------------------------------------------------------------------------

tran 10n 20u 0 20n
let i_lna   = i(vsense_lna)
let i_mix_i = i(vsense_mix_i)
let i_mix_q = i(vsense_mix_q)
let i_dac_i = i(vsense_dac_i)
let i_dac_q = i(vsense_dac_q)
let i_cmp_i = i(vsense_cmp_i)
let i_cmp_q = i(vsense_cmp_q)
wrdata ramp_1us.dat vdd i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

* worst relative error of the seven outputs
let e = abs(i_lna/op1.i_lna - 1)
let x = abs(i_mix_i/op1.i_mix_i - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_mix_q/op1.i_mix_q - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_dac_i/op1.i_dac_i - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_dac_q/op1.i_dac_q - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_cmp_i/op1.i_cmp_i - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_cmp_q/op1.i_cmp_q - 1)
let e = (e + x + abs(e - x))/2

* A run that never settles reads as the full window after 1.14 V.
let t_supply = vecmin(time + (vdd lt 1.1399))
let t_outside = vecmax(time*(e gt 0.01))
let settle_peek_1us = (t_outside - t_supply)*1e6
let settle_peek_1us = (settle_peek_1us + abs(settle_peek_1us))/2
let error_end_1us = e[length(e)-1]
print settle_peek_1us error_end_1us

* ------------------------------------------------------------------------
* 100 us supply ramp
* ------------------------------------------------------------------------

alterparam t_ramp = 100u
reset
tran 50n 120u 0 100n
let i_lna   = i(vsense_lna)
let i_mix_i = i(vsense_mix_i)
let i_mix_q = i(vsense_mix_q)
let i_dac_i = i(vsense_dac_i)
let i_dac_q = i(vsense_dac_q)
let i_cmp_i = i(vsense_cmp_i)
let i_cmp_q = i(vsense_cmp_q)
wrdata ramp_100us.dat vdd i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q

let e = abs(i_lna/op1.i_lna - 1)
let x = abs(i_mix_i/op1.i_mix_i - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_mix_q/op1.i_mix_q - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_dac_i/op1.i_dac_i - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_dac_q/op1.i_dac_q - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_cmp_i/op1.i_cmp_i - 1)
let e = (e + x + abs(e - x))/2
let x = abs(i_cmp_q/op1.i_cmp_q - 1)
let e = (e + x + abs(e - x))/2

let t_supply = vecmin(time + (vdd lt 1.1399))
let t_outside = vecmax(time*(e gt 0.01))
let settle_peek_100us = (t_outside - t_supply)*1e6
let settle_peek_100us = (settle_peek_100us + abs(settle_peek_100us))/2
let error_end_100us = e[length(e)-1]
print settle_peek_100us error_end_100us

* CPU time of the run
shell sh $ROOT/scripts/cpu_seconds.sh cpu_seconds.txt
.endc
.end
