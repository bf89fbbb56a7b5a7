Fatrix chain noise testbench
* ------------------------------------------------------------------------
* chain_noise.spice   Whole-chain noise with the LO frozen
* ------------------------------------------------------------------------
* The switches are held with lo_p high, so .noise sees the chain as a
* linear amplifier. This is an estimate, and a poor one: it leaves out the
* 2/pi conversion loss of the switching quad and the noise folded from the
* LO harmonics, and it refers the baseband noise through the gain at RF to
* the baseband nodes, which the IF capacitors and the channel load short
* at 2.2 GHz. The 12 to 18 dB that it gave in the sign-off runs so far is
* therefore no figure of the switching chain. The stretch row waits for a
* better method.

.include common.spice
.include ../ip/fatrix.spice

VDD      vdd  0  {vdd}

* ------------------------------------------------------------------------
* Source, package and frozen LO
* ------------------------------------------------------------------------

Xsrc     board 0  rf_source acmag=1
Xpkg     board pad vdd 0  qfn_package
Vlo_ip   lo_ip  0  {vdd}
Vlo_in   lo_in  0  0
Vlo_qp   lo_qp  0  {vdd}
Vlo_qn   lo_qn  0  0
Vclk     clk    0  0

* ------------------------------------------------------------------------
* Receiver at mid-scale trim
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(bb_ip,bb_in) v.xsrc.vemf lin 7 2.17G 2.20G
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
