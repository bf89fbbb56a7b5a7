Fatrix trim DAC transfer testbench
* ------------------------------------------------------------------------
* dac_transfer.spice   Trim DAC transfer over all 32 codes
* ------------------------------------------------------------------------
* One mixer with its bias generator, trim DAC and channel filter load. An
* operating point at each code, with search low and high, gives the shape
* of the transfer. A short transient with the LO running, from code 0 to
* code 31, gives its scale: the switches' overlap couples the outputs, so
* the running step is about 5% below the static one at tt.

.include common.spice

VDD      vdd   0  {vdd}

* ------------------------------------------------------------------------
* Mixer, trim DAC and loads
* ------------------------------------------------------------------------
* The mixer takes the Q phases, which sit at the rails at t = 0, so every
* operating point has one switch of each pair on. The rf pin is returned
* to vdd, as the tank inductor holds it.

Xlo      lo_ip lo_in lo_qp lo_qn 0                                      lo_quadrature
Xbias    ib_lna ib_mix ib_mix_q ib_dac ib_dac_q ib_cmp_i ib_cmp_q vdd 0  bias
Xmix     vdd lo_qp lo_qn bb_p bb_n ib_mix vdd 0                         mixer
Xdac     trim4 trim3 trim2 trim1 trim0 half bb_p bb_n ib_dac vdd 0      trim_dac
Xload    bb_p bb_n 0                                                    channel_load

* The unused bias outputs sink into diodes, as their blocks would.
XMl_lna   ib_lna   ib_lna   0 0 sg13_lv_nmos w=2u l=0.5u
XMl_mix_q ib_mix_q ib_mix_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_dac_q ib_dac_q ib_dac_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_cmp_i ib_cmp_i ib_cmp_i 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_cmp_q ib_cmp_q ib_cmp_q 0 0 sg13_lv_nmos w=2u l=0.5u

* ------------------------------------------------------------------------
* Code drivers
* ------------------------------------------------------------------------
* Each bit is a DC source, set by the sweep, in series with a step that
* raises it to vdd at 80 ns in the transient and is zero at every
* operating point.

.param t_step = 80n

Vcode4   code4   step4   0
Vcode3   code3   step3   0
Vcode2   code2   step2   0
Vcode1   code1   step1   0
Vcode0   code0   step0   0
Vstep4   step4   0  pwl(0 0 {t_step} 0 {t_step+0.1n} {vdd})
Vstep3   step3   0  pwl(0 0 {t_step} 0 {t_step+0.1n} {vdd})
Vstep2   step2   0  pwl(0 0 {t_step} 0 {t_step+0.1n} {vdd})
Vstep1   step1   0  pwl(0 0 {t_step} 0 {t_step+0.1n} {vdd})
Vstep0   step0   0  pwl(0 0 {t_step} 0 {t_step+0.1n} {vdd})
Vsearch  search  0  0

Xbuf4    trim4  code4   vdd 0  sg13g2_buf_1
Xbuf3    trim3  code3   vdd 0  sg13g2_buf_1
Xbuf2    trim2  code2   vdd 0  sg13g2_buf_1
Xbuf1    trim1  code1   vdd 0  sg13g2_buf_1
Xbuf0    trim0  code0   vdd 0  sg13g2_buf_1
Xbufh    half   search  vdd 0  sg13g2_buf_1

* ------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------
* Every .op makes a new current plot, so the sweep's vectors are created
* in const before the first one and named with their plot after it.


* KLU solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Static sweep, 32 codes with search low, then 32 with it high
let supply     = 0
let codes      = vector(64)
let searches   = vector(64)
let positive   = vector(64)
let negative   = vector(64)
let row        = 0
let row_search = 0
let row_code   = 0
let level      = 0
op
let const.supply = v(vdd)

while const.row < 64
  let const.row_search = floor(const.row / 32)
  let const.row_code = const.row - 32 * const.row_search
  let const.level = const.supply * const.row_search
  alter vsearch dc = $&const.level
  let const.level = const.supply * floor(const.row_code / 16)
  alter vcode4 dc = $&const.level
  let const.level = const.supply * (floor(const.row_code / 8) - 2 * floor(const.row_code / 16))
  alter vcode3 dc = $&const.level
  let const.level = const.supply * (floor(const.row_code / 4) - 2 * floor(const.row_code / 8))
  alter vcode2 dc = $&const.level
  let const.level = const.supply * (floor(const.row_code / 2) - 2 * floor(const.row_code / 4))
  alter vcode1 dc = $&const.level
  let const.level = const.supply * (const.row_code - 2 * floor(const.row_code / 2))
  alter vcode0 dc = $&const.level
  op
  let const.codes[const.row] = const.row_code
  let const.searches[const.row] = const.row_search
  let const.positive[const.row] = v(bb_p)
  let const.negative[const.row] = v(bb_n)
  let const.row = const.row + 1
end

setplot new
let index  = vector(64)
let code   = const.codes
let search = const.searches
let bb_p   = const.positive
let bb_n   = const.negative
wrdata dac.dat code search bb_p bb_n

* Running LO, code 0 then code 31 with search low
alter vsearch dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
save bb_p bb_n
tran 11.46p 150n
wrdata tran.dat bb_p bb_n

setplot new
let index       = 0
let f_lo        = 2.181e9
let t_low_from  = 50n
let t_low_to    = 80n
let t_high_from = 120n
let t_high_to   = 150n
wrdata params.dat f_lo t_low_from t_low_to t_high_from t_high_to
.endc

.end
