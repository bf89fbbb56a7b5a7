# ------------------------------------------------------------------------
# rtl.mk   Build rules of the calibration logic
# ------------------------------------------------------------------------

CALIB_MAKEFILE := $(lastword $(MAKEFILE_LIST))

RTL_DIR    ?= rtl
COSIM_DIR  ?= build/cosim
NGSPICE    ?= ngspice

CALIB_SOURCES    := $(RTL_DIR)/calib_fsm.sv $(RTL_DIR)/calib_fsm_cosim.sv
CALIB_COSIM_LIB  := $(COSIM_DIR)/calib_fsm_cosim.so
CALIB_COSIM_WORK := $(COSIM_DIR)/calib_fsm_cosim.work

# ------------------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------------------
# vlnggen names its library after the first source ending in .v, so with
# only .sv sources it writes ".so". It is built in a folder of its own and
# renamed.

.PHONY: cosim
cosim: $(CALIB_COSIM_LIB)

$(CALIB_COSIM_LIB): $(CALIB_SOURCES) $(CALIB_MAKEFILE)
	rm -rf $(CALIB_COSIM_WORK)
	mkdir -p $(CALIB_COSIM_WORK)
	cd $(CALIB_COSIM_WORK) && $(NGSPICE) -- vlnggen --x-initial-edge --top-module calib_fsm_cosim $(abspath $(CALIB_SOURCES))
	mv $(CALIB_COSIM_WORK)/.so $@
