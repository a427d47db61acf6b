# Real-number model

MODEL_SOURCES := model/javrel_measure.sv model/javrel.sv
MODEL_PARAMS := $(or $(wildcard model/params/*.params),tests/cases/model_design.params)

.PHONY: model model-tb

model: build/model/javrel_tb.vvp build/model/javrel_sweep.vvp build/model/javrel_response.vvp

build/model/%.vvp: model/%.sv $(MODEL_SOURCES) model/javrel_step.svh
	@mkdir -p build/model
	iverilog -g2012 -I model -o $@ $(MODEL_SOURCES) $<

# Run the testbench on every parameter file at once, each into its own log,
# print the logs in order, and fail if any run failed
model-tb: build/model/javrel_tb.vvp
	@mkdir -p build/model/tb
	@pids=""; \
	for params in $(MODEL_PARAMS); do \
	  echo "model-tb $$params started"; \
	  vvp -n build/model/javrel_tb.vvp +javrel_params=$$params > build/model/tb/$$(basename $$params).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	failed=""; \
	set -- $$pids; \
	for params in $(MODEL_PARAMS); do \
	  wait $$1 || failed="$$failed $$params"; \
	  shift; \
	  echo "model-tb $$params"; \
	  cat build/model/tb/$$(basename $$params).log; \
	done; \
	if [ -n "$$failed" ]; then echo "model-tb: failed on$$failed"; exit 1; fi

# Corner at every code and the trimmed response at tt, slow and fast, into doc/runs
# Too long for CI; the records name the revision that made them.
.PHONY: model-records
model-records:
	python3 model/records.py
