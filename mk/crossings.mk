# Corner crossings outside CI

CROSSINGS := bench/crossings/javrel-crossings.toml
CROSSING_CORNERS := slow_low_rc,fast_hot_low_rc,fast_hot_high_rc,slow_hot_high_rc
CROSSING_BENCHES := opamp_start loops bias bank_hd3

.PHONY: crossings

# Run the shortest bench of every block at each crossing, and the trimmed filter at 27 C and the crossing's temperature
crossings: netlists
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 || exit 1; \
	  cat build/crossings/$$bench.log; \
	done
	@echo "crossings: trimmed"
	@signoff sim $(CROSSINGS) trimmed --corner $(CROSSING_CORNERS) --samples 0 --at temp=-40,27,105 \
	  --out build/crossings/trimmed > build/crossings/trimmed.log 2>&1 || exit 1
	@cat build/crossings/trimmed.log
