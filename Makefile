PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CORNER ?= typ
BENCHES = $(shell awk '/^\[/ { bench = ($$0 == "[[bench]]") } bench && /^name *=/ { gsub(/"/, "", $$3); print $$3 }' signoff/adc.toml)
export PDK_ROOT ?= /opt/pdk

.PHONY: all help build setup weights stimulus test unit signoff bench fit screen plots pending clean

all: signoff

help:
	@echo "make setup       install the Python packages"
	@echo "make build       nominal weights, cosimulation object, controller harness, synthesised controller, SFDR stimulus"
	@echo "make unit        unit tests (pytest), after the builds that they need"
	@echo "make bench BENCH=dc [CORNER=typ] [SAMPLES=N] [JOBS=N]   one bench of signoff/adc.toml at one corner"
	@echo "                 benches: $(BENCHES)"
	@echo "make fit DUMP=path [OUT=path]      LMS fit of one part from a dump of its raw bits; OUT writes the weights"
	@echo "make screen DUMP=path [OUT=path]   the same fit, then pass or fail against the printed limits; OUT writes the weights"
	@echo "make model-dump OUT=path [SEED=n] [GAP=step]   dump of a typical model part with planted weight errors; GAP plants a gap on that step of A"
	@echo "make signoff     whole sign-off runs of signoff/adc.toml, signoff/comparator.toml and signoff/cdac.toml, then the pending list"
	@echo "make test        set-up, build, unit tests and sign-off, as CI runs them"
	@echo "make flow        stock OpenROAD flow of the controller to a routed layout, with its slack and route violations"
	@echo "make dc-mismatch dc bench with 5 mismatch samples at typ, slow and fast (outside CI)"
	@echo "make crossings   comparator, sampler and delta benches at the range crossings, and the comparator offset at slow and fast (outside CI)"
	@echo "make vref-wire   dc bench with VREF fed through 10 Ohm and 2 nH (outside CI)"
	@echo "make scan-dump   whole converter in scan mode at typ, rewrites tests/cases/scan_dump_typ.txt (outside CI)"
	@echo "make integration idle current with EN low, input kick at a tracking start, idle current of the controller (outside CI)"
	@echo "make common-mode dc bench at typ with the input common mode at 0.45 and 0.55 V (outside CI)"
	@echo "make linearity [CORNER=typ]   model INL, DNL, offset and gain error of 100 calibrated draws (outside CI)"
	@echo "make fixed-point [CORNER=typ] [BITS=10-20]   fractional bits of the calibration loop (outside CI)"
	@echo "make view-weights   regenerates rtl/bidbranch_adc_weights.svh, the behavioural view's nominal weights"
	@echo "make dc-decisions   dc bench at typ, rewrites tests/cases/dc_decisions_typ.txt for the behavioural view's test (outside CI)"
	@echo "make plots LABEL=\"run\" [RUN=build/signoff/adc]   datasheet curves in doc/ from the model and dc benches at typ, slow and fast"
	@echo "make clean       remove build/"

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# BUILD
build: weights cosim harness synth stimulus build/layout/comparator.gds build/layout/cdac.gds build/comparator_latch_input.spice

weights:
	$(PYTHON) -m bidbranch.weights

stimulus: build/sampler_stimulus.inc

build/sampler_stimulus.inc: bidbranch/sampler_stimulus.py bidbranch/nominal_weights.json bidbranch/spectrum.py
	@mkdir -p build
	$(PYTHON) -m bidbranch.sampler_stimulus $@

include mk/logic.mk
include mk/characterise.mk
include mk/layout.mk
include mk/flow.mk
include mk/view.mk

# SIGN-OFF
# The configurations run one after another, each on every core, and the unit tests after them. Side
# by side on a two-core machine, each converter run had a fraction of a core against its time-out.
SIGNOFF_RUNS = status=0; \
	$(SIGNOFF) run -j $(JOBS) signoff/adc.toml || status=1; \
	$(SIGNOFF) run -j $(JOBS) signoff/comparator.toml || status=1; \
	$(SIGNOFF) run -j $(JOBS) signoff/cdac.toml || status=1

PENDING_LIST = echo "signoff/pending:"; sed 's/^/  /' signoff/pending

signoff: setup build
	@$(SIGNOFF_RUNS); $(PENDING_LIST); exit $$status

$(if $(filter bench,$(MAKECMDGOALS)),$(if $(BENCH),,$(error make bench needs BENCH=NAME, one of $(BENCHES))))
bench: build
	$(SIGNOFF) sim signoff/adc.toml $(BENCH) --corner $(CORNER) -j $(JOBS)$(if $(SAMPLES), --samples $(SAMPLES))

# PRODUCTION TESTER
.PHONY: model-dump
$(if $(filter fit screen,$(MAKECMDGOALS)),$(if $(DUMP),,$(error make fit and make screen need DUMP=path, a dump of raw bit pairs)))
$(if $(filter model-dump,$(MAKECMDGOALS)),$(if $(OUT),,$(error make model-dump needs OUT=path, the dump to write)))
fit screen:
	$(PYTHON) -m bidbranch.tester $@ "$(DUMP)"$(if $(OUT), --out "$(OUT)")

model-dump:
	$(PYTHON) -m bidbranch.model_dump "$(OUT)"$(if $(SEED), --seed $(SEED))$(if $(GAP), --gap $(GAP))

# DATASHEET CURVES
RUN ?= build/signoff/adc
$(if $(filter plots,$(MAKECMDGOALS)),$(if $(LABEL),,$(error make plots needs LABEL, the run that made RUN, printed in each plot's title)))
plots:
	$(PYTHON) -m bidbranch.datasheet_plots --run $(RUN) --label "$(LABEL)"

pending:
	@$(PENDING_LIST)

# TESTS
unit: cosim harness
	$(PYTHON) -m pytest -q -rx tests

test: setup build cosim harness
	@$(SIGNOFF_RUNS); \
	$(PYTHON) -m pytest -q -rx tests || status=1; \
	$(PENDING_LIST); exit $$status

clean:
	rm -rf build
