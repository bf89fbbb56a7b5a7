Fatrix offset calibration testbench with a large negative offset
* ------------------------------------------------------------------------
* calib_span_low.spice   Offset trim with about -50 mV on both channels
* ------------------------------------------------------------------------
* Mismatch alone gives only a few mV, so the search ends next to
* mid-scale. A kit resistor from vdd to the negative output of each
* channel, a source impedance outside the IP, offsets the output by
* about -48 mV at tt and -44 mV at ss_hot. The offset scales with the
* load drop, as the step does. The search must then decide the upper
* bits and the major carry.

.include common.spice
.include ../ip/fatrix.spice
.include receiver.spice

* Reset is released 10 ns ahead of the first rising clock edge, 30 ns
* after the offset window before trim opens, so no clock edge falls in
* the window.
.param t_release = 90n
.param v_start   = {vdd}
.param t_ramp    = 1n

XRoff_i  vdd  bb_in  0  rppd  w=1u  l=38u  b=0    $ about 10 kohm
XRoff_q  vdd  bb_qn  0  rppd  w=1u  l=38u  b=0    $ about 10 kohm

.include trim_run.spice

.end
