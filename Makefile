# anthem-reuse LNA

CELLS := lna_input lna_feedback lna_buffer lna_replica lna_ota lna_bias lna_decap
DRAWN := lna_input lna_feedback lna_buffer lna_replica
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/lna.toml
BENCH ?= sparam
CORNER ?= tt

.PHONY: netlists layout test sim signoff check crossings gate-resistance power-sweep ground-sweep clean touchstone plots leaf-views sheets

# xschem wants a writable HOME holding .xschem, and an empty or unset HOME would put that at
# /.xschem, so such a HOME (or one that can't be written) is swapped for one under build/
XSCHEM_HOME := $(shell if [ -n "$$HOME" ] && [ -d "$$HOME" ] && [ -w "$$HOME" ]; then echo "$$HOME"; else echo "$(CURDIR)/build/home"; fi)

netlists: $(CELLS:%=build/%.spice)

# xschem can exit 0 after dropping a symbol it could not find, so the log is checked too
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build "$(XSCHEM_HOME)/.xschem"
	HOME="$(XSCHEM_HOME)" xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build -N $*.spice $< > build/$*.xschem.log 2>&1 || { cat build/$*.xschem.log; exit 1; }
	@if grep -qi 'not found\|error' build/$*.xschem.log; then cat build/$*.xschem.log; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# each drawn leaf from its Magic script; the log must hold the script's last line, so that a
# Tcl error, which Magic reports and exits 0 on, fails the target
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f $*.gds $*.mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@grep -q '^$*: 0 Magic DRC errors' build/layout/$*.log || { tail -20 build/layout/$*.log; rm -f $@; exit 1; }

test: netlists
	python3 -m pytest -q tests

# a bench that writes Touchstone (sparam does) gets its path printed, since signoff sim doesn't
SIM_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.$(BENCH)/spec/$(BENCH)/$(CORNER)

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
	@for touchstone in $(SIM_RUN)/*.s2p; do [ ! -f "$$touchstone" ] || echo "Touchstone: $$touchstone"; done

signoff: netlists layout
	signoff run $(CONFIG)

# the whole check that CI runs: tests, every configuration, then what is still open
check: netlists layout
	python3 -m pytest -q tests
	signoff lock
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"; cat signoff/pending

# once, outside CI: the benches at the crossings of the ranges, into doc/crossings.md
crossings: netlists layout
	python3 benches/crossings.py

# once, outside CI: the sparam and estimates benches at every corner, and the noise breakdown with
# the estimates, into doc/gate-resistance.md
gate-resistance: netlists layout
	python3 benches/gate_resistance.py

# once, outside CI: the whole IP's input-power sweep at tt and ss_cold, into doc/power-sweep.md
power-sweep: netlists layout
	python3 benches/power_sweep.py

# once, outside CI: the common ground inductance that the package bench tolerates, into doc/ground-sweep.md
ground-sweep: netlists layout
	python3 benches/ground_sweep.py

clean:
	rm -rf build

# datasheet material, outside CI: the sparam bench at each corner as Touchstone, the plots, the leaf views
SPEC_CORNERS = $(shell python3 -c 'import tomllib; print(*(corner["name"] for corner in tomllib.load(open("signoff/lna.limits.toml", "rb"))["corner"]))')
SETTINGS := high:sparam low:sparam_low

# signoff sim empties its folder on every run, so each corner's file is copied before the next
touchstone: netlists layout
	rm -rf build/touchstone
	@mkdir -p build/touchstone
	@corners="$(SPEC_CORNERS)"; [ -n "$$corners" ] || { echo "touchstone: no corners in signoff/lna.limits.toml"; exit 1; }; \
	for pair in $(SETTINGS); do \
		setting=$${pair%%:*}; bench=$${pair#*:}; runs=build/signoff/lna.sim.$$bench/spec/$$bench; \
		for corner in $$corners; do \
			signoff sim $(CONFIG) $$bench --corner $$corner || { echo "touchstone: the $$bench bench failed at $$corner"; exit 1; }; \
			[ -s $$runs/$$corner/sparam.s2p ] || { echo "touchstone: the $$bench bench wrote no sparam.s2p at $$corner"; exit 1; }; \
			cp $$runs/$$corner/sparam.s2p build/touchstone/lna_$${setting}_$$corner.s2p && echo "build/touchstone/lna_$${setting}_$$corner.s2p"; \
		done; \
	done

# compression at tt and at ss_cold, where the model's 1 dB point is lowest
plots:
	python3 scripts/plots.py --compression-corner tt --compression-corner ss_cold

leaf-views: layout
	@[ -n "$(PYTHON_EXE)" ] || { echo "leaf-views: PYTHON_EXE must name a Python with KLayout's module"; exit 1; }
	$(PYTHON_EXE) scripts/leaf_views.py

# the leaf schematics as pictures for the datasheet, committed in doc/sheets/ and written by
# scripts/sheets.py, which draws xschem's SVG of each sheet with ImageMagick
sheets: $(CELLS:%=doc/sheets/%.png)

doc/sheets/%.png: xschem/%.sch scripts/sheets.py
	@mkdir -p "$(XSCHEM_HOME)/.xschem"
	HOME="$(XSCHEM_HOME)" python3 scripts/sheets.py --rcfile $(XSCHEMRC) --out doc/sheets $*
