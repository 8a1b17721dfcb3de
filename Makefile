# kinchg build: xschem netlists of the leaf cells, then the benches through signoff
CELLS := kc_bias kc_opamp kc_rdiv kc_core kc_chain kc_det
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists charge test pytest plots clean

all: charge

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and runs started together need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

charge: netlists
	signoff sim signoff/kinchg.toml charge --corner tt

pytest:
	python3 -m pytest -q tests

test: netlists pytest
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build spec

# doc/charge.png is generated from the tt charge run by doc/plot_charge.py (needs matplotlib)
plots: charge
	python3 doc/plot_charge.py build/signoff/kinchg.sim.charge/spec/charge/tt/charge.dat doc/charge.png
