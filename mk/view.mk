# BEHAVIOURAL VIEW
.PHONY: view-weights dc-decisions

view-weights: rtl/bidbranch_adc_weights.svh

rtl/bidbranch_adc_weights.svh: bidbranch/view_weights.py bidbranch/nominal_weights.json
	$(PYTHON) -m bidbranch.view_weights $@

# Outside CI. The dc bench at typ on one core, then every conversion's input and raw decisions
# into tests/cases/dc_decisions_typ.txt, which is committed. The dump names the commit it ran on,
# so commit everything else first.
dc-decisions: build
	$(PYTHON) -m bidbranch.dc_dump --corner typ --out build/characterise/dc_decisions
