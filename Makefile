# ---------------------------------------------------------------- Makefile
# Dig-Ramp build, tests and benches
# ----------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/dig_ramp.toml
CORNER  ?= tt

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist rtl layout flow test convert signoff crossings model-parameters records clean

all: netlist rtl layout

# ---------------------------------------------------------------- netlists

netlist: $(NETLISTS)

# xschem writes the top level with its .subckt lines commented out
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(dir $@)) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layout

layout: $(LAYOUTS:%=build/layout/%.gds)

# each script draws one block and writes CELL.mag and CELL.gds where it runs
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 </dev/null
	@test -s $@ -a -s build/layout/$*.mag || { echo "magic wrote no $@; see build/layout/$*.log"; exit 1; }

# ---------------------------------------------------------------- control logic

rtl: build/rtl/dig_ramp_ctrl.vvp

build/rtl/dig_ramp_ctrl.vvp: rtl/dig_ramp_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# stock ORFS on ihp-sg13g2 in build/flow, then its slacks and power
flow:
	$(PYTHON) flow/run.py

# ---------------------------------------------------------------- checks

test:
	$(PYTHON) -m pytest -q tests

convert: all
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

# benches at crossings of the corner ranges, outside CI
crossings: all
	runs/crossings.sh

# ---------------------------------------------------------------- model records

MODEL_RUNS ?= build/signoff/dig_ramp/spec/model

# the logic testbench's parameters, from the model bench at tt
model-parameters: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/signoff/model_tt
	cp build/signoff/model_tt/spec/model/tt/model_parameters.json tests/cases/model_tt.json

# code density and a 16384-sample spectrum at each corner of a sign-off run
records:
	$(PYTHON) -m digramp.records $(wildcard $(MODEL_RUNS)/*/model_parameters.json)

clean:
	rm -rf build

