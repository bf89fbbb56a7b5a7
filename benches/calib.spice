Fatrix offset calibration testbench
* ------------------------------------------------------------------------
* calib.spice   Offset trim of the whole receiver, RF quiet
* ------------------------------------------------------------------------

.include common.spice
.include ../ip/fatrix.spice
.include receiver.spice

* Reset is released 10 ns ahead of the second rising clock edge, 60 ns
* after the offset window before trim opens. Some mismatch samples still
* settle from the operating point, where the LO stands still, by 2 mV
* with a time constant of about 22 ns at 60 ns.
.param t_release = 190n
.param v_start   = {vdd}
.param t_ramp    = 1n

.include trim_run.spice

.end
