# STOCK FLOW OF THE CONVERSION CONTROL
.PHONY: flow

flow:
	$(PYTHON) -m bidbranch.flow
