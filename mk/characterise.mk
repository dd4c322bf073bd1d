# RUNS OUTSIDE CI
# Each one writes its logs and reports under build/characterise/, and the figures go into
# doc/design_notes.rst by hand, naming the run.
CROSSINGS := slow_cold_high,fast_hot_low,fast_hot_low_wcs,slow_cold_low_bcs
CHARACTERISE_JOBS ?= 2

.PHONY: dc-mismatch crossings vref-wire common-mode scan-dump integration linearity fixed-point

# The offset summary runs even when a sample failed, and the target still fails then.
dc-mismatch: build
	@status=0; \
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml dc --corner typ,slow,fast --samples 5 --out build/characterise/dc_mismatch || status=$$?; \
	$(PYTHON) -m bidbranch.dc_offset build/characterise/dc_mismatch; \
	exit $$status

crossings: build
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml comparator comparator_noise --corner $(CROSSINGS) --out build/characterise/comparator
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml comparator_offset --corner slow,fast,$(CROSSINGS) --samples 10 --out build/characterise/comparator_offset
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml sampler delta --corner $(CROSSINGS) --samples 0 --out build/characterise/converter

vref-wire: build
	$(SIGNOFF) sim benches/crossings.toml dc --corner typ --samples 0 --at vref_ohm=10 --at vref_henry=2n --out build/characterise/vref_wire

# The input common mode 50 mV either side of VREF/2 at typ
common-mode: build
	$(SIGNOFF) sim -j 1 benches/crossings.toml dc --corner typ --samples 0 --at input_cm=0.55 --out build/characterise/dc_cm_high
	$(SIGNOFF) sim -j 1 benches/crossings.toml dc --corner typ --samples 0 --at input_cm=0.45 --out build/characterise/dc_cm_low

# The post rewrites tests/cases/scan_dump_typ.txt, which is committed.
scan-dump: build
	$(SIGNOFF) sim benches/scan_dump.toml scan_dump --corner typ --samples 0 --out build/characterise/scan_dump

# Idle current with EN low and the input kick at a tracking start, one run at typ and one at fast,
# and the synthesised controller's own idle current, which the RTL in d_cosim does not draw.
integration: build
	$(SIGNOFF) sim -j 1 benches/integration.toml integration --corner typ --samples 0 --out build/characterise/integration_typ
	$(SIGNOFF) sim -j 1 benches/integration.toml integration --corner fast --samples 0 --out build/characterise/integration_fast
	$(SIGNOFF) sim -j 1 benches/integration.toml idle_logic --corner typ,fast --samples 0 --out build/characterise/idle_logic

# MODEL LINEARITY AND LOOP WIDTHS
# Both rerun the model bench at CORNER for its block parameters, then calibrate its 100 draws.
MODEL_RUN = build/characterise/model_$(CORNER)
MODEL_PARAMETERS = $(MODEL_RUN)/spec/model/$(CORNER)/model_parameters.json
BITS ?= 10-20

$(MODEL_PARAMETERS): | build
	$(SIGNOFF) sim -j 1 signoff/adc.toml model --corner $(CORNER) --out $(MODEL_RUN)

linearity: $(MODEL_PARAMETERS)
	$(PYTHON) -m bidbranch.linearity $(MODEL_PARAMETERS)

fixed-point: $(MODEL_PARAMETERS)
	$(PYTHON) -m bidbranch.linearity $(MODEL_PARAMETERS) --fixed-point $(BITS)
