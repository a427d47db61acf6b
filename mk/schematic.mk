# Schematic pictures

SCHEMATIC_PNGS := $(CELLS:%=doc/plots/%_schematic.png)

# Export size in pixels, about one pixel per schematic unit so the size notes stay legible
SCHEMATIC_SIZE_opamp := 5200 1300
SCHEMATIC_SIZE_sprb := 3400 1500
SCHEMATIC_SIZE_bias := 3000 1100

.PHONY: schematic-png

schematic-png: $(SCHEMATIC_PNGS)

# Export one schematic with xschem on a virtual display, then trim the margin and cut the palette
# xschem draws through X even for a PNG, so it runs under xvfb-run.
doc/plots/%_schematic.png: xschem/%.sch xschem/%.sym
	@command -v xvfb-run >/dev/null || { echo "schematic-png needs xvfb-run (apt-get install xvfb)"; exit 1; }
	@mkdir -p $(HOME)/.xschem doc/plots build/png
	@echo "png $*"
	@rm -f build/png/$*.png
	@cd xschem && xvfb-run -a -s "-screen 0 1920x1200x24" xschem -q --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command "xschem zoom_full; xschem print png $(CURDIR)/build/png/$*.png $(SCHEMATIC_SIZE_$*); exit" \
	  $*.sch </dev/null >/dev/null 2>&1 || true
	@test -s build/png/$*.png || { echo "xschem wrote no picture of $*.sch"; exit 1; }
	@convert build/png/$*.png -trim +repage -bordercolor white -border 20 -colors 16 -strip $@
