PYTHON ?= python3
BUILD := build
RTL_PKG := rtl/rodac_tables_pkg.sv
RTL := $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard rtl/*.sv)))

.PHONY: all rtl lint synth loop loop-full blocks test unit signoff clean

all: rtl lint synth

rtl: $(BUILD)/rodac_ctrl.vvp

$(RTL_PKG): rtl/gen_tables.py model/fixed.py
	$(PYTHON) rtl/gen_tables.py

$(BUILD)/rodac_ctrl.vvp: $(RTL) benches/rodac_ctrl_cosim.v
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL) benches/rodac_ctrl_cosim.v

lint: $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module rodac_ctrl $(RTL)

synth: $(BUILD)/synth/rodac_ctrl.v

$(BUILD)/synth/rodac_ctrl.v: $(RTL)
	mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -p "read_slang $(RTL); synth -top rodac_ctrl; stat; write_verilog -noattr $@"

loop:
	$(PYTHON) benches/loop.py loop --corner tt

loop-full:
	$(PYTHON) benches/loop.py loop-full --corner tt

blocks:
	$(PYTHON) benches/blocks.py --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/rodac.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
