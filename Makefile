# ------------------------------------------------------------------------------
# Makefile: benches, tests and sign-off of nanbgr
# ------------------------------------------------------------------------------

CONFIG  := signoff/nanbgr.toml
BENCHES := dc psrr loop_core loop_vreg startup idle testmode
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: setup results test signoff block crossings layout clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Every sign-off bench at one corner, then one table
results: setup layout
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@echo
	@head -n 2 build/signoff/nanbgr.sim.dc/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/nanbgr.sim.$$bench/spec/table.md; done

test: setup
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run $(CONFIG)

# Core layout: Magic writes the cell and its generated devices, then the GDS.
# Magic carries on after an error in a batch script, so the log is checked.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/nanbgr_core.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "^Error" build/layout/magic.log || [ ! -s build/layout/nanbgr_core.gds ]; then \
	  grep "^Error" build/layout/magic.log; echo "layout: Magic failed, see build/layout/magic.log"; exit 1; \
	fi

# One block bench: make block DECK=benches/block/prereg.sp CORNER=ss_cold
block:
	tools/blockbench $(DECK) $(CORNER)

# Crossings that the sign-off corners leave out, run by hand before the
# corners close
CROSSINGS := ss:3.0:125:nom:1.62 ff:3.0:-40:nom:1.62 ss:5.5:-40:nom:1.62 \
             ss:3.0:-40:low:1.62 ff:5.5:125:high:1.98

crossings:
	@for deck in benches/block/*.sp; do \
	  for corner in $(CROSSINGS); do \
	    echo "== $$deck at $$corner"; tools/blockbench $$deck $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build spec
