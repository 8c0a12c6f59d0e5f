PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM ?= xschem
export PDK_ROOT PDK XSCHEM

CELLS = fw_bias fw_input_stage fw_output_stage fw_feedback
CONFIGS = signoff/foul_weather.toml

.PHONY: all netlist test check crossings noise-ranking leakage clean
.NOTPARALLEL:

all: netlist
	signoff sim signoff/foul_weather.toml field_mill --corner tt --samples 0

netlist:
	tclsh scripts/netlist.tcl $(CELLS)

test:
	tclsh tests/run.tcl

check: netlist test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

crossings: netlist
	tclsh scripts/records.tcl crossings

noise-ranking: netlist
	tclsh scripts/records.tcl noise-ranking

leakage: netlist
	tclsh scripts/records.tcl leakage

clean:
	rm -rf build
