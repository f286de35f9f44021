VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL := typ_1p20V_27C
ROW_BENCHES := track wiring hold sfdr droop powerdown wake model
BLOCK_BENCHES := block_bias block_input_buffer block_clock_driver block_sampler block_sampler_feedthrough block_output_buffer noise
DRAWN := sampler input_buffer output_buffer
CROSSED_BENCHES := $(BLOCK_BENCHES) track hold sfdr droop
ISOLATION_FREQUENCIES := 0.25e9,0.5e9,1e9,1.5e9,2e9,2.5e9,3e9,4e9
ISOLATION_RECORD := doc/records/isolation_frequency.csv
RC_CORNER := slow_1p08V_85C

.PHONY: typical test unit blocks signoff crossed isolation_sweep records rc_extraction layout tables figures layout_figures clean

# MAIN JOB
typical: layout
	@for bench in $(ROW_BENCHES); do \
		signoff sim signoff/tha.toml $$bench --corner $(TYPICAL) || exit 1; \
	done
	@for bench in $(ROW_BENCHES); do cat build/signoff/tha.sim.$$bench/spec/table.md; done

# TESTS
test: unit blocks signoff

unit: $(VENV)/ready
	$(PYTHON) -m unittest discover -s tests -v

# block benches print the worst-instant figures and the noise estimate at every corner; no row judges them
blocks: layout
	@for bench in $(BLOCK_BENCHES); do \
		signoff sim signoff/tha.toml $$bench || exit 1; \
	done

signoff: layout
	@echo "signoff/pending:"; cat signoff/pending; echo
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# CROSSED CORNERS
# Not part of CI. Each bench runs on after a failed corner so that the record shows the failure, and
# the target fails once the record is written. signoff runs the corners of a bench in parallel, on
# four cores, so the benches go one after another.
crossed: layout
	@mkdir -p build/crossed
	@rm -f build/crossed/failed
	@for bench in $(CROSSED_BENCHES); do \
		{ signoff sim sweeps/crossed.toml $$bench -j 4 2>&1 || echo $$bench >>build/crossed/failed; } \
			| tee build/crossed/$$bench.log; \
	done
	$(PYTHON) sweeps/record.py $(CROSSED_BENCHES)
	@if [ -s build/crossed/failed ]; then echo "failed:" $$(cat build/crossed/failed); exit 1; fi

# HOLD ISOLATION AGAINST FREQUENCY
# Not part of CI. Every frequency must be a whole number of periods in the 8 ns that the isolation
# job analyses. The 24 runs take about 25 s each, so two cores are enough.
isolation_sweep: layout
	@mkdir -p build/isolation
	signoff sim sweeps/isolation.toml hold -j 2 --at isolation_hz=$(ISOLATION_FREQUENCIES) \
		>build/isolation/hold.log 2>&1 || { cat build/isolation/hold.log; exit 1; }
	@cat build/isolation/hold.log
	$(PYTHON) sweeps/isolation_record.py build/isolation/hold.log $(ISOLATION_FREQUENCIES)

# MODEL RECORDS
# Not part of CI. The model bench runs at every corner, and its parameters at typical and at the corner
# of lowest transistor SFDR drive the model's long records. The stamp dates the run, so that records.py
# never reads a corner folder left by an older run. As with the crossed corners, the records and plots
# are written after a failure, and the target fails at the end.
records: layout
	@mkdir -p build/records
	@rm -f build/records/failed
	@touch build/records/started
	@{ signoff sim signoff/tha.toml model -j 4 2>&1 || echo model >>build/records/failed; } \
		| tee build/records/model.log
	@{ $(PYTHON) sweeps/records.py 2>&1 || echo records >>build/records/failed; } | tee build/records/records.log
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	@$(PYTHON) doc/figures.py --records || echo figures >>build/records/failed
	@if [ -s build/records/failed ]; then echo "failed:" $$(cat build/records/failed); exit 1; fi

# RESISTANCE EXTRACTION
# Not part of CI. Magic extracts the drawn blocks with their wiring resistance (sweeps/rc.toml, one device
# a finger), and the track deck runs on them at RC_CORNER, then on Magic's capacitance-only netlists and
# with one block at a time extracted with resistance. The track and wiring benches of the merged netlists
# run beside them. signoff sim exits 1 when a row is missed, so the record script judges each run by the
# figures it printed instead.
rc_extraction: layout
	@rm -rf build/rc && mkdir -p build/rc
	@start=$$(date +%s); \
		signoff sim signoff/tha.toml track wiring --corner $(RC_CORNER) --out build/rc/merged -j 2 \
			>build/rc/merged.log 2>&1; \
		echo $$(( $$(date +%s) - start )) >build/rc/merged.seconds
	@for run in rc c $(DRAWN); do \
		options=""; \
		for cell in $(DRAWN); do \
			case $$run in rc|$$cell) ;; *) options="$$options -D $${cell}_parasitics=c";; esac; \
		done; \
		start=$$(date +%s); \
		signoff sim sweeps/rc.toml track --out build/rc/$$run -j 1 $$options >build/rc/$$run.log 2>&1; \
		echo $$(( $$(date +%s) - start )) >build/rc/$$run.seconds; \
	done
	@grep -E '^(track|wiring) $(RC_CORNER): ' build/rc/*.log
	$(PYTHON) sweeps/rc_record.py

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# DRAWN BLOCKS
# Always remade whole, GDS, wiring figures, extraction and merged netlist together, because a
# fault's build names only this target and a stale netlist would hide the fault. The extraction
# clears each configuration's merged netlist, so that signoff writes Magic's own.
# A failed step prints an error line naming it, because signoff quotes a fault build's first error line.
layout: $(VENV)/ready
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/$$cell.py build/gds/$$cell.gds || { echo "layout error: layout/$$cell.py failed"; exit 1; }; \
		signoff extract signoff/$$cell.toml $$cell -D merged= || { echo "layout error: extraction of $$cell failed"; exit 1; }; \
		$(PYTHON) layout/merge.py $$cell || { echo "layout error: merge of $$cell failed"; exit 1; }; \
	done

# SIZING TABLES
tables: $(VENV)/ready
	$(PYTHON) sizing/mos_tables.py
	$(PYTHON) sizing/inverter_delay.py

# datasheet plots, from fresh runs and from the records of the isolation sweep and the model, which are
# too long to rerun here
figures: layout
	@test -f $(ISOLATION_RECORD) || { echo "$(ISOLATION_RECORD) is missing: run make isolation_sweep first"; exit 1; }
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	signoff sim signoff/tha.toml track
	signoff sim signoff/tha.toml sfdr --corner $(TYPICAL)
	signoff sim signoff/tha.toml wake --corner slow_1p08V_m40C
	$(PYTHON) doc/figures.py

# one plot a drawn block, from its GDS
layout_figures: layout
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/figures.py --layouts

clean:
	rm -rf build
