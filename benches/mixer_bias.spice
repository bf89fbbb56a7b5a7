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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_gp_vds  = @n.xdut.xmix_i.xmgp.nsg13_lv_nmos[vds]
let i_gp_vdss = @n.xdut.xmix_i.xmgp.nsg13_lv_nmos[vdss]
let i_gp_ids  = @n.xdut.xmix_i.xmgp.nsg13_lv_nmos[ids]
let i_gn_vds  = @n.xdut.xmix_i.xmgn.nsg13_lv_nmos[vds]
let i_gn_vdss = @n.xdut.xmix_i.xmgn.nsg13_lv_nmos[vdss]
let i_gn_ids  = @n.xdut.xmix_i.xmgn.nsg13_lv_nmos[ids]
let i_s1_ids  = @n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids]
let i_s2_ids  = @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids]
let i_s3_ids  = @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids]
let i_s4_ids  = @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids]
let q_gp_vds  = @n.xdut.xmix_q.xmgp.nsg13_lv_nmos[vds]
let q_gp_vdss = @n.xdut.xmix_q.xmgp.nsg13_lv_nmos[vdss]
let q_gp_ids  = @n.xdut.xmix_q.xmgp.nsg13_lv_nmos[ids]
let q_gn_vds  = @n.xdut.xmix_q.xmgn.nsg13_lv_nmos[vds]
let q_gn_vdss = @n.xdut.xmix_q.xmgn.nsg13_lv_nmos[vdss]
let q_gn_ids  = @n.xdut.xmix_q.xmgn.nsg13_lv_nmos[ids]
let q_s1_ids  = @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids]
let q_s2_ids  = @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids]
let q_s3_ids  = @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids]
let q_s4_ids  = @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids]
wrdata bias.dat i_gp_vds i_gp_vdss i_gp_ids i_gn_vds i_gn_vdss i_gn_ids i_s1_ids i_s2_ids i_s3_ids i_s4_ids
+ q_gp_vds q_gp_vdss q_gp_ids q_gn_vds q_gn_vdss q_gn_ids q_s1_ids q_s2_ids q_s3_ids q_s4_ids
.endc

.end
