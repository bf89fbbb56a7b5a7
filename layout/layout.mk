# ------------------------------------------------------------------------
# layout.mk   Build rules of the drawn core
# ------------------------------------------------------------------------

LAYOUT_DIR ?= layout
GDS_DIR    ?= build/gds
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CORE_CELLS := lna mixer
CORE_GDS   := $(CORE_CELLS:%=$(GDS_DIR)/%.gds)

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
# Layout plots
# ------------------------------------------------------------------------

doc/%_layout.png: $(GDS_DIR)/%.gds $(LAYOUT_DIR)/plot.py
	$(PYTHON_EXE) $(LAYOUT_DIR)/plot.py $< $@
