# MIM plate coupling

MIM_NETLIST := build/extracted-mim/integ_in.spice

.PHONY: mim

mim: $(MIM_NETLIST)

# Extract integ_in with Magic, then remove the plate coupling that the MIM model already holds
# signoff extract hands back the configuration's own netlist where it names one, so -D mim= clears
# that key and Magic's extraction is kept as magic.spice.
$(MIM_NETLIST): build/mag/integ_in.mag $(NETLISTS) spice/integ_in.spice spice/cint.spice \
  signoff/integ_in.toml javrel/mim.py
	@mkdir -p build/extracted-mim
	signoff extract signoff/integ_in.toml integ_in -D mim=
	cp build/extracted/integ_in.spice build/extracted-mim/magic.spice
	python3 -m javrel.mim build/extracted-mim/magic.spice $@ --work build/extracted-mim/units
