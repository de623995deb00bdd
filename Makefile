PYTHON ?= python3
BUILD := build
RTL_PKG := rtl/rodac_tables_pkg.sv
RTL := $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard rtl/*.sv)))

.PHONY: all rtl lint synth logicbench loop loop-m loop-full blocks dither-mc test unit signoff clean

all: rtl lint synth logicbench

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

LOGICBENCH := $(BUILD)/logicbench/rodac_logicbench
LOGICBENCH_SOURCES := $(sort $(wildcard tb/logic/*.cpp tb/logic/*.h))

logicbench: $(LOGICBENCH)

$(LOGICBENCH): $(RTL) $(LOGICBENCH_SOURCES)
	mkdir -p $(BUILD)/logicbench
	verilator --cc --exe --build -j 1 -O2 --top-module rodac_ctrl -Mdir $(BUILD)/logicbench/obj \
		-CFLAGS "-O2 -std=c++17" -o ../rodac_logicbench $(RTL) $(filter %.cpp,$(LOGICBENCH_SOURCES))
	# verilator skips an unchanged model, which would leave the binary older than a rewritten package
	touch $@

loop:
	@echo "loop: run folder $(BUILD)/dev/loop/$(or $(CORNER),tt); progress in spec/loop/*/command.log there"
	signoff sim signoff/rodac.toml loop --corner $(or $(CORNER),tt) --out $(BUILD)/dev/loop/$(or $(CORNER),tt)

# the loop bench at M = 4 and M = 8, tt, outside signoff; run folders build/dev/loop/tt_m4 and tt_m8
loop-m:
	$(PYTHON) benches/loop.py loop --corner tt --m 4
	$(PYTHON) benches/loop.py loop --corner tt --m 8

loop-full:
	$(PYTHON) benches/loop.py loop-full --corner $(or $(CORNER),tt)

blocks:
	$(PYTHON) benches/blocks.py --corner tt

dither-mc:
	$(PYTHON) benches/dither.py --corner tt --samples 16

unit:
	$(PYTHON) -m pytest -q tests

# both configurations side by side, each log printed whole once both have ended
signoff:
	mkdir -p $(BUILD)
	signoff run signoff/rodac_t2d.toml > $(BUILD)/signoff_rodac_t2d.log 2>&1 & t2d=$$!; \
	signoff run signoff/rodac.toml > $(BUILD)/signoff_rodac.log 2>&1; rodac=$$?; \
	wait $$t2d; t2d=$$?; \
	cat $(BUILD)/signoff_rodac_t2d.log $(BUILD)/signoff_rodac.log; \
	echo "signoff: rodac_t2d exit $$t2d, rodac exit $$rodac"; \
	test $$t2d -eq 0 && test $$rodac -eq 0

test: unit signoff

clean:
	rm -rf $(BUILD)
