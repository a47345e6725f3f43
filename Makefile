# ------------------------------------------------------------------------------
# Makefile: benches, tests and sign-off of nanbgr
# ------------------------------------------------------------------------------

CONFIG    := signoff/nanbgr.toml
CROSSING  := signoff/crossings/nanbgr_crossings.toml
BENCHES   := dc psrr loop_core loop_vreg startup idle ripple testmode
BLOCKS    := prereg prereg_loop prereg_psrr prereg_tran testmux
CORNERS   := ss_hot_3v0 ff_cold_3v0 sf_hot_3v0 fs_cold_5v5 ss_cold_5v5 ss_cold_low_rc ff_hot_high_rc
PYTHON    ?= python3
CORNER    ?= tt

.PHONY: setup results test signoff layout block crossings mismatch spectrum clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Every sign-off bench once at one corner, then one table
results: setup layout
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 --out build/results/$$bench || exit 1; \
	done
	@echo
	@head -n 2 build/results/dc/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/results/$$bench/spec/table.md; done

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

# One block bench at one corner: make block BENCH=prereg CORNER=ss_hot_3v0
block: layout
	signoff sim $(CROSSING) $(BENCH) --corner $(CORNER) --samples 0 --out build/block/$(BENCH)_$(CORNER)

# Every bench once at each crossing that the sign-off corners leave out
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CORNERS); do \
	  for bench in $(BENCHES) $(BLOCKS); do \
	    echo "== signoff sim $(CROSSING) $$bench --corner $$corner --samples 0"; \
	    signoff sim $(CROSSING) $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner 2>&1 | tee build/crossings/$$bench.$$corner.log; \
	  done; \
	done

# VREF sigma over 300 mismatch samples and its sensitivity table, at tt
# The table steps devices by name, so it runs on the schematic.
mismatch: layout
	signoff sim $(CONFIG) dc --corner tt --samples 300 --out build/mismatch/dc300
	signoff sim $(CROSSING) mismatch --corner tt --samples 0 --schematic --out build/mismatch/table

# VREF spectrum of the Verilog-A model under logic ripple on VDD, outside CI
spectrum: layout
	$(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt
	$(PYTHON) doc/model_spectrum.py build/model_tt/spec/model/tt

clean:
	rm -rf build spec
