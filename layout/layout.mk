# ------------------------------------------------------------------------
# layout.mk   Build rules of the drawn core
# ------------------------------------------------------------------------

LAYOUT_DIR    ?= layout
GDS_DIR       ?= build/gds
EXTRACTED_DIR ?= build/extracted
MAGIC         ?= magic
PYTHON_EXE    ?= python3
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CORE_CELLS   := lna mixer
CORE_GDS     := $(CORE_CELLS:%=$(GDS_DIR)/%.gds)
MERGED_CELLS := lna mixer
MERGED       := $(MERGED_CELLS:%=$(EXTRACTED_DIR)/%_merged.spice)
REDUCED      := $(MERGED_CELLS:%=$(EXTRACTED_DIR)/%_reduced.spice)

# ------------------------------------------------------------------------
# GDS from the Magic scripts
# ------------------------------------------------------------------------
# Magic writes its .mag files into the working folder, so each cell is
# drawn in a folder of its own. The resistor marker layers are added
# afterwards.

.PHONY: gds
gds: $(CORE_GDS)

$(GDS_DIR)/%.gds: $(LAYOUT_DIR)/%.tcl $(LAYOUT_DIR)/common.tcl $(LAYOUT_DIR)/fix_gds.py
	rm -rf $(GDS_DIR)/$*.work
	mkdir -p $(GDS_DIR)/$*.work
	cd $(GDS_DIR)/$*.work && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) > magic.log 2>&1
	test -s $(GDS_DIR)/$*.work/$*.gds || { tail -n 20 $(GDS_DIR)/$*.work/magic.log; exit 1; }
	$(PYTHON_EXE) $(LAYOUT_DIR)/fix_gds.py $(GDS_DIR)/$*.work/$*.gds
	mv $(GDS_DIR)/$*.work/$*.gds $@

# ------------------------------------------------------------------------
# Extraction with merged fingers
# ------------------------------------------------------------------------
# The extraction with resistance that signoff writes
# (layout/extract.toml), with the fingers of each row merged; its wires
# are reduced below. merge_fingers.py reads the node
# positions from Magic's resistance file in signoff's log folder.

# The mixer's fingers each have a gate node of their own in the poly, so
# its fingers are merged across their gates too. The wiring from the
# ports to each row is kept.
MERGE_FLAGS_mixer := --gates

.PHONY: merged
merged: $(MERGED) $(REDUCED)

$(EXTRACTED_DIR)/%_merged.spice: $(GDS_DIR)/%.gds $(LAYOUT_DIR)/merge_fingers.py $(LAYOUT_DIR)/extract.toml ip/%.spice
	signoff extract $(LAYOUT_DIR)/extract.toml $* --out build/signoff/$*_extract --to $(EXTRACTED_DIR)
	$(PYTHON_EXE) $(LAYOUT_DIR)/merge_fingers.py $(MERGE_FLAGS_$*) $(EXTRACTED_DIR)/$*.spice \
	    build/signoff/$*_extract/cells/$*/rc/flat.res.ext $@

# ------------------------------------------------------------------------
# Wire network reduced
# ------------------------------------------------------------------------
# The benches simulate this netlist (signoff/fatrix.toml, signoff/mixer.toml):
# the merged one with every wire node that is no device terminal, port or
# bare-named piece eliminated by the star-mesh transform, its capacitance
# handed to the nearest neighbour, and the meshes that this leaves thinned
# while no resistance within a net rises by more than 1% and 5 mohm
# (layout/reduce_wires.py). The resistance between the nodes that stay is
# kept within that, on every net, supplies included. The mixer's MOS
# bodies and resistor substrates, which carry no DC current, move to the
# nearest node too; the LNA's stay, as its input device's body moved S11
# by 0.2 dB at 2.8 nH. A merge of parallel MOS devices (commit 2919272)
# failed the calib and chain_noise benches on the mixer in CI and moved
# the LNA's S11 by 1.0 dB, and was taken out (Fatrix design failures,
# section 7).
REDUCE_FLAGS_mixer := --bodies

$(EXTRACTED_DIR)/%_reduced.spice: $(EXTRACTED_DIR)/%_merged.spice $(LAYOUT_DIR)/reduce_wires.py
	$(PYTHON_EXE) $(LAYOUT_DIR)/reduce_wires.py $(REDUCE_FLAGS_$*) $< $@

# ------------------------------------------------------------------------
# Layout plots
# ------------------------------------------------------------------------

doc/%_layout.png: $(GDS_DIR)/%.gds $(LAYOUT_DIR)/plot.py
	$(PYTHON_EXE) $(LAYOUT_DIR)/plot.py $< $@
