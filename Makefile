PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_PORTS = vdd vss clk en bgood sel0 sel1 hold s0 s1

# low-power and probe cells have extra supply pins, keep them out of the mapping
DONT_USE = -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*

CTRL_SYNTH = read_liberty -lib $(LIBERTY); \
	read_slang rtl/ctrl.sv; \
	synth -top ctrl -flatten; \
	dfflibmap $(DONT_USE) -liberty $(LIBERTY); \
	abc $(DONT_USE) -liberty $(LIBERTY); \
	opt_clean -purge; \
	check -assert; \
	stat -liberty $(LIBERTY); \
	write_json build/ctrl.json

.PHONY: all clean

all: build/ctrl.spice

build/ctrl.json: rtl/ctrl.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/ctrl_yosys.log -p "$(CTRL_SYNTH)"

build/ctrl.spice: build/ctrl.json scripts/json2spice.py
	$(PYTHON) scripts/json2spice.py build/ctrl.json $(CELL_SPICE) $@ --top ctrl --ports "$(CTRL_PORTS)"

clean:
	rm -rf build
