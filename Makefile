# ------------------------------------------------------------------------
# Makefile   Build, simulation and test targets of Fatrix
# ------------------------------------------------------------------------

CONFIG         := signoff/fatrix.toml
CORNERS        := tt,ss_cold,ss_hot,ff_cold
SEED           ?= 7
JOBS           ?= 8
DRIFT_SAMPLES  ?= 5
SPREAD_SAMPLES ?= 30

.PHONY: all typ calib iip3 ramp drift spread core plot test signoff clean
all: build/cosim/calib_fsm_cosim.so gds

include rtl/rtl.mk
include layout/layout.mk

# ------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------

typ: all
	signoff sim $(CONFIG) receive --corner tt

# The mismatch draw SEED: five samples a corner, as the residual row
calib: all
	signoff sim $(CONFIG) calib --corner $(CORNERS) --seed $(SEED)

# Mixer two-tone power sweep, 8 to 64 mV of EMF a tone, at the cold
# corners; recorded outside CI
iip3: all
	signoff sim benches/records.toml mixer_iip3 --corner ss_cold,ff_cold --at tone=0.008,0.016,0.032,0.064

# The whole receiver from a supply ramp, reset released by the trim
# procedure's rule; about 65 minutes on one core, recorded outside CI
ramp: all
	signoff sim benches/records.toml supply_ramp --corner tt

# Trim at ss_cold, then the codes held at ss_hot on the same mismatch
# draw; recorded outside CI. The summary runs even when a row is missed.
drift: all
	signoff sim benches/records.toml calib_drift --corner ss_cold --samples $(DRIFT_SAMPLES) -j $(JOBS) --out build/signoff/drift; \
	status=$$?; \
	tclsh scripts/samples.tcl build/signoff/drift/spec/calib_drift residual_cold_mv residual_hot_mv drift_mv \
	    offset_before_i_mv offset_before_q_mv && exit $$status

# The calibration with 30 mismatch samples at ss_hot; recorded outside CI
spread: all
	signoff sim $(CONFIG) calib --corner ss_hot --samples $(SPREAD_SAMPLES) -j $(JOBS) --out build/signoff/spread; \
	status=$$?; \
	tclsh scripts/samples.tcl build/signoff/spread/spec/calib residual_mv offset_before_i_mv offset_before_q_mv \
	    settle_cycles && exit $$status

# ------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------
# Each drawn cell has its own configuration signoff/CELL.toml.

core: gds
	for cell in $(CORE_CELLS); do signoff run signoff/$$cell.toml || exit 1; done

# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------

test: all
	bash tests/run.sh

# Every configuration but the locked limits, as tests/run.sh does
signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
