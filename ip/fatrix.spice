* ------------------------------------------------------------------------
* fatrix.spice   Fatrix receiver top level
* ------------------------------------------------------------------------

.subckt fatrix rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn clk
+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+ search cmp_i cmp_q vdd vss

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

Xbias    ib_lna ib_mix_i ib_mix_q ib_dac_i ib_dac_q ib_cmp_i ib_cmp_q vdd vss  bias

* ------------------------------------------------------------------------
* LNA and tank
* ------------------------------------------------------------------------
* out and fb are joined here at the tank node, so the loop bench can open
* the loop between them without an element inside the LNA.

Xtank    vdd tank                                       tank_inductor
Xlna     rf_in tank tank mute ib_lna vdd vss            lna

* ------------------------------------------------------------------------
* Mixers
* ------------------------------------------------------------------------

Xmix_i   tank lo_ip lo_in bb_ip bb_in ib_mix_i vdd vss  mixer
Xmix_q   tank lo_qp lo_qn bb_qp bb_qn ib_mix_q vdd vss  mixer

* ------------------------------------------------------------------------
* Trim DACs and comparators
* ------------------------------------------------------------------------

Xdac_i   trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 half_i bb_ip bb_in ib_dac_i vdd vss  trim_dac
Xdac_q   trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 half_q bb_qp bb_qn ib_dac_q vdd vss  trim_dac

Xcmp_i   bb_ip bb_in strobe half_i decide_i ib_cmp_i vdd vss   comparator
Xcmp_q   bb_qp bb_qn strobe half_q decide_q ib_cmp_q vdd vss   comparator

* ------------------------------------------------------------------------
* Logic interface, kit standard cells
* ------------------------------------------------------------------------
* Every logic input is rebuffered on the analog supply, so the DAC
* switches and the mute see clean rail-to-rail edges.

Xbuf_i4  trim_i4 code_i4 vdd vss  sg13g2_buf_1
Xbuf_i3  trim_i3 code_i3 vdd vss  sg13g2_buf_1
Xbuf_i2  trim_i2 code_i2 vdd vss  sg13g2_buf_1
Xbuf_i1  trim_i1 code_i1 vdd vss  sg13g2_buf_1
Xbuf_i0  trim_i0 code_i0 vdd vss  sg13g2_buf_1
Xbuf_q4  trim_q4 code_q4 vdd vss  sg13g2_buf_1
Xbuf_q3  trim_q3 code_q3 vdd vss  sg13g2_buf_1
Xbuf_q2  trim_q2 code_q2 vdd vss  sg13g2_buf_1
Xbuf_q1  trim_q1 code_q1 vdd vss  sg13g2_buf_1
Xbuf_q0  trim_q0 code_q0 vdd vss  sg13g2_buf_1
Xbuf_hi  half_i  search  vdd vss  sg13g2_buf_1
Xbuf_hq  half_q  search  vdd vss  sg13g2_buf_1
Xbuf_mut mute    search  vdd vss  sg13g2_buf_1
Xbuf_clk strobe  clk     vdd vss  sg13g2_buf_2
Xbuf_ci  cmp_i   decide_i vdd vss sg13g2_buf_1
Xbuf_cq  cmp_q   decide_q vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------
* Tank to the two mixers, about 150 um of Metal5 each way.

Xw_tank  tank vss  cap_cmim w=4u l=4u

.ends fatrix
