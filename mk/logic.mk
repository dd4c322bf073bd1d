# CONVERSION CONTROL
PDK_ROOT ?= /opt/pdk
LOGIC_RTL := rtl/adc_ctrl.sv
LOGIC_BENCHES := $(wildcard tests/logic/*.sv)
LIBERTY_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: cosim harness synth logic-bench logic-gates cosim-smoke

cosim: build/adc_ctrl.vvp

# The wrapper goes first so that its timescale covers adc_ctrl as well. The kit's models bring the
# clock gate, and every other cell in them would be a root of its own without -s.
build/adc_ctrl.vvp: rtl/adc_ctrl_cosim.sv $(LOGIC_RTL) build/kit/sg13g2_stdcell.v
	iverilog -g2012 -s adc_ctrl_cosim -o $@ rtl/adc_ctrl_cosim.sv $(LOGIC_RTL) build/kit/sg13g2_stdcell.v \
		$(KIT_VERILOG)/sg13g2_udp.v

build/kit/sg13g2_stdcell.v: bidbranch/logic_bench.py
	python3 -m bidbranch.logic_bench kit

harness: build/ctrl_harness.inc

build/ctrl_harness.inc: flow/ctrl_harness.py rtl/adc_ctrl_cosim.sv
	@mkdir -p build
	python3 flow/ctrl_harness.py rtl/adc_ctrl_cosim.sv $@

synth: build/adc_ctrl_synth.v build/adc_ctrl_synth.spice

build/adc_ctrl_synth.v build/adc_ctrl_synth.json &: flow/synth.tcl $(LOGIC_RTL)
	@mkdir -p build
	LIBERTY=$(LIBERTY_TYP) TMPDIR=/tmp yosys -q -l build/adc_ctrl_synth.log -c flow/synth.tcl

build/adc_ctrl_synth.spice: build/adc_ctrl_synth.json flow/synth_spice.py
	python3 flow/synth_spice.py build/adc_ctrl_synth.json $(KIT_CELLS) $@

logic-bench: $(LOGIC_RTL) $(LOGIC_BENCHES)
	python3 -m bidbranch.logic_bench logic

cosim-smoke: build/adc_ctrl.vvp build/ctrl_harness.inc
	python3 -m bidbranch.logic_bench smoke

# The same benches on the synthesised netlist, with the kit's cell models and no delays.
logic-gates: build/adc_ctrl_synth.v
	python3 -m bidbranch.logic_bench gates
