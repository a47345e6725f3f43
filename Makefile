# ------------------------------------------------------------------------------
# Makefile: benches, tests and sign-off of nanbgr
# ------------------------------------------------------------------------------

CONFIG  := signoff/nanbgr.toml
BENCHES := dc psrr loop_core loop_vreg startup idle ripple testmode
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: setup results test signoff block crossings clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Every sign-off bench at one corner on the schematic, then one table
results: setup
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@echo
	@head -n 2 build/signoff/nanbgr.sim.dc/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/nanbgr.sim.$$bench/spec/table.md; done

test: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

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
