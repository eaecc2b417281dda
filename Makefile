# lerk-sizer build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Every specification under specs/ is a design
DESIGNS ?= $(sort $(basename $(notdir $(wildcard specs/*.toml))))

# Run every stage from the project's own venv
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := $(VENV)/.packages
LERK := $(PYTHON) -m lerk_sizer

# Sign-off's post commands call python3 by name, so the venv's folder goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build packages limits sizing prediction netlists layout lef ring-check label-check spacing-check kit-lvs operating-check bench-check test signoff check \
	signoff-extracted pair-sweep tables plots squarelaw-report table-accuracy benchmark-tables clean $(DESIGNS:%=signoff-%) $(DESIGNS:%=size-%) \
	$(DESIGNS:%=predict-%) $(DESIGNS:%=bench-check-%) $(DESIGNS:%=layout-%) $(DESIGNS:%=kit-lvs-%) \
	reduce $(DESIGNS:%=reduce-%) reduction-test reduction-check $(DESIGNS:%=reduction-check-%)

all:
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory signoff

build: tables sizing prediction netlists layout lef

# Create the venv with the python3 on PATH
# A venv whose interpreter is gone is removed first, since its own broken python3 would come first on PATH
$(PYTHON):
	rm -rf $(VENV)
	python3 -m venv $(VENV)

# Install the Python packages once, and again whenever requirements.txt changes
$(PACKAGES): requirements.txt | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

packages: $(PACKAGES)

limits: $(PACKAGES)
	$(LERK) limits $(DESIGNS)

# Size the designs side by side, one process each
sizing: tables
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=size-%)

$(DESIGNS:%=size-%): size-%: $(PACKAGES)
	$(LERK) size $*

prediction: sizing
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=predict-%)

$(DESIGNS:%=predict-%): predict-%: $(PACKAGES)
	$(LERK) predict $*

netlists: sizing $(PACKAGES)
	$(LERK) netlist $(DESIGNS)

# Draw the designs side by side, one process each
layout: sizing
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=layout-%)

$(DESIGNS:%=layout-%): layout-%: $(PACKAGES)
	$(LERK) layout $*

lef: layout $(PACKAGES)
	$(LERK) lef $(DESIGNS)

# Extract and reduce the drawn top cells side by side, one process each
reduce:
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=reduce-%)

$(DESIGNS:%=reduce-%): reduce-%: $(PACKAGES)
	$(LERK) reduce $*

ring-check: $(PACKAGES)
	$(LERK) check-ring $(DESIGNS)

label-check: $(PACKAGES)
	$(LERK) check-labels $(DESIGNS)

spacing-check: $(PACKAGES)
	$(LERK) check-spacing $(DESIGNS)

# Run the kit's deck on the designs side by side, one process each
kit-lvs:
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=kit-lvs-%)

$(DESIGNS:%=kit-lvs-%): kit-lvs-%: $(PACKAGES)
	$(LERK) kit-lvs $*

operating-check: $(PACKAGES)
	$(LERK) operating-check $(DESIGNS)

# Check the designs side by side, one process each
bench-check:
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=bench-check-%)

$(DESIGNS:%=bench-check-%): bench-check-%: $(PACKAGES)
	$(LERK) bench-check $*

# Check the reduced extracted top cell against Magic's netlist, designs side by side, one process each
reduction-check:
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=reduction-check-%)

$(DESIGNS:%=reduction-check-%): reduction-check-%: $(PACKAGES)
	$(LERK) reduction-check $*

# The reduction's test on the built low-power OTA reads what make reduce wrote, so it runs after that stage
test: $(PACKAGES)
	$(PYTHON) -m pytest -v tests --ignore=tests/test_reduced_extraction.py

reduction-test: $(PACKAGES)
	$(PYTHON) -m pytest -v tests/test_reduced_extraction.py

# Sign off every design side by side, passing only on a PASS or OPEN verdict
signoff:
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=signoff-%)

$(DESIGNS:%=signoff-%): signoff-%: $(PACKAGES)
	@mkdir -p build/logs
	signoff run signoff/$*.toml 2>&1 | tee build/logs/signoff-$*.txt
	@tail -n 1 build/logs/signoff-$*.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Sign off the whole block on its extracted netlist, one design at a time, outside CI
signoff-extracted: $(PACKAGES)
	@mkdir -p build/logs
	@for design in $(DESIGNS); do \
		signoff run signoff/$$design.toml -D block_layout=build/$$design/gds/$$design.gds 2>&1 \
			| tee build/logs/signoff-extracted-$$design.txt || exit 1; \
		tail -n 1 build/logs/signoff-extracted-$$design.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check:
	$(MAKE) --no-print-directory tables
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory ring-check
	$(MAKE) --no-print-directory label-check
	$(MAKE) --no-print-directory spacing-check
	$(MAKE) --no-print-directory kit-lvs
	$(MAKE) --no-print-directory operating-check
	$(MAKE) --no-print-directory reduce
	$(MAKE) --no-print-directory reduction-test
	$(MAKE) --no-print-directory bench-check
	$(MAKE) --no-print-directory reduction-check
	$(MAKE) --no-print-directory signoff

pair-sweep: sizing $(PACKAGES)
	$(PYTHON) -m lerk_sizer.pair_sweep

tables: $(PACKAGES)
	$(LERK) tables

plots: tables layout $(PACKAGES)
	$(PYTHON) -m lerk_sizer.plots

squarelaw-report: sizing $(PACKAGES)
	$(PYTHON) -m lerk_sizer.squarelaw_report

table-accuracy: $(PACKAGES)
	$(PYTHON) -m scripts.table_accuracy

benchmark-tables: $(PACKAGES)
	$(PYTHON) -m scripts.benchmark_tables

clean:
	rm -rf build
