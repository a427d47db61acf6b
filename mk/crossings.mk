# Corner crossings outside CI

CROSSINGS := bench/crossings/javrel-crossings.toml
CROSSING_CORNERS := slow_low_rc,fast_hot_low_rc,fast_hot_high_rc,slow_hot_high_rc,sf_hot,fs_hot

.PHONY: crossings

# Run the shortest bench of every block at each crossing, the filter's HD3 in both modes at 1.62 and
# 1.98 V, and the trimmed filter at -40, 27 and 105 C.
# signoff sim exits non-zero where a row is missed; every bench still runs and prints its log,
# and the target fails at the end if any bench did.
crossings: netlists layout mim
	@rm -rf build/crossings && mkdir -p build/crossings
	@failed=""; \
	for bench in opamp_start loops bias bank_hd3 mode_switch hd3 trimmed; do \
	  echo "crossings: $$bench"; \
	  at=""; [ $$bench = trimmed ] && at="--at temp=-40,27,105"; \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 $$at \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  cat build/crossings/$$bench.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: missed rows or failures in:$$failed"; exit 1; fi
