CELLS := input_network comparator level_shifter ramp_generator bias level_up
PYTHON ?= python3
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory'
export PDK ?= ihp-sg13g2

.PHONY: all netlists logic test conversion sweep clean

all: netlists logic

netlists: $(CELLS:%=build/netlist/%.spice)

# xschem leaves no netlist and exits 0 when a symbol is missing, so the rule checks for one
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit $* in $@"; exit 1; }
	@! grep -iE 'error|not found|missing' build/netlist/$*.log

LOGIC := rtl/gray_counter.sv rtl/capture.sv rtl/readout.sv rtl/capture_cosim.sv

logic: build/logic/capture_cosim.vvp build/logic/capture_tb.vvp

build/logic/capture_cosim.vvp: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s capture_cosim -o $@ $^

build/logic/capture_tb.vvp: $(LOGIC) rtl/capture_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s capture_tb -o $@ $^

# the tests, then every sign-off configuration; only SIGNOFF PASS is signed off
test: all
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# a typical-corner conversion of one column in the array
conversion: all
	signoff sim signoff/missca.toml conversion --corner tt --samples 0

# typical-corner conversions across the range, outside CI; the table lands in build/sweep/sweep.md
sweep: all
	$(PYTHON) -m missca.conversion --sweep

clean:
	rm -rf build
