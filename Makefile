# ------------------------------------------------------------------------
# Makefile   Build, simulation and test targets of Fatrix
# ------------------------------------------------------------------------

CONFIG         := signoff/fatrix.toml
CORNERS        := tt,ss_cold,ss_hot,ff_cold
SEED           ?= 7
JOBS           ?= 8
DRIFT_SAMPLES  ?= 5
SPREAD_SAMPLES ?= 30

.PHONY: all typ calib model iip3 chain-iip3 diagnosis lna_iip3 ramp drift spread crossings datasheet logic logic-sim logic-flow core plot test signoff clean
all: build/cosim/calib_fsm_cosim.so gds merged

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

# The chain model at the four corners: block runs, fit, transistor chain
# at -40 and -20 dBm, and the model's figures
model: all
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 2

# Mixer two-tone sweep at every corner, levels 6 dB apart, then the IIP3
# of each corner from the first pair of levels that meets the definition
IIP3_LEVELS ?= 0.008,0.016,0.032
iip3: all
	signoff sim benches/records.toml mixer_iip3 --corner $(CORNERS) --at tone=$(IIP3_LEVELS) -j 3 --out build/records/iip3
	tclsh scripts/post.tcl iip3_sweep build/records/iip3/spec/mixer_iip3

# Two-tone run of the whole chain at the cold corners, three levels 6 dB
# apart; the IIP3 comes from the highest pair that meets the definition
CHAIN_LEVELS ?= 0.004,0.008,0.016
chain-iip3: all
	signoff sim benches/records.toml chain_iip3 --corner ss_cold,ff_cold --at tone=$(CHAIN_LEVELS) -j 6 --out build/records/chain_iip3
	tclsh scripts/post.tcl iip3_sweep build/records/chain_iip3/spec/chain_iip3

# Where the mixer's IM3 arises, at ss_cold and two levels
diagnosis: all
	signoff sim benches/records.toml mixer_diagnosis --corner ss_cold --at tone=0.016,0.032 -j 2 --out build/records/diagnosis

# LNA two-tone runs, four levels 6 dB apart in one run, and the same
# levels 3 dB higher; recorded outside CI
lna_iip3: all
	signoff sim benches/records.toml lna_iip3 --corner $(CORNERS) --at scale=1,1.4125 -j 2

# Each block's short bench at the crossings of process, passives, supply
# and temperature that the corners leave out; recorded outside CI
CROSSINGS       := ff_bcs_hot_low,ff_bcs_hot_high,ss_bcs_cold_low,ss_bcs_cold_high,ss_bcs_hot_low,ss_bcs_hot_high,ff_wcs_cold_low,ff_wcs_cold_high,ff_wcs_hot_low,ff_wcs_hot_high
CROSSING_BENCHES := startup input_match lna_noise lna_loop lna_mute dac_transfer chain_gain mixer_bias mixer_cm_loop
crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/records/crossings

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
# Calibration logic
# ------------------------------------------------------------------------

logic: logic-sim logic-flow

# Self-checking bench around the chain model and the reset test, in Icarus
logic-sim:
	tclsh model/logic_sim.tcl

# Yosys and the stock OpenROAD flow in build/flow, then slow and fast
# timing with a 5% derate
logic-flow:
	tclsh flow/run.tcl

# ------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------
# The runs behind the datasheet's plots, then the plots themselves. The
# PNG files are committed; the runs stay in build/datasheet.

# The linearity plot also reads the chain's two-tone run (make chain-iip3).

DATASHEET_PLOTS := doc/datasheet_rf.png doc/datasheet_dac.png doc/datasheet_calib.png doc/datasheet_linearity.png

datasheet: all
	signoff sim benches/datasheet.toml datasheet_rf --corner tt --at lbond=1.8e-9,2.3e-9,2.8e-9 --out build/datasheet/rf
	signoff sim signoff/fatrix.toml dac_transfer --corner $(CORNERS) --samples 0 -j 4 --out build/datasheet/dac
	signoff sim signoff/fatrix.toml calib --corner tt --samples 0 --out build/datasheet/calib
	signoff sim signoff/fatrix.toml model --corner $(CORNERS) -j 2 --out build/datasheet/model
	gnuplot -e "runs='build/datasheet/rf/spec/datasheet_rf'" doc/plots/rf.gp
	gnuplot -e "runs='build/datasheet/dac/spec/dac_transfer'" doc/plots/dac.gp
	gnuplot -e "run='build/datasheet/calib/spec/calib/tt'" doc/plots/calib.gp
	gnuplot -e "chain='build/records/chain_iip3/spec/chain_iip3'; blocks='build/datasheet/model/spec/model'" doc/plots/linearity.gp

# ------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------
# Each drawn cell has its own configuration signoff/CELL.toml.

core: gds
	for cell in $(CORE_CELLS); do signoff run signoff/$$cell.toml || exit 1; done

plot: $(CORE_CELLS:%=doc/%_layout.png)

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
