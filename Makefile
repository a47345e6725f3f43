# ------------------------------------------------------------------------------
# Makefile: benches, tests and sign-off of nanbgr
# ------------------------------------------------------------------------------

CONFIG          := signoff/nanbgr.toml
CROSSING        := signoff/crossings/nanbgr_crossings.toml
BENCHES         := dc psrr loop_core loop_vreg startup low_state idle ripple testmode model
BLOCKS          := prereg prereg_loop prereg_psrr prereg_tran testmux vddl_first
SIGNOFF_CORNERS := tt ss_cold ff_hot
CORNERS         := ss_hot_3v0 ff_cold_3v0 sf_hot_3v0 fs_cold_5v5 ss_cold_5v5 ss_cold_low_rc ff_hot_high_rc tt_cold_high_rc sf_cold_high_rc
PYTHON          ?= python3
CORNER          ?= tt
JOBS            ?= $(shell nproc)

.PHONY: setup results test signoff layout centroids block crossings mismatch datasheet spectrum logic flow clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Every sign-off bench once at one corner, side by side, then one table
results: setup layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/results
	@echo
	@cat build/results/spec/table.md

test: setup
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run $(CONFIG)

# Layout: each drawn block's script runs in a folder of its own, where Magic
# writes the cell, its generated devices and the GDS. The macro's script reads
# the blocks' cells from their folders and adds the LEF. Magic carries on
# after an error in a batch script, so the log is checked.
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/nanbgr_*.tcl))
LAYOUT_CELLS  := $(LAYOUT_BLOCKS) nanbgr

.PHONY: $(LAYOUT_CELLS:%=layout-%)
layout: $(LAYOUT_CELLS:%=layout-%)

layout-nanbgr: $(LAYOUT_BLOCKS:%=layout-%)

$(LAYOUT_CELLS:%=layout-%): layout-%:
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "^Error" build/layout/$*/magic.log || [ ! -s build/layout/$*/$*.gds ]; then \
	  grep "^Error" build/layout/$*/magic.log; echo "layout: Magic failed, see build/layout/$*/magic.log"; exit 1; \
	fi
	@if [ $* = nanbgr ] && [ ! -s build/layout/nanbgr/nanbgr.lef ]; then \
	  echo "layout: no LEF, see build/layout/nanbgr/magic.log"; exit 1; \
	fi

# Centroid offsets of the core's matched groups, read from the drawn cell
centroids: layout-nanbgr_core
	$(PYTHON) -m measure.centroid build/layout/nanbgr_core/nanbgr_core.mag

# One block bench at one corner: make block BENCH=prereg CORNER=ss_hot_3v0
# Block benches probe devices by their schematic names, which the extracted
# netlists renumber, so they run on the schematics.
block: layout
	signoff sim $(CROSSING) $(BENCH) --corner $(CORNER) --samples 0 --schematic --out build/block/$(BENCH)_$(CORNER)

# Every bench once at each crossing that the sign-off corners leave out
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    echo "== signoff sim $(CROSSING) $$bench --corner $$corner --samples 0"; \
	    signoff sim $(CROSSING) $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner 2>&1 | tee build/crossings/$$bench.$$corner.log; \
	  done; \
	  for bench in $(BLOCKS); do \
	    echo "== signoff sim $(CROSSING) $$bench --corner $$corner --samples 0 --schematic"; \
	    signoff sim $(CROSSING) $$bench --corner $$corner --samples 0 --schematic \
	      --out build/crossings/$$bench.$$corner 2>&1 | tee build/crossings/$$bench.$$corner.log; \
	  done; \
	done
	@for corner in $(SIGNOFF_CORNERS); do \
	  echo "== signoff sim $(CROSSING) vddl_first --corner $$corner --samples 0"; \
	  signoff sim $(CROSSING) vddl_first --corner $$corner --samples 0 \
	    --out build/crossings/vddl_first.$$corner 2>&1 | tee build/crossings/vddl_first.$$corner.log; \
	done

# VREF sigma over 300 mismatch samples and its sensitivity table, at tt
# The table steps devices by name, so it runs on the schematic.
mismatch: layout
	signoff sim $(CONFIG) dc --corner tt --samples 300 --out build/mismatch/dc300
	signoff sim $(CROSSING) mismatch --corner tt --samples 0 --schematic --out build/mismatch/table

# Datasheet: noise and supply current against temperature at the sign-off
# corners, then the curves and tables from a sign-off run (RUN) and these runs.
# Each run is one signoff sim, one ngspice at a time.
RUN           ?= build/signoff/nanbgr
SHEET         := build/datasheet
SHEET_CORNERS := tt ss_cold ff_hot
SHEET_TEMPS   := -40 27 125

datasheet: setup layout
	rm -rf $(SHEET)
	@for corner in $(SHEET_CORNERS); do \
	  echo "== signoff sim $(CROSSING) noise --corner $$corner --samples 0"; \
	  signoff sim $(CROSSING) noise --corner $$corner --samples 0 --out $(SHEET)/noise_$$corner || exit 1; \
	  for temp in $(SHEET_TEMPS); do \
	    echo "== signoff sim $(CONFIG) idle --corner $$corner --samples 0 --at temp=$$temp"; \
	    signoff sim $(CONFIG) idle --corner $$corner --samples 0 --at temp=$$temp \
	      --out $(SHEET)/idle_$${corner}_$$temp || exit 1; \
	  done; \
	done
	$(PYTHON) doc/datasheet.py $(RUN) --extra $(SHEET)

# VREF spectrum of the Verilog-A model under logic ripple on VDD, outside CI
spectrum: setup layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt
	$(PYTHON) doc/model_spectrum.py build/model_tt/spec/model/tt

# Test-mode controller: Icarus testbenches, then the OpenROAD flow
logic:
	signoff sim $(CONFIG) logic --corner tt --samples 0 --out build/logic

flow:
	signoff sim $(CONFIG) flow --corner tt --samples 0 --out build/flow

clean:
	rm -rf build spec
