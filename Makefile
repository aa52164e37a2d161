# Goplas build: netlists and layouts of the default design, then tests and sign-off

PYTHON ?= .venv/bin/python
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = ota cap_array

NETLISTS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES = $(wildcard goplas/layout/*.py)

.PHONY: all design netlists layouts test pytest signoff pending clean

all: design netlists layouts

design: build/lpf5/design.json

build/lpf5/design.json: designs/lpf5.toml $(wildcard goplas/*.py)
	$(PYTHON) -m goplas.cli design designs/lpf5.toml

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# xschem keeps its undo files in HOME, which is empty in CI
build/spice/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set lvs_netlist 1; set top_subckt 1' \
	  -o $(CURDIR)/build/spice -N $*.spice cells/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

build/gds/%.gds: build/spice/%.spice $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	$(PYTHON) -m goplas.layout.$* build/spice/$*.spice $@

# each stage prints its elapsed time for the CI log
test:
	@for stage in all pytest signoff pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "== make $$stage: $$(( $$(date +%s) - start )) s"; \
	done

# pytest exits 5 when it collects nothing; that is a failure here too
pytest:
	$(PYTHON) -m pytest -q

signoff: all
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run signoff/lpf5.toml -v

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
