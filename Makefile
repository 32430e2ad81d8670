CELLS := input_network comparator level_shifter ramp_generator bias level_up
PYTHON ?= python3
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory'
export PDK ?= ihp-sg13g2

.PHONY: all python netlists logic layout picture plots test conversion flow sweep crossings clean

all: python netlists logic layout

# the measurement scripts' packages, so that a fresh machine needs no step of its own
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(CELLS:%=build/netlist/%.spice)

# xschem leaves no netlist and exits 0 when a symbol is missing, so the rule checks for one
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit $* in $@"; exit 1; }
	@! grep -iE 'error|not found|missing' build/netlist/$*.log

LOGIC := rtl/gray_counter.sv rtl/capture.sv rtl/readout.sv rtl/capture_cosim.sv
TOP := rtl/gray_counter.sv rtl/capture.sv rtl/readout.sv rtl/sequencer.sv rtl/calibration.sv rtl/missca_logic.sv

logic: build/logic/capture_cosim.vvp build/logic/capture_tb.vvp build/logic/sequencer_cosim.vvp build/logic/logic_cosim.vvp \
	build/logic/missca_logic.vvp

build/logic/capture_cosim.vvp: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s capture_cosim -o $@ $^

build/logic/capture_tb.vvp: $(LOGIC) rtl/capture_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s capture_tb -o $@ $^

build/logic/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

build/logic/logic_cosim.vvp: $(TOP) rtl/logic_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s logic_cosim -o $@ $^

# the logic bench compiles its own copy with the model; this one is the top alone, for the flow and a quick check
build/logic/missca_logic.vvp: $(TOP)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s missca_logic -o $@ $^

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/comparator.gds

# magic saves into its working folder, so it runs in build/layout; the kit's deck judges the result
build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/comparator.tcl comparator.gds > comparator.log 2>&1
	@grep -q '^comparator bbox' build/layout/comparator.log || { tail -20 build/layout/comparator.log; exit 1; }

# the drawn comparator as the PNG in doc/, with the klayout module of the EDA python
PYTHON_EXE ?= python3

picture: build/layout/comparator.gds
	$(PYTHON_EXE) layout/png.py $< doc/comparator-layout.png

# the datasheet's plots in doc/, from the typical corner of the last `make test`
plots: python
	$(PYTHON) -m missca.plots build/signoff/missca/spec doc

# the tests, then every sign-off configuration; only SIGNOFF PASS is signed off
test: all
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# a typical-corner conversion of one column in the array
conversion: all
	signoff sim signoff/missca.toml conversion --corner tt --samples 0

# the logic through the OpenROAD flow, with its slack, violations and power; everything lands in build/flow
flow:
	signoff sim signoff/missca.toml flow --corner tt --samples 0

# typical-corner conversions across the range, outside CI; the table lands in build/sweep/sweep.md
sweep: all
	$(PYTHON) -m missca.conversion --sweep

# each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS := ss_high_cold,ff_low_hot,ss_cold_bcs,ff_hot_wcs

crossings: all
	signoff sim crossings/missca.toml stage2 delay noise conversion --corner $(CROSSINGS) --samples 0 -j 2 > build/crossings.log 2>&1; \
	status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
