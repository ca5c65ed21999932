LAYOUT_BUILD := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl) spice/nelif_biquad.sp spice/nelif_ota.sp \
                  spice/nelif_cmd.sp spice/nelif_cmload.sp

.PHONY: layout layout-png

# The macro benches and the core's sign-off read the drawn core, so every
# build makes it.
all: layout build/extracted/nelif_biquad_merged.spice

layout: $(LAYOUT_BUILD)/nelif_biquad.gds

$(LAYOUT_BUILD):
	mkdir -p $@

# Magic leaves the resistors' EXTBlock and nSD out of its GDS, so they are
# added in a second step.
$(LAYOUT_BUILD)/nelif_biquad.raw.gds: $(LAYOUT_SOURCES) | $(LAYOUT_BUILD)
	NELIF_GDS=$@ magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/nelif_biquad.tcl \
	  > $(LAYOUT_BUILD)/magic.log 2>&1 || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep -q '^wrote ' $(LAYOUT_BUILD)/magic.log || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }

$(LAYOUT_BUILD)/nelif_biquad.gds: $(LAYOUT_BUILD)/nelif_biquad.raw.gds layout/resistor_layers.py
	$(PYTHON_EXE) layout/resistor_layers.py $< $@

layout-png: $(LAYOUT_BUILD)/nelif_biquad.gds
	klayout -zz -rd gds=$< -rd png=doc/layout.png -r doc/layout_png.py

# The macro benches simulate the extracted core with its parallel fingers
# merged: one device a finger cost every transient four times the run time.
build/extracted/nelif_biquad_merged.spice: $(LAYOUT_BUILD)/nelif_biquad.gds scripts/merge_fingers.tcl
	signoff extract signoff/nelif_core.toml nelif_biquad
	tclsh scripts/merge_fingers.tcl build/extracted/nelif_biquad.spice $@
