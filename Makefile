# anthem-reuse LNA

CELLS := lna_input lna_feedback lna_buffer lna_replica lna_ota lna_bias
DRAWN := lna_input lna_feedback lna_buffer lna_replica
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/lna.toml
BENCH ?= sparam
CORNER ?= tt

.PHONY: netlists layout test sim signoff check crossings gate-resistance clean

netlists: $(CELLS:%=build/%.spice)

# xschem can exit 0 after dropping a symbol it could not find, so the log is checked too
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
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

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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

# once, outside CI: the estimated gate resistance of M1 and M3 added, into doc/gate-resistance.md
gate-resistance: netlists layout
	python3 benches/gate_resistance.py

clean:
	rm -rf build
