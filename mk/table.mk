# Trim table

TABLE_CONFIG := bench/table/javrel-table.toml

.PHONY: table

# Regenerate javrel/code_table.csv from the whole filter at tt, 27 C, 1.8 V
table: netlists mim
	@rm -rf build/table && mkdir -p build/table
	signoff sim $(TABLE_CONFIG) table_all --corner tt --samples 0 --out build/table/run
	cat build/table/run/spec/table_all/tt/table_*.log > build/table/rows.log
	python3 -m javrel.trim --from-log build/table/rows.log --table javrel/code_table.csv
