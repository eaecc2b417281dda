# lerk-sizer build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
DESIGNS ?= fc_ota fc_ota_lp
LERK := $(PYTHON) -m lerk_sizer
PACKAGES := build/.packages

.PHONY: all build sizing netlists layout lef ring-check test signoff check pair-sweep tables plots squarelaw-report \
	clean $(DESIGNS:%=signoff-%)

all:
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory signoff

build: tables sizing netlists layout lef

# Install the Python packages once, so that a fresh clone needs no other set-up
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

sizing: $(PACKAGES)
	$(LERK) size $(DESIGNS)

netlists: sizing
	$(LERK) netlist $(DESIGNS)

layout: sizing
	$(LERK) layout $(DESIGNS)

lef: layout
	$(LERK) lef $(DESIGNS)

ring-check:
	$(LERK) check-ring $(DESIGNS)

test: $(PACKAGES)
	$(PYTHON) -m pytest -v tests

# Sign off every design side by side, passing only on a PASS or OPEN verdict
signoff:
	$(MAKE) --no-print-directory -j2 --output-sync=target $(DESIGNS:%=signoff-%)

$(DESIGNS:%=signoff-%): signoff-%:
	@mkdir -p build/logs
	signoff run signoff/$*.toml 2>&1 | tee build/logs/signoff-$*.txt
	@tail -n 1 build/logs/signoff-$*.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

check:
	$(MAKE) --no-print-directory tables
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory ring-check
	$(MAKE) --no-print-directory signoff

pair-sweep: $(PACKAGES)
	$(PYTHON) -m lerk_sizer.pair_sweep

tables: $(PACKAGES)
	$(LERK) tables

plots: tables
	$(PYTHON) -m lerk_sizer.plots

squarelaw-report: tables
	$(PYTHON) -m lerk_sizer.squarelaw_report

clean:
	rm -rf build
