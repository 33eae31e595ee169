PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/lethe.toml
BENCH ?= loop
CORNER ?= tt

.PHONY: all netlist rtl test bench signoff loop clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem runs started together can fail without an undo store in memory
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@

test: netlist rtl
	$(PYTHON) -m pytest -q tests

bench: netlist rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
