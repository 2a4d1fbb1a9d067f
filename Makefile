# AMBIT

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(wildcard layout/*.tcl)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: all rtl layout inputs test pytest signoff pending halfstep vref sine_corners crossings drift flow mtbf plots clean

all: rtl
	$(SIGNOFF) sim signoff/ambit.toml adc_sine --corner tt
	$(PYTHON) benches/plot_spectrum.py build/signoff/ambit.sim.adc_sine/spec/adc_sine/tt doc/spectrum.png

rtl:
	$(MAKE) -C rtl

# Draw the core in Magic from the kit's device generators
layout: build/layout/core.gds

build/layout/core.gds: $(LAYOUT)
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 \
		|| { tail -20 build/layout/core.log; exit 1; }
	grep -q "^core: wrote" build/layout/core.log || { tail -20 build/layout/core.log; exit 1; }
	@grep "^core:" build/layout/core.log

inputs:
	$(PYTHON) benches/adc_plan.py

test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(RUN_CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config; status=$$?; \
		$(PYTHON) benches/bench_times.py build/signoff/$$(basename $$config .toml)/report.json; \
		[ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Decision timing at the default and at half the largest step, at tt and for the MTBF at ss_cold
halfstep: rtl
	$(SIGNOFF) sim signoff/ambit.toml trim --corner tt --samples 0 --out build/halfstep/trim_full
	$(SIGNOFF) sim signoff/ambit.toml trim --corner tt --samples 0 --at tran_step=100e-12 --out build/halfstep/trim_half
	$(SIGNOFF) sim signoff/ambit.toml adc_dc --corner tt --out build/halfstep/full
	$(SIGNOFF) sim signoff/ambit.toml adc_dc --corner tt --at tran_step=25e-12 --out build/halfstep/half
	$(SIGNOFF) sim signoff/ambit.toml model --corner tt --out build/halfstep/model_full
	$(SIGNOFF) sim signoff/ambit.toml model --corner tt --at tran_step=100e-12 --out build/halfstep/model_half
	$(SIGNOFF) sim signoff/ambit.toml mtbf --corner ss_cold --out build/halfstep/mtbf_full
	$(SIGNOFF) sim signoff/ambit.toml mtbf --corner ss_cold --at tran_step=100e-12 --out build/halfstep/mtbf_half

# Converter benches with the reference behind 0.5 ohm and a 2 nH bond wire
vref: rtl
	$(SIGNOFF) sim signoff/ambit.toml adc_dc adc_sine --corner tt,ss_cold,ff_hot -j 6 \
		--at vref_res=0.5 --at vref_wire=2e-9 --out build/vref

# The whole converter's sine and power at the slow and fast corners
sine_corners: rtl
	$(SIGNOFF) sim signoff/ambit.toml adc_sine --corner ss_cold,ff_hot -j 2 --out build/sine_corners

# Trim at the eight vertices of process, supply and temperature
crossings:
	$(SIGNOFF) sim signoff/ambit.toml trim --corner ss_cold,ff_hot --samples 0 -j 8 \
		--at vdd=1.6,1.95 --at temp=-40,85 --out build/crossings

# Boundary at the code trimmed at tt, 1.8 V and 27 C, with supply and temperature moved
drift:
	$(SIGNOFF) sim signoff/ambit.toml trim --corner tt --samples 0 --out build/drift/trimmed
	code=$$(sed -n 's/^code = //p' build/drift/trimmed/spec/trim/tt/command.log); \
	test -n "$$code" || { echo "drift: no trimmed code"; exit 1; }; \
	$(SIGNOFF) sim signoff/ambit.toml trim --corner tt --samples 0 -j 8 --at fixed_code=$$code \
		--at vdd=1.6,1.8,1.95 --at temp=-40,27,85 --out build/drift/held

# The sequencer alone through the kit's stock OpenROAD flow
flow:
	$(PYTHON) benches/seq_flow.py --out build/flow

# Decision path MTBF at every corner, on the extracted core, and its plot at the slow corner
mtbf: rtl layout
	$(SIGNOFF) sim signoff/ambit.toml mtbf --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/mtbf
	$(PYTHON) benches/plot_latch.py build/mtbf/spec/mtbf/ss_cold

# Datasheet plots of the model bench, by default from the run that make test leaves
MODEL_RUNS ?= build/signoff/ambit/spec/model
plots:
	$(PYTHON) benches/plot_model.py $(MODEL_RUNS)

clean:
	rm -rf build
