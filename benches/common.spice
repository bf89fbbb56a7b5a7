* ------------------------------------------------------------------------
* common.spice   Shared sources, package and loads of the testbenches
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Defaults
* ------------------------------------------------------------------------
* A bench may override these with its own .param lines. The corner's
* parameters and a row's 'at' values are appended last, so they win.

.param lbond   = 2.3n
.param f_lo    = 2.181e9
.param t_lo    = {1/f_lo}
.param f_rf    = 2.185e9
.param t_clk   = 100n

* ------------------------------------------------------------------------
* RF source, 50 ohm port
* ------------------------------------------------------------------------
* The port resistor is noiseless, and the noise measures add the
* source's own 4kTR at 290 K. An instance temperature does not serve:
* ngspice 45 gives such a resistor the noise of that temperature plus
* TNOM, 317 K for temp=16.85. amp is the EMF peak; -40 dBm available is
* 6.325 mV.

.subckt rf_source board vss params: amp=0 freq=2.185e9 delay=0 acmag=0
Vemf   emf  vss  dc 0 ac {acmag} sin(0 {amp} {freq} {delay})
Rport  emf  board  50  noisy=0
.ends rf_source

* ------------------------------------------------------------------------
* QFN package and pad
* ------------------------------------------------------------------------

.subckt qfn_package board pad vdd vss
Clead   board  vss   0.2p
Lbond   board  mid   {lbond}
Rbond   mid    pad   0.5
Cpad    pad    vss   100f
Xesd_h  vdd  pad  vss  diodevdd_2kv
Xesd_l  vdd  pad  vss  diodevss_2kv
.ends qfn_package

* ------------------------------------------------------------------------
* Quadrature LO, four 50 ohm sources, rail to rail
* ------------------------------------------------------------------------
* Each phase is vdd/2 (1 + tanh(4 sin(wt - phase))), which rises in 40 ps
* from 10% to 90%. Pulse sources set a breakpoint at every corner, 16 per
* LO period, and held the whole receiver near 70 steps a period. These
* smooth edges let it run at 40. Q lags I by a quarter period.
* The LO starts an eighth of a period in, so at the .op every switch
* stands hard on or off as in operation. An I mixer whose switches stood
* half on at the .op took over 200 ns at ss_hot to settle from it.

.subckt lo_quadrature lo_ip lo_in lo_qp lo_qn vss
Bip  s_ip  vss  v = {vdd}*0.5*(1 + tanh(4*sin(2*pi*{f_lo}*time + pi/4)))
Bin  s_in  vss  v = {vdd}*0.5*(1 + tanh(4*sin(2*pi*{f_lo}*time + pi/4 - pi)))
Bqp  s_qp  vss  v = {vdd}*0.5*(1 + tanh(4*sin(2*pi*{f_lo}*time + pi/4 - pi/2)))
Bqn  s_qn  vss  v = {vdd}*0.5*(1 + tanh(4*sin(2*pi*{f_lo}*time + pi/4 - 3*pi/2)))
Rip  s_ip  lo_ip  50
Rin  s_in  lo_in  50
Rqp  s_qp  lo_qp  50
Rqn  s_qn  lo_qn  50
.ends lo_quadrature

* ------------------------------------------------------------------------
* 10 MHz calibration clock
* ------------------------------------------------------------------------
* First rising edge after one whole period. The outputs settle at
* mid-scale before it, so the offset before trim can be read in reset and
* reset released just ahead of the edge.

.subckt clock_source clk vdd vss
Vclk  sclk  vss  pulse(0 {vdd} {t_clk-0.5n} 1n 1n {t_clk/2-1n} {t_clk})
Rclk  sclk  clk_pin  50
Xbuf  clk  clk_pin  vdd  vss  sg13g2_buf_4
.ends clock_source

* ------------------------------------------------------------------------
* Channel filter input load
* ------------------------------------------------------------------------

.subckt channel_load p n vss
Cp    p  vss  2p
Cn    n  vss  2p
Rpn   p  n    20k
.ends channel_load

* ------------------------------------------------------------------------
* Calibration logic in d_cosim
* ------------------------------------------------------------------------
* The wrapper takes one input vector and gives one output vector. The
* first node of each list is the vector's highest bit.

.subckt calib_logic clk rst_n start cmp_i cmp_q
+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0 search done
Ain   [clk rst_n start cmp_i cmp_q] [clk_d rst_d start_d cmp_i_d cmp_q_d]  logic_in
Afsm  [clk_d rst_d start_d cmp_i_d cmp_q_d]
+     [ci4 ci3 ci2 ci1 ci0 cq4 cq3 cq2 cq1 cq0 search_d done_d] null  calib_fsm_model
Aout  [ci4 ci3 ci2 ci1 ci0 cq4 cq3 cq2 cq1 cq0 search_d done_d]
+     [code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0 search done]  logic_out
.model logic_in  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model calib_fsm_model d_cosim simulation="$ROOT/build/cosim/calib_fsm_cosim.so"
.ends calib_logic
