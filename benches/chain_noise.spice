Fatrix chain noise estimate, noise runs with the LO frozen
* ------------------------------------------------------------------------
* chain_noise.spice   Tank and baseband noise, LO frozen
* ------------------------------------------------------------------------
* The chain noise figure is an estimate, built from block runs and
* stated as one. This deck gives the noise parts, and
* chain_noise_gain.spice the conversion gain CG from the tank to the I
* outputs. Zero-IF conversion puts both sidebands f_LO +/- 4 MHz on the
* 4 MHz output, so with every density referred to that output and the
* source at 290 K,
*
*   N_source_folded = CG^2 (|H(f_LO - 4M)|^2 + |H(f_LO + 4M)|^2) 4kT 50
*   N_lna_folded    = CG^2 (S_tank(f_LO - 4M)^2 + S_tank(f_LO + 4M)^2)
*   F               = 1 + (N_lna_folded + N_mix_bb) / N_source_folded
*
* with H the gain from the source EMF to the tank, S_tank the tank's
* noise density and N_mix_bb the I outputs' own noise at 4 MHz. Noise
* folded from the LO harmonics is not counted. With the LO frozen, the
* mixer's baseband noise also holds what the switching would move to
* f_LO +/- 4 MHz, such as the gate feed resistors' noise at 4 MHz.

.include common.spice
.include ../ip/fatrix.spice

VDD      vdd  0  {vdd}

* ------------------------------------------------------------------------
* Source, package and frozen LO
* ------------------------------------------------------------------------
* lo_ip and lo_qp at vdd hold one switch of each pair fully on.

Xsrc     board 0  rf_source acmag=1
Xpkg     board pad vdd 0  qfn_package
Vlo_ip   lo_ip  0  {vdd}
Vlo_in   lo_in  0  0
Vlo_qp   lo_qp  0  {vdd}
Vlo_qn   lo_qn  0  0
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* Tank at both sidebands of the 2.181 GHz LO
noise v(xdut.tank) v.xsrc.vemf lin 2 2.177e9 2.185e9
setplot noise1
let s_tank  = onoise_spectrum
let s_input = inoise_spectrum
wrdata tank_noise.dat s_tank s_input

* I outputs at 4 MHz
noise v(bb_ip,bb_in) v.xsrc.vemf lin 1 4e6 4e6
setplot noise3
let s_bb = onoise_spectrum
wrdata bb_noise.dat s_bb
.endc

.end
