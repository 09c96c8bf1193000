# ============================================================================
# Makefile    emmlna simulation, tests and sign-off
# ============================================================================

CORNER  ?= tt
CONFIG  := signoff/emmlna.toml
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
SIMDIR   = build/signoff/emmlna.sim.$(1)/spec/$(1)/$(CORNER)

STAGES  := emmlna_stage1 emmlna_stage2 emmlna_buffer
PYTHON_EXE ?= python3
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps sim p1db pulse tone startup loop diag layout pex layout-plots crossings mismatch test unit signoff clean

all: test

# ----------------------------------------------------------------------------
# Tools that the machine image may lack
# ----------------------------------------------------------------------------
deps:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed: the project needs it for every run" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "ngspice is not installed" >&2; exit 1; }
	@command -v magic >/dev/null 2>&1 || { echo "magic is not installed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Single benches at one corner
# ----------------------------------------------------------------------------
sim: deps
	signoff sim $(CONFIG) sp --corner $(CORNER)
	tclsh tcl/plot_sp.tcl $(call SIMDIR,sp) doc/plots/sp_$(CORNER).png $(CORNER)

p1db: deps
	signoff sim $(CONFIG) p1db --corner $(CORNER)

pulse: deps
	signoff sim $(CONFIG) pulse --corner $(CORNER)
	tclsh tcl/plot_pulse.tcl $(call SIMDIR,pulse) doc/plots/pulse_$(CORNER).png $(CORNER)

tone: deps
	signoff sim $(CONFIG) tone --corner $(CORNER)

startup: deps
	signoff sim $(CONFIG) startup --corner $(CORNER)

loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

# device operating points and noise shares, on the schematic
diag: deps
	signoff sim $(CONFIG) diag --corner $(CORNER) --schematic

# ----------------------------------------------------------------------------
# Design sweeps outside CI
# ----------------------------------------------------------------------------
JOBS ?= 6

# every crossing that no locked corner covers, on the sign-off's netlists
crossings: deps layout
	rm -rf build/crossings
	tclsh tcl/crossings.tcl configs build/crossings
	@# a run whose row misses exits 1, and the table lists it; the table step
	@# fails where a run printed no figure at all
	-xargs -P $(JOBS) -d '\n' -n 1 sh -c < build/crossings/jobs.txt
	tclsh tcl/crossings.tcl table build/crossings doc/crossings.rst

# 300 fixed-seed mismatch samples of the sp bench at tt
mismatch: deps layout
	signoff sim $(CONFIG) sp --corner tt --samples 300 > build/mismatch_sp.log 2>&1
	tail -n 20 build/mismatch_sp.log

# ----------------------------------------------------------------------------
# Layout of the three signal stages
# ----------------------------------------------------------------------------
layout: deps $(STAGES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$@ was not written, see build/layout/$*.log" >&2; exit 1; }

# extracted netlists of the drawn stages in build/extracted/, then the sp bench
# at CORNER on the chain that simulates them
pex: layout
	@for stage in $(STAGES); do \
	  signoff extract signoff/$$stage.toml $$stage || exit 1; \
	done
	signoff sim $(CONFIG) sp --corner $(CORNER)

# pictures of the drawn stages, committed in doc/plots
layout-plots: layout
	@for stage in $(STAGES); do \
	  echo "render $$stage"; \
	  $(PYTHON_EXE) layout/render.py build/layout/$$stage.gds doc/plots/$$stage.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	tclsh tests/all.tcl

# every configuration runs whole; any failure fails the target at the end
signoff: deps layout
	cat signoff/pending
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
