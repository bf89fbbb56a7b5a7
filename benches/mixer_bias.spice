Fatrix mixer operating point testbench
* ------------------------------------------------------------------------
* mixer_bias.spice   Pair saturation and switch current of both mixers
* ------------------------------------------------------------------------
* The LO is held with lo_p high, so each switch source sits one V_GS below
* vdd. With the LO running its mean lies about 30 mV lower.

.include common.spice
.include ../ip/fatrix.spice

VDD      vdd  0  {vdd}

Xsrc     board 0  rf_source
Xpkg     board pad vdd 0  qfn_package
Vlo_ip   lo_ip  0  {vdd}
Vlo_in   lo_in  0  0
Vlo_qp   lo_qp  0  {vdd}
Vlo_qn   lo_qn  0  0
Vclk     clk    0  0

Vcode4   code4  0  {vdd}
Vcode0   code0  0  0
Vsearch  search 0  0
Xdut     pad lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn clk
+        code4 code0 code0 code0 code0 code4 code0 code0 code0 code0
+        search cmp_i cmp_q vdd 0
+        fatrix
Xload_i  bb_ip bb_in 0  channel_load
Xload_q  bb_qp bb_qn 0  channel_load

* ------------------------------------------------------------------------
* Replica probes
* ------------------------------------------------------------------------
* The drawn mixer's devices are split into rows and renamed by the
* extraction, so its gm and switch devices cannot be probed by name.
* Each is copied here outside the IP, its terminals driven by voltage
* followers from the mixer's own nets, so the copy sits at the same bias
* and loads nothing. A gm copy of one unit gives vds and vdsat, and a
* switch copy of all 40 units gives the current of that switch.

.subckt gm_replica drain gate source
Ed   d  0  drain  0  1
Eg   g  0  gate   0  1
Es   s  0  source 0  1
XM   d  g  s  0  sg13_lv_nmos  w=1.4u  l=0.25u  rfmode=1
.ends gm_replica

.subckt switch_replica drain gate source
Ed   d  0  drain  0  1
Eg   g  0  gate   0  1
Es   s  0  source 0  1
XM   d  g  s  0  sg13_lv_nmos  w=1u  l=0.13u  m=40
.ends switch_replica

Xi_gp   xdut.xmix_i.sw_p  xdut.xmix_i.gate_p  xdut.xmix_i.src_p  gm_replica
Xi_gn   xdut.xmix_i.sw_n  xdut.xmix_i.gate_n  xdut.xmix_i.src_n  gm_replica
Xi_s1   bb_in             lo_ip               xdut.xmix_i.sw_p   switch_replica
Xi_s2   bb_ip             lo_in               xdut.xmix_i.sw_p   switch_replica
Xi_s3   bb_ip             lo_ip               xdut.xmix_i.sw_n   switch_replica
Xi_s4   bb_in             lo_in               xdut.xmix_i.sw_n   switch_replica
Xq_gp   xdut.xmix_q.sw_p  xdut.xmix_q.gate_p  xdut.xmix_q.src_p  gm_replica
Xq_gn   xdut.xmix_q.sw_n  xdut.xmix_q.gate_n  xdut.xmix_q.src_n  gm_replica
Xq_s1   bb_qn             lo_qp               xdut.xmix_q.sw_p   switch_replica
Xq_s2   bb_qp             lo_qn               xdut.xmix_q.sw_p   switch_replica
Xq_s3   bb_qp             lo_qp               xdut.xmix_q.sw_n   switch_replica
Xq_s4   bb_qn             lo_qn               xdut.xmix_q.sw_n   switch_replica

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_gp_vds  = @n.xi_gp.xm.nsg13_lv_nmos[vds]
let i_gp_vdss = @n.xi_gp.xm.nsg13_lv_nmos[vdss]
let i_gp_ids  = @n.xi_gp.xm.nsg13_lv_nmos[ids]
let i_gn_vds  = @n.xi_gn.xm.nsg13_lv_nmos[vds]
let i_gn_vdss = @n.xi_gn.xm.nsg13_lv_nmos[vdss]
let i_gn_ids  = @n.xi_gn.xm.nsg13_lv_nmos[ids]
let i_s1_ids  = @n.xi_s1.xm.nsg13_lv_nmos[ids]
let i_s2_ids  = @n.xi_s2.xm.nsg13_lv_nmos[ids]
let i_s3_ids  = @n.xi_s3.xm.nsg13_lv_nmos[ids]
let i_s4_ids  = @n.xi_s4.xm.nsg13_lv_nmos[ids]
let q_gp_vds  = @n.xq_gp.xm.nsg13_lv_nmos[vds]
let q_gp_vdss = @n.xq_gp.xm.nsg13_lv_nmos[vdss]
let q_gp_ids  = @n.xq_gp.xm.nsg13_lv_nmos[ids]
let q_gn_vds  = @n.xq_gn.xm.nsg13_lv_nmos[vds]
let q_gn_vdss = @n.xq_gn.xm.nsg13_lv_nmos[vdss]
let q_gn_ids  = @n.xq_gn.xm.nsg13_lv_nmos[ids]
let q_s1_ids  = @n.xq_s1.xm.nsg13_lv_nmos[ids]
let q_s2_ids  = @n.xq_s2.xm.nsg13_lv_nmos[ids]
let q_s3_ids  = @n.xq_s3.xm.nsg13_lv_nmos[ids]
let q_s4_ids  = @n.xq_s4.xm.nsg13_lv_nmos[ids]
wrdata bias.dat i_gp_vds i_gp_vdss i_gp_ids i_gn_vds i_gn_vdss i_gn_ids i_s1_ids i_s2_ids i_s3_ids i_s4_ids
+ q_gp_vds q_gp_vdss q_gp_ids q_gn_vds q_gn_vdss q_gn_ids q_s1_ids q_s2_ids q_s3_ids q_s4_ids
.endc

.end
