# blendsm build, benches and checks
SHELL := /bin/bash
CONFIG := signoff/blendsm.toml
CORNER ?= tt
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl layout picture run sim test signoff pending check crossings clean

all: netlists rtl

# leaf netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/netlist
	@rm -f $@
	xschem -q -x -r -n -s --rcfile xschemrc --netlist_path build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist from $<"; exit 1; }

# clockgen's netlist carries the cells it instances
CLOCKGEN_CELLS := tripler starved guard ready nand4 nand2 nor2 inverter
build/netlist/clockgen.spice: $(foreach cell,$(CLOCKGEN_CELLS),xschem/$(cell).sch xschem/$(cell).sym)

# the test-mode controller for ngspice's d_cosim, with the Icarus that matches ngspice's libvvp
build/rtl/testctl.vvp: rtl/testctl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/testctl.vvp

# drawn blocks; LVS reads the netlist without the wire estimates, which are not drawn
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ota1.gds build/netlist/ota1_lvs.spice build/layout/integrator1.gds build/netlist/integrator1_lvs.spice

# Magic exits 0 after a script error, so only a fresh GDS counts.
build/layout/ota1.gds: layout/ota1.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl < /dev/null > build/layout/ota1.log 2>&1
	@test -s $@ || { tail -20 build/layout/ota1.log; echo "no layout from layout/ota1.tcl"; exit 1; }

# integrator1 reads ota1's cell from build/layout
build/layout/integrator1.gds: layout/integrator1.tcl build/layout/ota1.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null > build/layout/integrator1.log 2>&1
	@test -s $@ || { grep -i error build/layout/integrator1.log | tail -20; echo "no layout from layout/integrator1.tcl"; exit 1; }

# the layout pictures in doc, from the drawn cells
PICTURES := doc/ota1-layout.png doc/integrator1-layout.png
picture: $(PICTURES)

doc/%-layout.png: build/layout/%.gds layout/picture.tcl
	@rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/picture.tcl < /dev/null > build/layout/picture-$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/picture-$*.log; echo "no picture from layout/picture.tcl"; exit 1; }

build/netlist/ota1_lvs.spice: build/netlist/ota1.spice
	grep -v "^Cwire_" $< > $@

# integrator1's assembly with the leaves that it instances, ota1 being a cell of its own
INTEGRATOR1_LEAVES := build/netlist/switch.spice build/netlist/switch_wide.spice build/netlist/trim.spice
build/netlist/integrator1_lvs.spice: spice/integrator1.spice $(INTEGRATOR1_LEAVES)
	{ cat $(INTEGRATOR1_LEAVES); grep -v "^Cwire_" $<; } > $@

# the whole modulator at typical
run: netlists
	signoff sim $(CONFIG) dc --corner tt

# one bench at one corner: make sim BENCH=comparator CORNER=ss_cold
sim: netlists rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# own tests: measurements, trim procedure, logic
test: netlists rtl
	tclsh tests/run.tcl

signoff: netlists rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the test command that CI runs
check: test signoff pending

# block benches at the crossings of the ranges, outside CI; doc/crossings.rst records the results
CROSSINGS := signoff/crossings/blendsm-crossings.toml
CROSSING_CORNERS := ff_hot_low ss_cold_rc_low ff_hot_rc_high ss_cold_high ff_cold
CROSSING_BENCHES := clockgen comparator switch levelshift stability cmrr junction

crossings: netlists
	@set -o pipefail; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner || exit 1; \
	  done; \
	done 2>&1 | tee build/crossings.log

clean:
	rm -rf build
