# Datasheet tables and plots

# The recorded runs in doc/runs that the datasheet quotes
RUN_SCHEMATIC := ff06e25-schematic
RUN_EXTRACTED := ff06e25-extracted
RUN_NOISE := 3c2bd7a-noise-slow
RUN_MODEL_RECORDS := 7214111
RUN_MODEL := 9985382-model
RUN_MISMATCH := d42d2d7-ci

.PHONY: datasheet

# Rewrite the generated tables of doc/datasheet.md and the plots from those runs
datasheet:
	python3 doc/datasheet.py --schematic $(RUN_SCHEMATIC) --extracted $(RUN_EXTRACTED) --model $(RUN_MODEL) --mismatch $(RUN_MISMATCH)
	python3 doc/plots.py --noise doc/runs/$(RUN_NOISE).txt --values doc/runs/$(RUN_EXTRACTED).csv --run $(RUN_EXTRACTED) \
	  --curve doc/runs/$(RUN_MODEL_RECORDS)-model-trim-curve.csv --response doc/runs/$(RUN_MODEL_RECORDS)-model-response.csv
