# Corner crossings outside CI

CROSSINGS := bench/crossings/javrel-crossings.toml

.PHONY: crossings

# Run the linearity benches at ss, -40 C, 1.62 V with low R and C
crossings: netlists
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) bank_hd3 --corner slow_low_rc --out build/crossings/bank_hd3 | tee build/crossings/bank_hd3.log
	signoff sim $(CROSSINGS) hd3 --corner slow_low_rc --out build/crossings/hd3 | tee build/crossings/hd3.log
