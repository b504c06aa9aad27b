# gelresiduestage build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

.PHONY: all netlist clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@

clean:
	rm -rf build

# Conversion control in Icarus

.PHONY: rtl logic flow

rtl: build/rtl/conversion_control.vvp

build/rtl/conversion_control.vvp: rtl/conversion_control.sv rtl/conversion_control_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s conversion_control_cosim -o $@ $^

build/rtl/conversion_control_tb.vvp: rtl/conversion_control.sv tests/logic/conversion_control_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s conversion_control_tb -o $@ $^

logic: build/rtl/conversion_control_tb.vvp
	vvp -n $< | tee build/rtl/conversion_control_tb.log
	grep -qx 'failures = 0' build/rtl/conversion_control_tb.log
	grep -qx 'unknown_outputs = 0' build/rtl/conversion_control_tb.log

# Routed on the stock flow, runs in build/flow
flow:
	flow/run_flow.sh
