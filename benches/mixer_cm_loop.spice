Fatrix mixer output common-mode loop return ratio
* ------------------------------------------------------------------------
* mixer_cm_loop.spice   Return ratio of the mixer's common-mode loop
* ------------------------------------------------------------------------
* A common-mode current drives both outputs. Its impedance with the loop
* closed is Z_closed = Z_open / (1 + T), so T follows from a second sweep
* with the loop opened: a 1 F capacitor, tied to the sense node from here,
* nulls the amplifier input at AC and leaves the .op as it is.

.include common.spice

VDD      vdd  0  {vdd}
Vlo_p    lo_p 0  {vdd}
Vlo_n    lo_n 0  0

Xbias    ib_lna ib_mix ib_mix_q ib_dac ib_dac_q ib_cmp ib_cmp_q vdd 0  bias
Xmix     vdd lo_p lo_n bb_p bb_n ib_mix vdd 0  mixer
Xdac     vdd 0 0 0 0 0 bb_p bb_n ib_dac vdd 0  trim_dac
Xcmp     bb_p bb_n 0 0 decide ib_cmp vdd 0  comparator
Xload    bb_p bb_n 0  channel_load

XMl_lna   ib_lna   ib_lna   0 0 sg13_lv_nmos w=2u l=0.5u
XMl_mix_q ib_mix_q ib_mix_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_dac_q ib_dac_q ib_dac_q 0 0 sg13_lv_nmos w=2u l=0.5u
XMl_cmp_q ib_cmp_q ib_cmp_q 0 0 sg13_lv_nmos w=2u l=0.5u

* Common-mode drive and the loop break
Ip       0  bb_p  dc 0  ac 0.5
In       0  bb_n  dc 0  ac 0.5
Cbreak   xmix.cm  0  1e-21

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 50 10k 10G
let z_closed = (v(bb_p) + v(bb_n)) / 2
alter cbreak = 1
ac dec 50 10k 10G
let z_open = (v(bb_p) + v(bb_n)) / 2
let t = z_open / ac1.z_closed - 1
wrdata loop.dat t
.endc

.end
