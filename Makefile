# ============================================================================
# Makefile    emmlna simulation, tests and sign-off
# ============================================================================

CORNER  ?= tt
CONFIG  := signoff/emmlna.toml
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
SIMDIR   = build/signoff/emmlna.sim.$(1)/spec/$(1)/$(CORNER)

STAGES  := emmlna_stage1 emmlna_stage2 emmlna_buffer
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps sim p1db pulse tone startup layout test unit signoff clean

all: test

# ----------------------------------------------------------------------------
# Tools that the machine image may lack
# ----------------------------------------------------------------------------
deps:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed: the project needs it for every run" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "ngspice is not installed" >&2; exit 1; }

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

# ----------------------------------------------------------------------------
# Layout of the three signal stages
# ----------------------------------------------------------------------------
layout: $(STAGES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$@ was not written, see build/layout/$*.log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	tclsh tests/all.tcl

# every configuration runs whole, and the first failure ends the target
signoff: deps layout
	cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
