Fatrix LNA feedback loop return ratio
* ------------------------------------------------------------------------
* lna_loop.spice   Return ratio of the LNA shunt feedback
* ------------------------------------------------------------------------

.include common.spice
.include ../ip/bias.spice
.include ../ip/mixer.spice

VDD     vdd  0  {vdd}
Vmute   mute 0  dc 0

* ------------------------------------------------------------------------
* Source, package and LNA
* ------------------------------------------------------------------------

Xsrc    board  0  rf_source  acmag=0
Xpkg    board  pad  vdd  0  qfn_package
Xlna    pad  tank  fb  mute  ib_lna  vdd  0  lna
Xtank   vdd  tank  tank_inductor

* ------------------------------------------------------------------------
* Loop probe between out and fb
* ------------------------------------------------------------------------
* The voltage probe has its positive side on fb, and the current is
* injected on the out side.

Vprobe  fb   tank  dc 0  ac 1
Iprobe  0    tank  dc 0  ac 0

* ------------------------------------------------------------------------
* Mixer load, LO held at DC
* ------------------------------------------------------------------------

Xmix_i  tank  vdd  0  bb_ip  bb_in  ib_mix_i  vdd  0  mixer
Xmix_q  tank  vdd  0  bb_qp  bb_qn  ib_mix_q  vdd  0  mixer
Xload_i bb_ip  bb_in  0  channel_load
Xload_q bb_qp  bb_qn  0  channel_load

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

Xbias   ib_lna  ib_mix_i  ib_mix_q  ib_dac_i  ib_dac_q  ib_cmp_i  ib_cmp_q  vdd  0  bias
XMdac_i ib_dac_i  ib_dac_i  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMdac_q ib_dac_q  ib_dac_q  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMcmp_i ib_cmp_i  ib_cmp_i  0  0  sg13_lv_nmos  w=2u  l=0.5u
XMcmp_q ib_cmp_q  ib_cmp_q  0  0  sg13_lv_nmos  w=2u  l=0.5u

.control
set num_threads=1
op

* Voltage injection
ac dec 100 10Meg 30G
let v_out = v(tank)
let v_fb = v(fb)

* Current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 10Meg 30G
let i_probe = i(vprobe)

* Double-injection return ratio, closed loop gain 1/(1 + T)
let t_voltage = -ac1.v_out / ac1.v_fb
let t_current = -(i_probe + 1) / i_probe
let t = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)

let t_peak_mag = vecmax(mag(t))
let min_one_plus_t = vecmin(mag(1 + t))
let half_min = min_one_plus_t / 2
let margin_peek_deg = 2 * atan(half_min / sqrt(1 - half_min^2)) * 180 / pi
print t_peak_mag min_one_plus_t margin_peek_deg

let t_real = real(t)
let t_imag = imag(t)
meas ac t_res_real find t_real at=2.185e9
meas ac t_res_imag find t_imag at=2.185e9

set wr_singlescale
set wr_vecnames
wrdata loop.dat t
.endc

.end
