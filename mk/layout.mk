# Drawn core

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPT := layout/integ_in.tcl

.PHONY: layout layout-png

layout: build/mag/integ_in.mag

# Draw integ_in and its subcells into build/mag, and its GDS for the picture
build/mag/integ_in.mag: $(wildcard layout/*.tcl)
	@rm -rf build/mag build/gds && mkdir -p build/mag build/gds
	@echo "layout integ_in"
	@cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$(LAYOUT_SCRIPT) > ../layout.log 2>&1 \
	  || { tail -20 ../layout.log; echo "magic failed on $(LAYOUT_SCRIPT)"; exit 1; }
	@test -s $@ || { tail -20 build/layout.log; echo "magic wrote no integ_in.mag"; exit 1; }

# Picture of the layout for the docs
layout-png: build/mag/integ_in.mag
	$(PYTHON_EXE) layout/plot.py build/gds/integ_in.gds doc/plots/integ_in_layout.png
