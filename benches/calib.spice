Fatrix offset calibration testbench
* ------------------------------------------------------------------------
* calib.spice   Offset trim of the whole receiver, RF quiet
* ------------------------------------------------------------------------

.include common.spice
.include ../ip/fatrix.spice
.include receiver.spice

* Reset is released 10 ns ahead of the first rising clock edge, 30 ns
* after the offset window before trim opens, so no clock edge falls in
* the window.
.param t_release = 90n
.param v_start   = {vdd}
.param t_ramp    = 1n

.include trim_run.spice

.end
