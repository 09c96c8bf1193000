# ============================================================================
# Makefile    emmlna simulation, tests and sign-off
# ============================================================================

CORNER ?= tt
CONFIG := signoff/emmlna.toml
SIMDIR  = build/signoff/emmlna.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all deps sim p1db pulse tone startup test unit signoff clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	tclsh tests/all.tcl

signoff: deps
	cat signoff/pending
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
