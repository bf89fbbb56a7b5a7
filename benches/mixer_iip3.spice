mixer_iip3 two-tone conversion gain and IIP3 of one mixer
* ------------------------------------------------------------------------
* mixer_iip3.spice   Mixer two-tone test with its real loads
* ------------------------------------------------------------------------
.include common.spice

* ------------------------------------------------------------------------
* Supply, bias and LO
* ------------------------------------------------------------------------
* The bias current follows the constant-gm generator, about 0.7x at
* -40 C and 1.4x at 105 C, so the corners see the real tail current.

VDD   vdd  0  {vdd}
.param ib_exp  = 1.5
.param tone    = 50m
Bibm  vdd  ibm  I = 50u*pow((temper+273.15)/300.15, ib_exp)
Xlo   lo_ip lo_in lo_qp lo_qn 0 lo_quadrature

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.186 GHz
* ------------------------------------------------------------------------
* The sources sit on vdd, as the tank node does in the chain.

Xtone1  rf   mid  rf_source  amp={tone} freq=2.184e9
Xtone2  mid  vdd  rf_source  amp={tone} freq=2.186e9

* ------------------------------------------------------------------------
* Mixer and its loads
* ------------------------------------------------------------------------

Xmix   rf lo_ip lo_in bb_p bb_n ibm vdd 0 mixer
Xload  bb_p bb_n 0 channel_load
* The trim DAC (code 10000) and the comparator input are replaced by
* their measured load, 1.3 pF and 24.7 uA per side at tt, to keep the
* run under 10 minutes. Their 90 transistors would triple it.
Cin_p  bb_p  0  1.3p
Cin_n  bb_n  0  1.3p
Bdac_p bb_p  0  I = 24.7u*pow((temper+273.15)/300.15, ib_exp)
Bdac_n bb_n  0  I = 24.7u*pow((temper+273.15)/300.15, ib_exp)

.options method=gear reltol=1e-5

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* The DFT spans exactly 1 us after 60 ns of settling, a whole number of
* periods of every tone, IF product and intermodulation product.
* Input power is referred to 50 ohm at the rf pin, P = A^2 / (2 * 50 ohm),
* with A the tone amplitude measured on the pin. The IM3 products are at
* 1 MHz and 7 MHz, the wanted IF tones at 3 MHz and 5 MHz.

.control
set num_threads=1
save rf bb_p bb_n xmix.gate_p xmix.gate_n
tran 2p 1060n 60n
linearize rf bb_p bb_n xmix.gate_p xmix.gate_n
let t     = time
let vbb   = v(bb_p) - v(bb_n)
let vrf   = v(rf) - mean(v(rf))
let vgate = v(xmix.gate_p) - v(xmix.gate_n)

let c1 = mean(vbb*cos(2*pi*3e6*t))
let s1 = mean(vbb*sin(2*pi*3e6*t))
let c2 = mean(vbb*cos(2*pi*5e6*t))
let s2 = mean(vbb*sin(2*pi*5e6*t))
let c3 = mean(vbb*cos(2*pi*1e6*t))
let s3 = mean(vbb*sin(2*pi*1e6*t))
let c4 = mean(vbb*cos(2*pi*7e6*t))
let s4 = mean(vbb*sin(2*pi*7e6*t))
let a_fund = sqrt(c1^2 + s1^2) + sqrt(c2^2 + s2^2)
let a_im3  = sqrt(c3^2 + s3^2) + sqrt(c4^2 + s4^2)

let cr = mean(vrf*cos(2*pi*2.184e9*t))
let sr = mean(vrf*sin(2*pi*2.184e9*t))
let a_pin = 2*sqrt(cr^2 + sr^2)
let cg = mean(vgate*cos(2*pi*2.184e9*t))
let sg = mean(vgate*sin(2*pi*2.184e9*t))
let a_gate = 2*sqrt(cg^2 + sg^2)

let mixer_gain_db  = 20*log10(a_fund/a_pin)
let a_iip3_pin     = a_pin*sqrt(a_fund/a_im3)
let mixer_iip3_dbm = 10*log10(a_iip3_pin^2/100/1e-3)
let a_iip3_v       = a_gate*sqrt(a_fund/a_im3)
print mixer_gain_db mixer_iip3_dbm a_iip3_v
.endc
.end
