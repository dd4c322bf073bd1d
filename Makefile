PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: all build setup weights stimulus test unit signoff pending clean

all: signoff

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# BUILD
build: weights cosim synth stimulus build/layout/comparator.gds

weights:
	$(PYTHON) -m bidbranch.weights

stimulus: build/sampler_stimulus.inc

build/sampler_stimulus.inc: bidbranch/sampler_stimulus.py bidbranch/nominal_weights.json bidbranch/reconstruct.py bidbranch/spectrum.py
	@mkdir -p build
	$(PYTHON) -m bidbranch.sampler_stimulus $@

include mk/logic.mk
include mk/layout.mk

# SIGN-OFF
signoff: setup build
	$(SIGNOFF) run -j $(JOBS) signoff/adc.toml; status=$$?; $(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

test: setup build unit signoff

clean:
	rm -rf build
