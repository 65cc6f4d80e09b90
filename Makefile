PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
DESIGN := designs/porbod
GDS := build/gds/porbod.gds

# run the package from the work tree rather than through the editable install,
# because a copied tree (a planted fault) must use its own sources
PADTRIP := $(PY) -m padtripsizer.cli

.PHONY: all venv fit size size-ldo netlist layout rings gds views built-views datasheet test cases check m1-turnon schematic-table crossings ci-cost signoff signoff-ldo clean
.DELETE_ON_ERROR:

all: $(STAMP)
	$(MAKE) --no-print-directory size
	$(MAKE) --no-print-directory netlist gds built-views

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "Python 3.11 or newer is needed, $(PYTHON) is " + sys.version.split()[0])'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# the fits are committed; refit after a change of the kit or of the geometries in fit.py
fit: $(STAMP)
	$(PADTRIP) fit

size: $(STAMP)
	$(PADTRIP) size $(DESIGN)/target.toml
	$(MAKE) --no-print-directory size-ldo

size-ldo: $(STAMP)
	$(PADTRIP) size designs/ldo/target.toml

netlist: $(STAMP)
	$(PADTRIP) netlist

layout: $(STAMP)
	$(PADTRIP) layout

rings: $(STAMP)
	$(PADTRIP) rings $(GDS)

gds: layout rings

# the committed LEF and Verilog; make builds the same into build/views, and sign-off compares them
views: $(STAMP)
	$(PADTRIP) views

built-views: $(STAMP)
	$(PADTRIP) views --out build/views

# from the values and the run record that make signoff keeps
datasheet: $(STAMP)
	$(PADTRIP) datasheet

test: $(STAMP)
	$(PY) -m pytest

# the 20 targets of the accuracy study, and the study itself (the cases testbench runs it in sign-off)
cases: $(STAMP)
	$(PADTRIP) cases

# the table and the misses are committed beside the targets
check: $(STAMP)
	$(PADTRIP) check tests/cases --out build/check
	cp build/check/check.md build/check/misses.md tests/cases/
	rm -f tests/cases/case01-sizes.json
	if [ -f build/check/case01/sizes.json ]; then cp build/check/case01/sizes.json tests/cases/case01-sizes.json; fi

m1-turnon: $(STAMP)
	$(PY) benches/porbod/m1_turnon.py build/study/m1

# the whole table on the schematic, every corner and sample; before a release
schematic-table:
	signoff sim signoff/porbod.toml ramp iq pd slow wake --schematic --out build/schematic-table

# the iq testbench at crossings of the specification's ranges, written to doc/crossings.md
crossings: $(STAMP) gds
	$(PY) benches/porbod/crossings.py build/crossings

# core-seconds and ngspice runs of each item of CI, one after another on a quiet machine
# (doc/ci-time.md); the benches run with every corner and sample, as in sign-off
COST := build/cost
ci-cost: $(STAMP)
	rm -rf $(COST) && mkdir -p $(COST)
	/usr/bin/time -o $(COST)/times.txt -a -f "make %U %S %e" $(MAKE) --no-print-directory all > $(COST)/make.log 2>&1
	/usr/bin/time -o $(COST)/times.txt -a -f "test %U %S %e" $(MAKE) --no-print-directory test > $(COST)/test.log 2>&1
	# a missed row ends signoff sim with 1, which still times a whole bench; anything else, or a
	# bench that left no values, is not a cost
	for bench in ramp pd slow iq wake cases; do \
	  status=0; /usr/bin/time -o $(COST)/times.txt -a -f "$$bench %U %S %e" \
	    signoff sim signoff/porbod.toml $$bench --out $(COST)/$$bench > $(COST)/$$bench.log 2>&1 || status=$$?; \
	  if [ $$status -gt 1 ] || [ ! -s $(COST)/$$bench/spec/values.csv ]; then \
	    echo "ci-cost: signoff sim of $$bench ended with $$status, see $(COST)/$$bench.log" >&2; exit 1; fi; \
	  echo "$$bench runs $$(find $(COST)/$$bench/spec/$$bench -mindepth 1 -maxdepth 1 -type d | wc -l)" >> $(COST)/times.txt; \
	done
	status=0; /usr/bin/time -o $(COST)/times.txt -a -f "ldo %U %S %e" signoff run signoff/ldo.toml > $(COST)/ldo.log 2>&1 || status=$$?; \
	  [ $$status -le 1 ] || { echo "ci-cost: signoff run of ldo ended with $$status" >&2; exit 1; }
	cat $(COST)/times.txt

# keep the figures even when sign-off fails, then pass its verdict on
signoff:
	status=0; signoff run signoff/porbod.toml || status=$$?; \
	mkdir -p build && cp build/signoff/porbod/spec/values.csv build/values.csv || [ $$status -ne 0 ] || status=1; \
	printf 'revision = %s\ncommand = signoff run signoff/porbod.toml\nfinished = %s\n' \
	  "$$(git describe --always --dirty)" "$$(date -u '+%Y-%m-%d %H:%M UTC')" > build/values.run; \
	exit $$status

# the regulator on its schematic; its layout belongs to the next release
signoff-ldo:
	signoff run signoff/ldo.toml

clean:
	rm -rf build
