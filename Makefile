# rowdomino build

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF := signoff
CONFIG := signoff/lbdomino.toml
BUILD := build

CELLS := lbd_fbuf_1 lbd_buf_1
LAYOUT_SOURCES := tcl/template.tcl tcl/draw.tcl tcl/build.tcl

.PHONY: all views gds extract unit signoff pending test update-views clean
.DELETE_ON_ERROR:

all: views

views: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)

# One cell's layout and abstract, the build step of every planted fault
ifdef CELL
gds: $(BUILD)/gds/$(CELL).gds
else
gds: views
endif

$(BUILD)/gds/%.gds: cells/%/layout.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD)/logs
	@rm -f $(BUILD)/mag/$*.mag $(BUILD)/lef/$*.lef $@
	CELL=$* BUILD=$(BUILD) $(MAGIC) tcl/build.tcl > $(BUILD)/logs/$*.layout.log 2>&1 \
		|| { tail -n 20 $(BUILD)/logs/$*.layout.log; exit 1; }
	@grep '^layout:' $(BUILD)/logs/$*.layout.log

# Netlists with parasitics, as the sign-off simulates them
extract: views
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

# Copy rebuilt abstracts over the committed ones after a deliberate layout change
update-views: views
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

unit:
	tests/run

signoff: views
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test:
	@scripts/timed "unit tests" tests/run
	@scripts/timed "layout and abstracts" $(MAKE) --no-print-directory views
	@mkdir -p $(BUILD)
	@scripts/timed "sign-off" bash -c '$(SIGNOFF) run $(CONFIG) | tee $(BUILD)/signoff.txt; exit $${PIPESTATUS[0]}'; \
		status=$$?; \
		$(MAKE) --no-print-directory pending; \
		tail -n 1 $(BUILD)/signoff.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
		exit $$status

clean:
	rm -rf $(BUILD)
