# ============================================================================
# Makefile    emmlna simulation, tests and sign-off
# ============================================================================

CORNER  ?= tt
CONFIG  := signoff/emmlna.toml
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
SIMDIR   = build/signoff/emmlna.sim.$(1)/spec/$(1)/$(CORNER)

STAGES  := emmlna_stage1 emmlna_stage2 emmlna_buffer
PYTHON_EXE ?= python3
IVERILOG := iverilog -g2012
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps sim p1db pulse tone startup late loop rg diag layout pex geometry layout-plots crossings mismatch \
        plots-corners p1db-settled blocker \
        model model-records model-pulse test unit signoff datasheet clean

all: test

# ----------------------------------------------------------------------------
# Tools that the machine image may lack
# ----------------------------------------------------------------------------
deps:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed: the project needs it for every run" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "ngspice is not installed" >&2; exit 1; }
	@command -v magic >/dev/null 2>&1 || { echo "magic is not installed" >&2; exit 1; }
	@command -v iverilog >/dev/null 2>&1 || { echo "iverilog is not installed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Single benches at one corner
# ----------------------------------------------------------------------------
sim: deps
	signoff sim $(CONFIG) sp --corner $(CORNER)
	tclsh tcl/plot_sp.tcl $(call SIMDIR,sp) doc/plots/sp_$(CORNER).png $(CORNER)

# The high-gain rows of the p1db and pulse benches are not built yet, so these
# runs exit 1 on them. The plot step fails where a run left no waveform.
p1db: deps
	-signoff sim $(CONFIG) p1db --corner $(CORNER)

pulse: deps
	-signoff sim $(CONFIG) pulse --corner $(CORNER)
	tclsh tcl/plot_pulse.tcl $(call SIMDIR,pulse) doc/plots/pulse_$(CORNER).png $(CORNER)

tone: deps
	signoff sim $(CONFIG) tone --corner $(CORNER)

startup: deps
	signoff sim $(CONFIG) startup --corner $(CORNER)

# both supply ends, as its rows are judged
late: deps
	signoff sim $(CONFIG) late --corner $(CORNER)

loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

# sp bench with the drawn gates' resistance
rg: deps layout
	signoff sim $(CONFIG) rg --corner $(CORNER)
	cat $(call SIMDIR,rg)/gates.txt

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

# 300 fixed-seed mismatch samples of the sp bench at CORNER, another draw
# with SEED
mismatch: deps layout
	@# a sample that misses a row exits 1, and the log still records it
	-signoff sim $(CONFIG) sp --corner $(CORNER) --samples 300 $(if $(SEED),--seed $(SEED)) \
	  --out build/mismatch_$(CORNER) \
	  > build/mismatch_$(CORNER).log 2>&1
	tail -n 20 build/mismatch_$(CORNER).log

# 4 GHz tone gain with and without a -20 dBm interferer at 2.4 GHz
blocker: deps layout
	signoff sim $(SWEEPS) blocker tone --corner tt,ss_cold --out build/blocker

# S11, S21, S22 and NF of one run's sp folders at the five corners
SP_RUN      ?= build/signoff/emmlna/spec/sp
SP_RUN_NAME ?= signoff run $(CONFIG)

plots-corners: deps
	tclsh tcl/plot_corners.tcl $(SP_RUN) doc/plots/sp_corners.png "$(SP_RUN_NAME)"

# settled 4 GHz tone beside the sign-off's bursts at tt and ss_cold, the two
# corners side by side; on this release's netlists a settled corner ran past
# the bench's 40-minute time-out on one thread
SWEEPS      := sweeps/emmlna_sweeps.toml
SETTLED_DIR := build/p1db_settled
SETTLED_RUN := signoff sim $(SWEEPS) p1db_settled p1db --corner tt,ss_cold -j 2 --out $(SETTLED_DIR)

p1db-settled: deps layout
	@# a missed p1db row exits 1, and the table and plot still record it
	-$(SETTLED_RUN)
	tclsh tcl/plot_p1db.tcl $(SETTLED_DIR) doc/plots/p1db_settled.png doc/p1db_settled.csv "$(SETTLED_RUN)"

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

# gate table of tcl/emmlna_gates.tcl and current-path table of the design
# notes, counted on the GDS; PATH_MA holds the highest stage currents of the
# diag bench on the schematic (stage 1, stage 2, buffer)
PATH_MA ?= 7.50 1.71 5.65

geometry: layout
	$(PYTHON_EXE) layout/geometry.py gates
	$(PYTHON_EXE) layout/geometry.py paths $(PATH_MA)

# pictures of the drawn stages, committed in doc/plots
layout-plots: layout
	@for stage in $(STAGES); do \
	  echo "render $$stage"; \
	  $(PYTHON_EXE) layout/render.py build/layout/$$stage.gds doc/plots/$$stage.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
MODEL_CORNERS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' signoff/emmlna.corners.toml)
MODELDIR       = build/model/$(1)/spec/model/$(1)
PULSES        ?= 1000

# the model bench at every locked corner, one thread each; the header's
# default set and the S21 plot are CORNER's
model: deps layout
	rm -rf build/model
	@mkdir -p build/model
	printf '%s\n' $(MODEL_CORNERS) | xargs -P $(JOBS) -I @ sh -c \
	  'signoff sim $(CONFIG) model --corner @ -j 1 --out build/model/@ > build/model/@.log 2>&1 || { cat build/model/@.log; exit 1; }'
	@grep -h '^model ' $(MODEL_CORNERS:%=build/model/%.log)
	tclsh tcl/model_files.tcl params model/emmlna_params.svh $(CORNER) $(foreach corner,$(MODEL_CORNERS),$(call MODELDIR,$(corner)))
	$(IVERILOG) -I $(call MODELDIR,$(CORNER)) -I model -o build/model/sweep.vvp model/emmlna.sv model/emmlna_tb.sv
	vvp -n build/model/sweep.vvp +sweep > $(call MODELDIR,$(CORNER))/sweep.log
	tclsh tcl/plot_model.tcl $(call MODELDIR,$(CORNER)) doc/plots/model_s21.png $(CORNER)

# long records on the committed parameters at their default corner
model-records: deps
	@mkdir -p build/model
	$(IVERILOG) -I model -o build/model/records.vvp model/emmlna.sv model/emmlna_records_tb.sv
	vvp -n build/model/records.vvp +pulses=$(PULSES) > build/model/records.log
	tclsh tcl/model_files.tcl records build/model/records.log doc/model_records.csv "make model-records PULSES=$(PULSES)"

# the model's monocycle on the parameters that the last signoff run fitted
# at tt, against that run's pulse bench
model-pulse: deps
	@mkdir -p build/model
	$(IVERILOG) -I build/signoff/emmlna/spec/model/tt -I model -o build/model/pulse.vvp model/emmlna.sv model/emmlna_tb.sv
	vvp -n build/model/pulse.vvp +pulse > build/model/pulse.log
	tclsh tcl/model_files.tcl pulse build/model/pulse.log build/signoff/emmlna/spec/values.csv 0.5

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

# A clean clone has no sign-off tables, so the whole sign-off runs first. A
# failing run still leaves its tables, and the datasheet prints its verdict.
build/signoff/emmlna/spec/values.csv:
	-$(MAKE) signoff
	@test -s $@ || { echo "make signoff left no $@" >&2; exit 1; }

# doc/datasheet.md from the last sign-off tables, the committed text and plots
datasheet: build/signoff/emmlna/spec/values.csv
	tclsh tcl/datasheet.tcl

test: unit signoff model-pulse

clean:
	rm -rf build
