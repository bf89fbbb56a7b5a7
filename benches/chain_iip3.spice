Fatrix chain two-tone testbench
* ------------------------------------------------------------------------
* chain_iip3.spice   Two-tone IIP3 of the whole chain, one level a run
* ------------------------------------------------------------------------

.include common.spice
.include ../ip/fatrix.spice

.param tone = 8m
.param f_lo = 2.178e9

VDD      vdd  0  {vdd}

* ------------------------------------------------------------------------
* Two tones at 2.184 and 2.186 GHz from one 50 ohm port
* ------------------------------------------------------------------------
* tone is the EMF peak of each tone. With the LO at 2.178 GHz the IF tones
* fall at 6 and 8 MHz and the IM3 products at 4 and 10 MHz. Every signal
* repeats each 0.5 us, so in a 1 us window the odd 1 MHz bins hold only
* what has not settled and the numerical noise.

Vone     emf_one  0        sin(0 {tone} 2.184e9)
Vtwo     emf      emf_one  sin(0 {tone} 2.186e9)
Rport    emf      board    50  temp=16.85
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

.options method=gear reltol=1e-5

* KLU solver
.options klu

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------
* 300 ns of settling for the LNA gate bias (tau 0.16 us), then 1 us with
* a maximum step of T_LO/64. An .op at the default tolerance gives the
* transient's operating point its starting guess.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3
op
option reltol=1e-5
save emf bb_ip bb_in bb_qp bb_qn
tran 7.17p 1300n 299n 7.17p
let vbb_i = v(bb_ip) - v(bb_in)
let vbb_q = v(bb_qp) - v(bb_qn)
wrdata iip3.dat emf vbb_i vbb_q
setplot new
let index    = 0
let f_lo     = 2.178e9
let f_one    = 2.184e9
let f_two    = 2.186e9
let t_window = 1u
wrdata params.dat f_lo f_one f_two t_window
.endc

.end
