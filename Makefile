# ==============================================================================
# Makefile    Build and run the orpwaft lane
# ==============================================================================

PYTHON   ?= python3
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
BLOCKS   := $(basename $(notdir $(wildcard spice/*.sp)))
XSCHEM   := xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory'
XS_HOME  := $(abspath $(BUILD))/xschem_home

CELL_NETLISTS  := $(CELLS:%=$(BUILD)/cells/%.spice)
BLOCK_NETLISTS := $(BLOCKS:%=$(BUILD)/spice/%.sp)

.PHONY: all setup netlists test lane channel clean
all: netlists

netlists: $(CELL_NETLISTS) $(BLOCK_NETLISTS)

# ------------------------------------------------------------------------------
# Leaf cells and hand SPICE, with wire loads
# ------------------------------------------------------------------------------
# xschem needs a HOME with a .xschem folder, or some parallel runs exit 1 with no netlist.
$(BUILD)/cells/%.spice: cells/%.sch cells/*.sym cells/xschemrc flow/wireload.py
	@mkdir -p $(BUILD)/cells/raw $(XS_HOME)/.xschem
	@HOME=$(XS_HOME) $(XSCHEM) -o $(BUILD)/cells/raw $< >$(BUILD)/cells/raw/$*.log 2>&1 \
	    && test -s $(BUILD)/cells/raw/$*.spice || { cat $(BUILD)/cells/raw/$*.log; exit 1; }
	@$(PYTHON) flow/wireload.py $(BUILD)/cells/raw/$*.spice $@

$(BUILD)/spice/%.sp: spice/%.sp flow/wireload.py
	@mkdir -p $(BUILD)/spice
	@$(PYTHON) flow/wireload.py $< $@

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup:
	@bash flow/setup.sh

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The lane row at 10 GBd adds a second point at tt, so the typical lane is
# asked for at 125 ps alone. A missed row fails the run, and the open rows
# are listed beside it.
lane: setup
	@echo "== netlists: leaf cells and hand SPICE, with wire loads"
	@$(MAKE) --no-print-directory netlists
	@echo "== lane at tt, 8 GBd: characterisation, logic on the model, then the transistor lane"
	@echo "   signoff sim signoff/orpwaft.toml lane --corner tt --at ui_ps=125"
	@echo "   (about 7 CPU minutes on one core, as the README records; figures print at the end)"
	@signoff sim signoff/orpwaft.toml lane --corner tt --at ui_ps=125 || { \
	    echo "== signoff sim exits 1 where a row above is missed or not measured; open rows of the project:"; \
	    grep '^orpwaft:spec:' signoff/pending; exit 1; }

channel: netlists
	signoff sim signoff/orpwaft.toml channel --corner tt

test: setup
	@echo "== netlists: leaf cells and hand SPICE, with wire loads"
	@$(MAKE) --no-print-directory netlists
	@bash flow/test.sh

clean:
	rm -rf $(BUILD)
