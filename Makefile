PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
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
	write_json build/ctrl.json; \
	write_verilog -noattr -noexpr build/ctrl_gates.v

.PHONY: all clean layout extracted plots

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS = sw bias cmfb out

all: build/ctrl.spice build/ctrl.vvp layout extracted

# each block in its own Magic run, then the core that places and wires them
layout: build/layout/core.mag

build/blocks/%.done: layout/%.tcl
	rm -rf build/blocks/$*
	mkdir -p build/blocks/$*
	cd build/blocks/$* && $(MAGIC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	test -f build/blocks/$*/build/layout/$*.mag
	touch $@

# sw and bias share their row placer and wiring
build/blocks/sw.done build/blocks/bias.done: layout/rows_begin.tcl layout/rows_end.tcl

build/layout/core.mag: layout/core.tcl $(BLOCKS:%=build/blocks/%.done)
	rm -rf build/layout
	$(MAGIC) layout/core.tcl > build/core_magic.log 2>&1 < /dev/null
	test -f $@

# Magic's netlist of the core as signoff extracts it, with its parallel transistors merged for
# simulation
extracted: build/extracted/core_reduced.spice

build/extracted/core_reduced.spice: build/layout/core.mag scripts/reduce_netlist.py
	signoff extract signoff/extra/magic.toml core
	$(PYTHON) scripts/reduce_netlist.py build/extracted/core.spice $@

build/ctrl.json: rtl/ctrl.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/ctrl_yosys.log -p "$(CTRL_SYNTH)"

# gate-level logic for ngspice's d_cosim, used where the transistor netlist is too slow
build/ctrl.vvp: build/ctrl.json
	printf '`timescale 1ns/1ps\n' > build/timescale.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.2' -o $@ build/timescale.v \
		$(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v build/ctrl_gates.v

build/ctrl.spice: build/ctrl.json scripts/json2spice.py
	$(PYTHON) scripts/json2spice.py build/ctrl.json $(CELL_SPICE) $@ --top ctrl --ports "$(CTRL_PORTS)"

# the layout picture of the documentation, committed
plots: build/extracted/core_reduced.spice
	$(PYTHON_EXE) scripts/plot_layout.py build/extracted/core.gds doc/core_layout.png

clean:
	rm -rf build
