# SPRB code table

.PHONY: table

# Regenerate javrel/code_table.csv from the sprb cell at tt
table: build/xschem/sprb.spice
	@mkdir -p build/sprb_table
	ngspice -b bench/sprb_table.spice > build/sprb_table/run.log 2>&1
	python3 -m javrel.trim --from-log build/sprb_table/run.log --table javrel/code_table.csv
