# Javrel build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := opamp sprb bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists function check clean

all: netlists model function

-include mk/*.mk

netlists: $(NETLISTS)

# Netlist one leaf cell
# xschem exits 1 without a netlist where HOME has no .xschem folder, so it is made first.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/xschem -N $*.spice $*.sch >/dev/null 2>&1 || true
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* for $*.sch"; rm -f $@; exit 1; }

function: netlists layout mim
	signoff sim signoff/javrel.toml function --corner tt --samples 0

# Tests, every sign-off configuration, and the open items
check: netlists layout mim
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory model-tb
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
