PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL := typ_1p20V_27C
ROW_BENCHES := track hold sfdr droop
BLOCK_BENCHES := block_bias block_input_buffer block_clock_driver block_sampler block_sampler_feedthrough block_output_buffer

.PHONY: typical test unit blocks signoff tables figures clean

# MAIN JOB
typical:
	@for bench in $(ROW_BENCHES); do \
		signoff sim signoff/tha.toml $$bench --corner $(TYPICAL) || exit 1; \
	done
	@for bench in $(ROW_BENCHES); do cat build/signoff/tha.sim.$$bench/spec/table.md; done

# TESTS
test: unit blocks signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

# block benches print the worst-instant figures at every corner; no row judges them
blocks:
	@for bench in $(BLOCK_BENCHES); do \
		signoff sim signoff/tha.toml $$bench || exit 1; \
	done

signoff:
	@echo "signoff/pending:"; cat signoff/pending; echo
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# SIZING TABLES
tables:
	$(PYTHON) sizing/mos_tables.py
	$(PYTHON) sizing/inverter_delay.py

# README plots, from fresh schematic runs
figures:
	signoff sim signoff/tha.toml track
	signoff sim signoff/tha.toml sfdr --corner $(TYPICAL)
	$(PYTHON) doc/figures.py

clean:
	rm -rf build
