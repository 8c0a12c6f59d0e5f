PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM ?= xschem
PYTHON_EXE ?= python3
export PDK_ROOT PDK XSCHEM PYTHON_EXE

CELLS = fw_bias fw_input_stage fw_output_stage fw_feedback
CONFIGS = $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all netlist layout layout-png plots test check crossings noise-ranking leakage linearity overload range-change range-pin clean
.NOTPARALLEL:

all: netlist
	signoff sim signoff/foul_weather.toml field_mill --corner tt --samples 0

netlist:
	tclsh scripts/netlist.tcl $(CELLS)

# every leaf with a layout script is drawn, each by its own short Magic script
LAYOUT_CELLS = $(basename $(notdir $(filter-out layout/procs.tcl,$(wildcard layout/*.tcl))))

layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
	    rm -f build/layout/$$cell.gds; \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/$$cell.tcl </dev/null || exit 1; \
	    test -s build/layout/$$cell.gds || exit 1; \
	done

layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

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
