# ==============================================================================
# Makefile   Netlists, logic, benches and tests of agrquad
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/agrquad.toml
CROSS   := signoff/crossings.toml
CORNER  ?= tt

# The kit, where the environment does not name it
export PDK      ?= sky130A
export PDK_ROOT ?= /opt/pdk

CELLS := ref_buffer dco_bias dco_core divider retimer tdc clock_gate \
         phase_buffer phase_dummy sampler_load

NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL      := $(sort $(wildcard rtl/*.sv))

.PHONY: all netlist rtl test loop logic dco model bench signoff crossings clean

all: netlist rtl

# ------------------------------------------------------------------------------
# Schematics to SPICE
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist when HOME lacks .xschem, so make it first.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
rtl: build/rtl/agrquad_ctrl.vvp

build/rtl/agrquad_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s agrquad_ctrl -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Benches and tests
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

logic: all
	$(SIGNOFF) sim $(CONFIG) logic

dco: all
	$(SIGNOFF) sim $(CONFIG) dco --corner $(CORNER)

model: all
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

crossings: all
	$(SIGNOFF) run $(CROSS)

clean:
	rm -rf build
