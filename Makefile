# AMBIT

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: all rtl inputs test pytest signoff pending halfstep crossings clean

all: rtl
	$(SIGNOFF) sim signoff/ambit.toml adc_sine --corner tt
	$(PYTHON) benches/plot_spectrum.py build/signoff/ambit.sim.adc_sine/spec/adc_sine/tt doc/spectrum.png

rtl:
	$(MAKE) -C rtl

inputs:
	$(PYTHON) benches/adc_plan.py

test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(RUN_CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
		$(PYTHON) benches/bench_times.py build/signoff/$$(basename $$config .toml)/report.json; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
