PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

LAYOUT_BUILD := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/sunwake_int1.gds

# Magic exits 0 after a Tcl error in the script, so the GDS itself is checked.
$(LAYOUT_BUILD)/sunwake_int1.gds: layout/sunwake_int1.tcl mk/layout.mk
	@command -v magic >/dev/null || { echo "layout: magic is not installed" >&2; exit 1; }
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/sunwake_int1.tcl \
		< /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $@ || { grep -i error $(LAYOUT_BUILD)/magic.log >&2; echo "layout: magic wrote no GDS" >&2; exit 1; }

# the picture in doc, renewed by hand after a layout change
layout-png: $(LAYOUT_BUILD)/sunwake_int1.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< doc/layout_int1.png
