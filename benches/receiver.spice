* ------------------------------------------------------------------------
* receiver.spice   Whole-receiver harness of the transient benches
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------
* The bench clock buffer has its own source, so the supply current of the
* IP is read from VDD alone.

* VDD ramps from v_start to vdd in t_ramp; a deck that starts powered sets
* v_start = vdd. The .op always sees vdd.
VDD      vdd     0  dc {vdd} pwl(0 {v_start} {t_ramp} {vdd})
Vbench   vbench  0  {vdd}

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

Xpkg     board pad vdd 0                  qfn_package
Xlo      lo_ip lo_in lo_qp lo_qn 0        lo_quadrature
Xclk     clk vbench 0                     clock_source
Vrst     rst_n  0  pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
Vstart   start  0  0

* ------------------------------------------------------------------------
* Logic and receiver
* ------------------------------------------------------------------------

Xlogic   clk rst_n start cmp_i cmp_q
+        code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0 search done
+        calib_logic
Xdut     pad lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn clk
+        code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+        search cmp_i cmp_q vdd 0
+        fatrix
Xload_i  bb_ip bb_in 0                    channel_load
Xload_q  bb_qp bb_qn 0                    channel_load
