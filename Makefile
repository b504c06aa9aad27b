# gelresiduestage build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Python packages in a project venv, first on PATH for the benches' posts and the tests
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

.PHONY: all netlist clean test stage trim venv stdcell logic-delay thd-split-record reltol-record xtrtol-record method-record layout latchup pictures crossings

all: netlist rtl venv stdcell layout

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the kit's standard-cell netlist, for decks run outside signoff
stdcell: build/stdcell/sg13g2_stdcell.spice

build/stdcell/sg13g2_stdcell.spice: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
	@mkdir -p $(@D)
	cp $< $@

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@

clean:
	rm -rf build

test: netlist rtl venv
	python3 -m pytest -q tests
	$(MAKE) logic
	$(MAKE) latchup

# whole stage at typical: the codes bench lists each level's code and
# residue, the THD bench gives the figure (two ngspice runs side by side)
stage: all
	signoff sim signoff/gelresiduestage.toml conversion --corner typ
	signoff sim signoff/gelresiduestage.toml thd --corner typ

# THD records at typical, each written to build/records. Each split run takes two
# threads, so run nothing else meanwhile.
THD_RUN := signoff sim signoff/gelresiduestage.toml thd --corner typ
THD_FOLDER := spec/thd/typ
RELTOL_4 := method=trap reltol=1e-4 klu rshunt=1e12
GEAR := method=gear reltol=1e-3 klu rshunt=1e12

# the two 32-sample decks against one 66-conversion deck (about an hour of one thread)
thd-split-record: all
	THD_DECKS=1 $(THD_RUN) --out build/thd_single
	$(THD_RUN) --out build/thd_split
	python3 -m gelres.thdrecord build/records/thd_split.md "one deck of 66" build/thd_single/$(THD_FOLDER) \
	  "two decks of 34" build/thd_split/$(THD_FOLDER)

# THD at reltol 1e-3, the benches' setting, against 1e-4
reltol-record: all
	$(THD_RUN) --out build/thd_reltol3
	THD_OPTIONS="$(RELTOL_4)" $(THD_RUN) --out build/thd_reltol4
	python3 -m gelres.thdrecord build/records/reltol.md "reltol 1e-3" build/thd_reltol3/$(THD_FOLDER) \
	  "reltol 1e-4" build/thd_reltol4/$(THD_FOLDER)

# THD at the trtol of 1 that ngspice forces with XSPICE devices, against xtrtol 7
xtrtol-record: all
	$(THD_RUN) --out build/thd_xtrtol1
	THD_XTRTOL=7 $(THD_RUN) --out build/thd_xtrtol7
	python3 -m gelres.thdrecord build/records/xtrtol.md "trtol 1" build/thd_xtrtol1/$(THD_FOLDER) \
	  "xtrtol 7" build/thd_xtrtol7/$(THD_FOLDER)

# THD with gear integration and the default step limit, the benches' setting until
# trapezoidal with 20 ps steps replaced it
method-record: all
	THD_OPTIONS="$(GEAR)" THD_MAX_STEP=100p $(THD_RUN) --out build/thd_gear
	$(THD_RUN) --out build/thd_trap
	python3 -m gelres.thdrecord build/records/method.md "gear" build/thd_gear/$(THD_FOLDER) \
	  "trapezoidal" build/thd_trap/$(THD_FOLDER)

# production procedure at every corner at once, then the committed tables
trim: all
	rm -rf build/trim && mkdir -p build/trim
	TRIM_WRITE=$(abspath build/trim) signoff sim signoff/gelresiduestage.toml trim --out build/trim_runs; \
	  status=$$?; python3 -m gelres.trimtable build/trim && exit $$status

# each block's shortest bench, the front end's thresholds and the code centres at the
# crossings of benches/crossings.toml, which CI does not run (about seven hours of one thread)
CROSS_CORNERS := $(shell awk '/^\[\[corner\]\]/ {corner = 1; next} corner && /^name/ {print $$3; corner = 0}' \
  benches/crossings.toml | tr -d '"' | paste -sd, -)
CROSS_BENCHES := vtc residue_gen cutoff_clock cdac_half phase_gen conversion_control logic_delay \
  bias_loop fia_replica fia threshold
CROSS_SIM = signoff sim benches/crossings.toml --corner $(CROSS_CORNERS) --samples 0 -j $${CROSS_JOBS:-$$(nproc)}

crossings: all
	@mkdir -p build/records
	$(CROSS_SIM) $(CROSS_BENCHES) --out build/crossings/blocks > build/records/crossings.log 2>&1; \
	  blocks=$$?; $(CROSS_SIM) centres --out build/crossings/centres >> build/records/crossings.log 2>&1; \
	  centres=$$?; python3 -m gelres.crossings build/records/crossings.md benches/crossings.toml \
	  build/records/crossings.log build/crossings/blocks build/crossings/centres && \
	  [ $$blocks = 0 ] && [ $$centres = 0 ]

# bridge delays of the conversion control at every corner, rewrites spice/logic_delay.spice
logic-delay: venv
	signoff sim signoff/gelresiduestage.toml logic_delay --corner typ,slow,fast --out build/logic_delay
	python3 -m gelres.logicdelay build/logic_delay/spec

# Conversion control in Icarus

.PHONY: rtl logic flow

rtl: build/rtl/conversion_control.so

# Verilator model for d_cosim in the whole-stage benches. vlnggen names its library after the
# first .v file it is given, so with .sv sources it writes ".so", which we rename.
build/rtl/conversion_control.so: rtl/conversion_control_cosim.sv rtl/conversion_control.sv
	rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	cd build/rtl/verilator && ngspice vlnggen $(abspath $^) > vlnggen.log 2>&1
	mv build/rtl/verilator/.so $@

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

# Drawn core

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
DRAWN := fia cutoff_clock fia_replica

layout: $(patsubst %,build/gds/%.gds,$(DRAWN))

# Magic reports a script error and still exits 0, so the log is read. EXTBlock is then
# added over the rppd bodies, which Magic's GDS leaves out.
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@! grep -q "Error parsing" build/layout/$*.log || { grep "Error parsing" build/layout/$*.log; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# the kit's deck passes an N+ shape with any part near a tie, so each part is checked
latchup: layout venv
	$(VENV)/bin/python -m gelres.latchup $(patsubst %,build/gds/%.gds,$(DRAWN))

# layout pictures for the documents
pictures: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/snapshot.py build/gds/$$cell.gds doc/layout_$$cell.png; done
