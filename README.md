# Goplas

Goplas turns a low-pass specification into a sized, laid-out and trimmable switched-capacitor ladder filter on IHP SG13G2. It uses only sg13_hv_nmos, sg13_hv_pmos and cap_cmim at 3.3 V (and rppd in the bias generator), and draws every cell with its own device primitives. The first block is `lpf5`, the fifth-order Butterworth low-pass of the filter reference text, Example 8.4-3 (−3 dB at 1 kHz, 100 kHz clock).

The design moves through one record, `build/lpf5/design.json`, that each step of the tool extends: approximation, ladder prototype and integrator mapping, z-domain analysis, sizing, trim, netlists and benches, layout and views. Today the OTA and a common-centroid capacitor array are drawn and signed off as cells. The steps and the filter top follow, and `signoff/pending` lists every item that is not built or not met yet.

## Setting up

The tools of the table below must be on PATH, and `PDK_ROOT` must name the folder that holds the kit (`$PDK_ROOT/ihp-sg13g2`). Then:

```
make          # makes .venv on first use, then builds the design record and every netlist (xschem) and layout (klayout.db) into build/
make test     # runs pytest, goplas check on the record, signoff run signoff/lpf5.toml, and prints signoff/pending
```

`make` stops at once with one line that names a missing tool, an unset `PDK_ROOT` or a kit without its xschemrc. The virtual environment and its Python packages come from `scripts/install.sh python`, which reads the list from `pyproject.toml`. `scripts/install.sh debian` installs the Debian packages that a fresh machine lacks (as root).

The tool runs as `.venv/bin/goplas`, or as `goplas` after `. .venv/bin/activate`:

```
goplas design designs/lpf5.toml                       # writes build/lpf5/design.json and prints every miss
goplas check build/lpf5/design.json                    # exits non-zero on any miss of the record against its specification
goplas orders --apb 3 --astop 30 --omega 2             # Butterworth, Chebyshev and elliptic orders
goplas orders --example 8.4-2                          # with the reference text's nomograph readings beside
goplas table integrator-errors                         # Table 8.5-1 recomputed
```

`.ci/run` installs the Debian packages and then calls `make` and `make test`, printing the time of each stage.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off: DRC with the kit's KLayout deck, LVS by Magic extraction and netgen, extraction, and the benches on extracted netlists |
| xschem | schematics and symbols, netlisted into build/spice |
| ngspice | benches (one thread a run) |
| klayout (Python module) | layout generators under goplas/layout |
| Magic, netgen | called by signoff |
| pdftotext (poppler-utils) | reads the kit's layout rules document |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the normal state while the filter is being built.

The specification names the kit's KLayout decks for DRC and LVS. DRC is that deck. LVS is signoff's method (Magic extraction matched by netgen), with the kit's KLayout LVS deck only where Magic can't extract a device.

## Python packages

numpy, scipy, sympy, jinja2 and pytest, with matplotlib for datasheet plots, and the klayout module for layout. All are served from PyPI, so no substitute is used.

## Layout

| path | contents |
|---|---|
| goplas/ | the tool, layout generators (goplas/layout) and bench post-processing (goplas/benches) |
| cells/ | xschem schematics and symbols of the cells |
| benches/ | ngspice bench decks and templates |
| designs/ | filter specifications |
| signoff/ | sign-off configuration, locked limits, pending list |
| scripts/ | `install.sh`, the set-up of Debian packages and the virtual environment |
| doc/ | design notes, review table and timing note |
| tests/ | pytest cases, planted faults, and tests/fixtures: the filter reference text's copy with the tables that `tests/fixtures/extract.py` writes from it |
