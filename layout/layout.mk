# DRAWN OTA
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(BUILD)/layout/ota.gds $(BUILD)/extracted/ota.merged.spice

# Magic exits 0 after a Tcl error, so the GDS is removed first and checked after.
$(BUILD)/layout/ota.gds: layout/ota.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ota.tcl > $(BUILD)/layout/ota.log 2>&1 < /dev/null
	@test -s $@ || { grep -i -A3 error $(BUILD)/layout/ota.log; exit 1; }

# The benches simulate Magic's extraction with parallel fingers merged, which halves
# the transistors of every ota and changes no response.
$(BUILD)/extracted/ota.merged.spice: $(BUILD)/layout/ota.gds scripts/merge_fingers.tcl
	signoff extract -D ota_extracted= --out $(BUILD)/extracted/magic --to $(BUILD)/extracted/magic signoff/ota.toml ota
	tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/magic/ota.spice $@

layout-png: $(BUILD)/layout/ota.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< doc/layout.png
