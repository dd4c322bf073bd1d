# RUNS OUTSIDE CI
# Each one writes its logs and reports under build/characterise/, and the figures go into
# doc/design_notes.rst by hand, naming the run.
CROSSINGS := slow_cold_high,fast_hot_low,fast_hot_low_wcs,slow_cold_low_bcs
CHARACTERISE_JOBS ?= 2

.PHONY: dc-mismatch crossings vref-wire scan-dump

dc-mismatch: build
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml dc --corner typ,slow,fast --samples 5 --out build/characterise/dc_mismatch

crossings: build
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml comparator comparator_noise --corner $(CROSSINGS) --out build/characterise/comparator
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml comparator_offset --corner slow,fast,$(CROSSINGS) --samples 10 --out build/characterise/comparator_offset
	$(SIGNOFF) sim -j $(CHARACTERISE_JOBS) benches/crossings.toml sampler delta --corner $(CROSSINGS) --samples 0 --out build/characterise/converter

vref-wire: build
	$(SIGNOFF) sim benches/crossings.toml dc --corner typ --samples 0 --at vref_ohm=10 --at vref_henry=2n --out build/characterise/vref_wire

# The post rewrites tests/cases/scan_dump_typ.txt, which is committed.
scan-dump: build
	$(SIGNOFF) sim benches/scan_dump.toml scan_dump --corner typ --samples 0 --out build/characterise/scan_dump
