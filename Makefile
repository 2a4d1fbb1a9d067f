# AMBIT

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: all rtl inputs test pytest signoff pending halfstep clean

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
		$(SIGNOFF) run $$config; status=$$?; \
		$(PYTHON) benches/bench_times.py build/signoff/$$(basename $$config .toml)/report.json; \
		[ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Decision timing at the default and at half the largest step, at tt
halfstep: rtl
	$(SIGNOFF) sim signoff/ambit.toml trim --corner tt --samples 0 --out build/halfstep/trim_full
	$(SIGNOFF) sim signoff/ambit.toml trim --corner tt --samples 0 --at tran_step=100e-12 --out build/halfstep/trim_half
	$(SIGNOFF) sim signoff/ambit.toml adc_dc --corner tt --out build/halfstep/full
	$(SIGNOFF) sim signoff/ambit.toml adc_dc --corner tt --at tran_step=25e-12 --out build/halfstep/half

clean:
	rm -rf build
