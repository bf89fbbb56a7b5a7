Fatrix offset calibration testbench with large offsets of both signs
* ------------------------------------------------------------------------
* calib_span.spice   Offset trim from about +50 mV on I and -50 mV on Q
* ------------------------------------------------------------------------
* Mismatch alone gives only a few mV, so the search ends next to
* mid-scale. A kit resistor from vdd to one output of each channel, a
* source impedance outside the IP, offsets that channel by about 50 mV:
* the positive output of I (+51 mV at tt, +47 mV at ss_hot) and the
* negative output of Q (-48 mV at tt, -44 mV at ss_hot). The offset
* scales with the load drop, as the step does. Both searches must then
* decide the upper bits and the major carry, one from each side.

.include common.spice
.include ../ip/fatrix.spice
.include receiver.spice

* Reset is released 10 ns ahead of the first rising clock edge, 30 ns
* after the offset window before trim opens, so no clock edge falls in
* the window.
.param t_release = 90n
.param v_start   = {vdd}
.param t_ramp    = 1n

XRoff_i  vdd  bb_ip  0  rppd  w=1u  l=38u  b=0    $ about 10 kohm
XRoff_q  vdd  bb_qn  0  rppd  w=1u  l=38u  b=0    $ about 10 kohm

.include trim_run.spice

.end
