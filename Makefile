# Goplas build: netlists and layouts of the default design, then tests and sign-off

VENV ?= .venv
PYTHON = $(VENV)/bin/python
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
ARRAYS = lpf5_caps1 lpf5_caps2 lpf5_caps3 lpf5_caps4 lpf5_caps5
CELLS = ota lpf5_bias lpf5_trim $(ARRAYS)
RECORD = build/lpf5/design.json
# Integrator arrays: the sizing stage writes their description into the record (sizing.arrays)
ARRAY_DESCRIPTION = $(RECORD)

NETLISTS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES = $(wildcard goplas/layout/*.py)

# one line naming the missing tool, before any rule runs it
require = @command -v $(1) >/dev/null 2>&1 || { echo "make: $(1) not found on PATH; install it (README, Tools)" >&2; exit 1; }

# a target whose recipe fails is removed, so that the next make runs it again
.DELETE_ON_ERROR:

.PHONY: all design arrays ota-cell bias-cell trim-cell netlists layouts test pytest extracted check signoff pending clean kit

all: design arrays ota-cell bias-cell trim-cell netlists layouts

# Python environment, made on first use from pyproject.toml
$(VENV)/.installed: scripts/install.sh pyproject.toml
	$(call require,python3)
	bash scripts/install.sh python $(VENV)
	@touch $@

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "make: $(XSCHEMRC) not found; PDK_ROOT=$(PDK_ROOT) must hold ihp-sg13g2" >&2; exit 1; }

design: $(RECORD)

$(RECORD): designs/lpf5.toml $(wildcard goplas/*.py) $(wildcard goplas/data/gmid/*.csv) cells/ota.sch signoff/lpf5.limits.toml | $(VENV)/.installed
	$(PYTHON) -m goplas.cli design designs/lpf5.toml

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# xschem keeps its undo files in HOME, which is empty in CI
build/spice/%.spice: cells/%.sch cells/%.sym | kit
	$(call require,xschem)
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set lvs_netlist 1; set top_subckt 1' \
	  -o $(CURDIR)/build/spice -N $*.spice cells/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

build/gds/%.gds: build/spice/%.spice $(LAYOUT_SOURCES) | $(VENV)/.installed
	@mkdir -p build/gds
	$(PYTHON) -m goplas.layout.$* build/spice/$*.spice $@

build/gds/lpf5_caps%.gds: build/spice/lpf5_caps%.spice $(LAYOUT_SOURCES) | $(VENV)/.installed
	@mkdir -p build/gds
	$(PYTHON) -m goplas.layout.integrator_array $< $@

# The arrays' schematics as the script writes them now; sign-off holds cells/ equal to these ([[rebuilt]]).
arrays: build/arrays/.written

build/arrays/.written: $(ARRAY_DESCRIPTION) cells/write_arrays.py goplas/schematic.py $(LAYOUT_SOURCES) | $(VENV)/.installed
	$(PYTHON) cells/write_arrays.py $(ARRAY_DESCRIPTION) build/arrays
	@touch $@

# The OTA's schematic as cells/write_ota.py writes it from the record's ota object; sign-off holds
# cells/ota.sch and cells/ota.sym equal to these ([[rebuilt]]).
ota-cell: build/cells/.written

build/cells/.written: $(RECORD) cells/write_ota.py goplas/schematic.py | $(VENV)/.installed
	$(PYTHON) cells/write_ota.py $(RECORD) build/cells
	@touch $@

# The bias generator's schematic as cells/write_bias.py writes it from the record's bias object; sign-off
# holds cells/lpf5_bias.sch and cells/lpf5_bias.sym equal to these ([[rebuilt]]).
bias-cell: build/cells/lpf5_bias.sch

build/cells/lpf5_bias.sch: $(RECORD) cells/write_bias.py goplas/schematic.py | $(VENV)/.installed
	$(PYTHON) cells/write_bias.py $(RECORD) build/cells

# The trim switch cell's schematic as cells/write_trim.py writes it from the record's switches.trim object;
# sign-off holds cells/lpf5_trim.sch and cells/lpf5_trim.sym equal to these ([[rebuilt]]).
trim-cell: build/cells/lpf5_trim.sch

build/cells/lpf5_trim.sch: $(RECORD) cells/write_trim.py goplas/schematic.py | $(VENV)/.installed
	$(PYTHON) cells/write_trim.py $(RECORD) build/cells

# each stage prints its elapsed time for the CI log
test:
	@for stage in all pytest extracted check signoff pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "== make $$stage: $$(( $$(date +%s) - start )) s"; \
	done

# pytest exits 5 when it collects nothing; that is a failure here too
pytest: | $(VENV)/.installed
	$(PYTHON) -m pytest -q

# the design record against its own specification, and the MOS count against the budget of 250
check: $(RECORD) netlists
	$(PYTHON) -m goplas.cli check $(RECORD)
	$(PYTHON) -m goplas.cli devices $(RECORD) build/spice

signoff: all | kit
	$(call require,signoff)
	$(call require,ngspice)
	$(call require,magic)
	$(call require,netgen)
	$(call require,klayout)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/lpf5.toml -v

# The integrator arrays as signoff extracts them from the layouts: drawn ratios against the record,
# and the filter's z-domain figures with their parasitics
extracted: all | kit
	$(call require,signoff)
	$(call require,magic)
	$(call require,ngspice)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff extract signoff/lpf5.toml $(ARRAYS) lpf5_bias
	$(PYTHON) -m pytest -q -m extracted

# gm/ID tables of the hv devices in goplas/data/gmid, committed; not part of make test
.PHONY: gmid
gmid: | $(VENV)/.installed kit
	$(call require,ngspice)
	$(PYTHON) -m goplas.gmid generate --jobs 4

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
