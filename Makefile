# kinchg build: xschem netlists of the leaf cells, then the benches through signoff
CELLS := kc_bias kc_opamp kc_rdiv kc_core kc_chain kc_det kc_track kc_uvlo
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout model charge test pytest plots clean crossings

all: charge

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and runs started together need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# kc_core is drawn by a Magic Tcl script; signoff reads build/layout/kc_core.mag and its device cells
layout: build/layout/kc_core.mag

build/layout/kc_core.mag: layout/kc_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kc_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/kc_core.gds || { echo "no build/layout/kc_core.gds"; tail -20 build/layout/magic.log; exit 1; }

# the behavioural model, loaded by signoff as OSDI
model: build/model/kinchg.osdi

build/model/kinchg.osdi: model/kinchg.va
	@mkdir -p build/model
	openvaf model/kinchg.va -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

charge: netlists layout model
	signoff sim signoff/kinchg.toml charge --corner tt

pytest:
	python3 -m pytest -q tests

# two jobs at a time, as on the 2-core machine that CI must land on: with more, every simulation takes more
# CPU time (a third more with all eight cores busy)
SIGNOFF_JOBS ?= 2
test: netlists layout model pytest
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

clean:
	rm -rf build spec

# Datasheet plots, each from its own tt run under build/plots (needs matplotlib). doc/charge.png and
# doc/profiles.png read the charge bench's tt run, doc/kc_core.png is build/layout/kc_core.gds drawn by KLayout.
# Float against temperature uses the nominal float row of the crossing configuration, because the locked row
# draws samples.
PLOT_CORNERS := tt ss ff
PLOT_CROSSINGS := ss_cold_hv,ff_hot_lv,ss_passive_low,ff_passive_high
plots: charge layout model
	python3 doc/plot_charge.py build/signoff/kinchg.sim.charge/spec/charge/tt/charge.dat doc/charge.png
	klayout -zz -r layout/png.py
	signoff sim signoff/kinchg.toml detector --corner tt --samples 0 --out build/plots/detector
	python3 doc/plot_detector.py build/plots/detector/spec/detector/tt/detector.dat doc/detector.png
	signoff sim signoff/kinchg.toml wakeup --corner tt --samples 0 --out build/plots/wakeup
	python3 doc/plot_wakeup.py build/plots/wakeup/spec/wakeup/tt/wakeup.dat doc/wakeup.png
	signoff sim signoff/kinchg.toml track --corner tt --samples 0 --out build/plots/track
	python3 doc/plot_track.py build/plots/track/spec/track/tt/track.dat doc/track.png
	signoff sim signoff/kinchg.toml agree --corner tt --samples 0 --out build/plots/agree
	python3 doc/plot_transfer.py build/plots/agree/spec/agree/tt/model_float.dat \
	    build/plots/agree/spec/agree/tt/transistor_float.dat doc/transfer.png
	for corner in $(PLOT_CORNERS); do \
	    signoff sim crossings/kinchg_crossings.toml float --corner $$corner --at temp=0,27,70 --samples 0 -j 2 \
	        --out build/plots/float_$$corner || exit 1; \
	done
	signoff sim crossings/kinchg_crossings.toml float --corner $(PLOT_CROSSINGS) --samples 0 -j 2 \
	    --out build/plots/float_crossings
	python3 doc/plot_float.py $(PLOT_CORNERS:%=build/plots/float_%/spec/values.csv) \
	    build/plots/float_crossings/spec/values.csv doc/float.png
	signoff sim signoff/kinchg.toml efficiency --corner tt --samples 0 --out build/plots/efficiency
	python3 doc/plot_profiles.py build/plots/efficiency/spec/efficiency/tt_vdd_5.0/charge_lco.dat \
	    build/signoff/kinchg.sim.charge/spec/charge/tt/charge.dat doc/profiles.png

# crossing corners with nominal devices, outside make test: every corner runs, each prints its rows as signoff
# judges them, and the target fails if any corner missed a row or could not run
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_passive_low ff_passive_high
CROSSING_BENCHES := buffer detector current wakeup drain powerdown float charge track vset
crossings: netlists layout model
	rm -rf build/crossings
	mkdir -p build/crossings
	@failed=""; for corner in $(CROSSING_CORNERS); do \
	    echo "== crossing $$corner"; \
	    signoff sim crossings/kinchg_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	        --out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.log; \
	    test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: rows missed or not run at$$failed"; exit 1; fi
