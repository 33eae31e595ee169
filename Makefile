VENV := build/venv
PYTHON := $(VENV)/bin/python
# the sign-off benches call python3, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/lethe.toml
BENCH ?= loop
CORNER ?= tt

.PHONY: all netlist models rtl venv layout layout-plot extracted test loop capture noise noise-check corrector-design \
  corrector-offset bench signoff clean

all: netlist models rtl venv layout extracted

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

netlist: $(NETLISTS)

# xschem runs started together can fail without an undo store in memory
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# design-time model headers, the same files that signoff includes at each corner
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
models: build/models/tt.spice build/models/ss_hot.spice build/models/ff_cold.spice

build/models/tt.spice: PROC = tt
build/models/tt.spice: RC = typical
build/models/tt.spice: RCFILE = nom
build/models/tt.spice: VDD = 1.8
build/models/tt.spice: TEMP = 25
build/models/ss_hot.spice: PROC = ss
build/models/ss_hot.spice: RC = high
build/models/ss_hot.spice: RCFILE = high
build/models/ss_hot.spice: VDD = 1.71
build/models/ss_hot.spice: TEMP = 125
build/models/ff_cold.spice: PROC = ff
build/models/ff_cold.spice: RC = low
build/models/ff_cold.spice: RCFILE = low
build/models/ff_cold.spice: VDD = 1.89
build/models/ff_cold.spice: TEMP = -40
build/models/%.spice:
	@mkdir -p build/models
	@{ echo '* $* models'; \
	  echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
	  for f in continuous/parameters_fet_$(PROC) continuous/parameters_res_$(RCFILE) continuous/parameters_cap_$(RCFILE) \
	    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/$(PROC) corners/$(PROC)/specialized_cells \
	    rescap/res_$(RC)__cap_$(RC) rescap/res_$(RC)__cap_$(RC)__lin; do echo ".include $(COMBINED)/$$f.spice"; done; \
	  echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'; \
	  echo '.temp $(TEMP)'; echo '.param vdd=$(VDD)'; } > $@

# logic for d_cosim, its synthesis and the gate-level model that gives the activity for power
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
rtl: build/rtl/lethe_ctrl_cosim.vvp build/rtl/lethe_ctrl.synth.v build/rtl/lethe_ctrl_gate_cosim.vvp

build/rtl/lethe_ctrl_cosim.vvp: rtl/lethe_ctrl.sv rtl/lethe_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/lethe_ctrl.synth.v: rtl/lethe_ctrl.sv flow/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/lethe_ctrl.synth.log -c flow/synth.tcl

# a gate delay of 0.1 ns, so that the deepest path still settles within the 20 ns reference period
build/rtl/lethe_ctrl_gate_cosim.vvp: build/rtl/lethe_ctrl.synth.v rtl/lethe_ctrl_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.1 -o $@ $(GATE_MODELS) $^

# the ring and its bank, drawn by Magic from one Tcl script into GDS, never committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/lethe_ring.gds

build/layout/lethe_ring.gds: layout/lethe_ring.tcl
	@mkdir -p build/layout
	cd build/layout && LAYOUT_DIR=$(CURDIR)/build/layout \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lethe_ring.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@! grep -i -E '^error|error parsing' build/layout/magic.log
	@test -s build/layout/lethe_ring.gds && test -s build/layout/lethe_bank.gds

# doc/layout.png, drawn from the built GDS by the Python that has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout doc/layout.png

# their extraction by Magic through signoff, and the netlist that every bench simulates: the same
# with parallel fingers merged into multiplied devices (lethe/extraction.py)
extracted: build/extracted/lethe_ring.merged.spice build/extracted/lethe_bank.merged.spice

build/extracted/lethe_ring.spice build/extracted/lethe_bank.spice &: build/layout/lethe_ring.gds \
  build/xschem/lethe_ring.spice build/xschem/lethe_bank.spice
	signoff extract signoff/lethe_ring.toml -D merged= lethe_ring lethe_bank

build/extracted/%.merged.spice: build/extracted/%.spice lethe/extraction.py $(VENV)/installed
	$(PYTHON) -m lethe extraction $< $@

test: all
	$(PYTHON) -m pytest -q tests

loop: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lethe loop --plot doc/lock_transient.png

capture: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lethe capture

noise: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lethe noise --plot doc/phase_noise.png

# a seeded transient of the free ring against the noise bench's estimate for one device, outside sign-off
noise-check: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lethe noise --cross-check

# the output buffer alone from power-up with raw duties of 45 and 55 %, outside sign-off
corrector-design: all
	@mkdir -p build/corrector-design/$(CORNER)
	sed -e 's|build/models/tt.spice|$(CURDIR)/build/models/$(CORNER).spice|' \
	  -e 's|build/xschem/lethe_obuf.spice|$(CURDIR)/build/xschem/lethe_obuf.spice|' \
	  benches/obuf_tb.sp > build/corrector-design/$(CORNER)/obuf_tb.sp
	cd build/corrector-design/$(CORNER) && { ngspice -b obuf_tb.sp > obuf_tb.log 2>&1; status=$$?; \
	  grep -E '^[a-z0-9_]+ = ' obuf_tb.log; exit $$status; }

# the corrector amplifier's input offset over fixed mismatch seeds
corrector-offset: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lethe corrector --offset

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the drawn ring's configuration runs beside the main one, whose loop bench sets the wall time
signoff: all
	signoff run signoff/lethe_ring.toml > build/signoff_ring.log 2>&1 & ring=$$!; \
	signoff run $(CONFIG); main=$$?; \
	wait $$ring; ring=$$?; \
	cat build/signoff_ring.log; \
	test $$main -eq 0 && test $$ring -eq 0

clean:
	rm -rf build
