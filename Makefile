# rowdomino build

SHELL := /bin/bash

# Stop before anything runs when the kit is not there
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/.),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A folder: point it at the folder that holds sky130A)
endif
export PDK_ROOT

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF := signoff
CONFIG := signoff/lbdomino.toml
UNIT := tests/run
VIEW_TESTS := tests/run 'tests/views_*.tcl'
BUILD := build

CELLS := lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1
LAYOUT_SOURCES := tcl/template.tcl tcl/draw.tcl tcl/build.tcl
CHAR_SOURCES := char/char.tcl char/cells.tcl char/liberty.tcl char/usage.sh

# Liberty corners: the specification's three, then the cross corners of the sleep rows
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_100C_1v80 fs_100C_1v80
TYPICAL := tt_025C_1v80
JOBS ?= $(shell nproc)
LIBS := $(if $(CELLS),$(foreach corner,$(CORNERS),$(BUILD)/lib/lbdomino__$(corner).lib))
EXTRACTED := $(foreach cell,$(CELLS),$(BUILD)/extracted/$(cell).spice)
PROFILES := $(if $(LIBS),$(foreach corner,$(CORNERS),$(BUILD)/char/$(corner)/profile.txt))
MODELS := $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v)

# Record the wall and CPU seconds of every step of the test for the projection
# on two cores, in a record of the caller's or in a fresh one
ifndef STEP_RECORD
STEP_RECORD := $(BUILD)/steps.tsv
FRESH_RECORD := 1
endif
export STEP_RECORD

# Views of one cell in the build folder
views_of = $(BUILD)/mag/$(1).mag $(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef

.PHONY: all views gds extract lib verilog unit signoff pending test update-views clean
.DELETE_ON_ERROR:

all: views lib verilog

views: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

# One cell's layout and abstract, the build step of every planted fault. A
# name outside CELLS stops make before anything is built.
ifneq ($(and $(filter gds,$(MAKECMDGOALS)),$(filter-out $(CELLS),$(CELL))),)
$(error no cell named $(filter-out $(CELLS),$(CELL)): CELL must be one of $(CELLS))
endif
ifdef CELL
gds: $(foreach cell,$(CELL),$(BUILD)/gds/$(cell).gds)
else
gds: views
endif

# Remove every view of the cell before and after a failed build, because Magic
# may have written some of them before the failure and .DELETE_ON_ERROR only
# removes the GDS.
$(BUILD)/gds/%.gds: cells/%/layout.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD)/logs
	@rm -f $(call views_of,$*)
	@CELL=$* BUILD=$(BUILD) $(MAGIC) tcl/build.tcl > $(BUILD)/logs/$*.layout.log 2>&1 \
		|| { tail -n 20 $(BUILD)/logs/$*.layout.log; rm -f $(call views_of,$*); exit 1; }
	@grep '^layout:' $(BUILD)/logs/$*.layout.log

# Netlists with parasitics, as the sign-off simulates them
extract: $(EXTRACTED)

.SECONDEXPANSION:
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl
	$(SIGNOFF) extract $(CONFIG) $* > $(BUILD)/logs/$*.extract.log 2>&1 \
		|| { tail -n 20 $(BUILD)/logs/$*.extract.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Liberty, one ngspice session for each corner, never more at once than JOBS
lib: $(EXTRACTED)
	@$(if $(LIBS),$(MAKE) --no-print-directory -j$(JOBS) $(LIBS),true)

$(BUILD)/lib/lbdomino__%.lib: $(CHAR_SOURCES) $(EXTRACTED)
	@mkdir -p $(BUILD)/lib $(BUILD)/char/$*
	@tclsh char/char.tcl $* $@ $(BUILD)/char/$* $(CELLS)

# Verilog models with the delays of the typical Liberty
verilog: $(MODELS)

$(BUILD)/verilog/%.v: cells/%/model.v char/verilog.tcl benches/kit.tcl $(BUILD)/lib/lbdomino__$(TYPICAL).lib
	@tclsh char/verilog.tcl $(BUILD)/lib/lbdomino__$(TYPICAL).lib $(BUILD)/verilog $*

# Copy rebuilt views over the committed ones after a deliberate change
update-views: views lib verilog
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	@mkdir -p lib
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

unit:
	$(UNIT)

signoff: views lib verilog
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# Print the projection of the run on two cores, then the pending list and the
# sign-off's verdict again, so that the verdict is the last line on the screen. The exit
# status is the sign-off's, and any verdict other than PASS or OPEN fails.
test:
	@mkdir -p $(BUILD)
	@$(if $(FRESH_RECORD),rm -f $(STEP_RECORD))
	@scripts/timed "unit tests" $(UNIT)
	@scripts/timed "layout and abstracts" $(MAKE) --no-print-directory views
	@scripts/timed "extraction" $(MAKE) --no-print-directory extract
	@scripts/timed "characterisation" $(MAKE) --no-print-directory lib
	@scripts/timed "Verilog" $(MAKE) --no-print-directory verilog
	@scripts/timed "tests of the built views" $(VIEW_TESTS)
	@mkdir -p $(BUILD)
	@scripts/timed "sign-off" bash -c '$(SIGNOFF) run $(CONFIG) | tee $(BUILD)/signoff.txt; exit $${PIPESTATUS[0]}'; \
		status=$$?; \
		tclsh scripts/projection.tcl $(STEP_RECORD) $(PROFILES) || status=1; \
		$(MAKE) --no-print-directory pending; \
		verdict=$$(tail -n 1 $(BUILD)/signoff.txt); \
		if [[ $$verdict != SIGNOFF\ * ]]; then \
			echo "no SIGNOFF verdict: the last line of the sign-off was '$$verdict'"; \
			exit 1; \
		fi; \
		echo "$$verdict"; \
		[[ $$verdict =~ ^SIGNOFF\ (PASS|OPEN) ]] || exit 1; \
		exit $$status

clean:
	rm -rf $(BUILD)
