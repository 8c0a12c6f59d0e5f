PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM ?= xschem
PYTHON_EXE ?= python3
export PDK_ROOT PDK XSCHEM PYTHON_EXE

CELLS = fw_bias fw_input_stage fw_output_stage fw_feedback
CONFIGS = signoff/foul_weather.toml signoff/core.toml

.PHONY: all netlist layout layout-png plots test check crossings noise-ranking leakage linearity overload range-change range-pin clean
.NOTPARALLEL:

all: netlist
	signoff sim signoff/foul_weather.toml field_mill --corner tt --samples 0

netlist:
	tclsh scripts/netlist.tcl $(CELLS)

layout:
	mkdir -p build/layout
	rm -f build/layout/fw_input_stage.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/fw_input_stage.tcl </dev/null
	test -s build/layout/fw_input_stage.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/fw_input_stage.gds doc/fw_input_stage_layout.png

plots: layout-png linearity
	tclsh scripts/plots.tcl

test:
	tclsh tests/run.tcl

check: netlist layout test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

crossings: netlist layout
	tclsh scripts/records.tcl crossings

noise-ranking: netlist layout
	tclsh scripts/records.tcl noise-ranking

leakage: netlist layout
	tclsh scripts/records.tcl leakage

linearity: netlist layout
	tclsh scripts/records.tcl linearity

overload: netlist layout
	tclsh scripts/records.tcl overload

range-change: netlist layout
	tclsh scripts/records.tcl range-change

range-pin: netlist layout
	tclsh scripts/records.tcl range-pin

clean:
	rm -rf build
