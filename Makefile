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
# The checks run at once, each into its own log, which is printed when it
# ends; -k lets every check finish, and check fails if any of them did.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHECKS := check-tests check-model-tb $(CONFIGS:signoff/%.toml=check-signoff-%)

.PHONY: $(CHECKS)

check: netlists layout mim
	@$(MAKE) --no-print-directory -k -j $(words $(CHECKS)) $(CHECKS) \
	  || { echo "check: failed, see the logs above"; exit 1; }
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run one check into build/check/NAME.log, print it, and keep its status
RUN_CHECK = mkdir -p build/check; echo "check: $(1) started"; \
	$(2) > build/check/$(1).log 2>&1; status=$$?; \
	cat build/check/$(1).log; \
	echo "check: $(1) ended with status $$status"; \
	exit $$status

check-tests:
	@$(call RUN_CHECK,tests,python3 -m pytest -q tests)

check-model-tb:
	@$(call RUN_CHECK,model-tb,$(MAKE) --no-print-directory model-tb)

# The faults rebuild a copy with make, which must not inherit this make's job server
$(filter check-signoff-%,$(CHECKS)): check-signoff-%:
	@$(call RUN_CHECK,signoff-$*,env -u MAKEFLAGS -u MAKELEVEL signoff run signoff/$*.toml)

clean:
	rm -rf build
