# CRAWL library build

CELLS := crawl_inv_1 crawl_tap_1 crawl_fill_1
CONFIG := signoff/crawl.toml
PYTHON := /usr/bin/python3
DEBIAN_PACKAGES := python3-pytest

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/crawl_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

# Run a step and print its time
timed = start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup layout lef extract test signoff check doc clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup layout lef extract

# Install the Debian packages that are missing
setup:
	@$(call timed,setup,missing=$$(for package in $(DEBIAN_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	  if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; else echo "packages present: $(DEBIAN_PACKAGES)"; fi)

layout: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)

build/gds/%.gds: $$(wildcard cells/$$*/*) layout/generator.py layout/placement.py layout/template.py
	@$(call timed,layout $*,$(PYTHON) -m layout.build $*)

build/lef/crawl_site.lef: layout/lef.py layout/template.py
	@$(call timed,lef site,$(PYTHON) -m layout.lef)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice layout/lef.py
	@$(call timed,lef $*,$(PYTHON) -m layout.lef $*)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	@$(call timed,extract $*,signoff extract $(CONFIG) $*)

test:
	@$(call timed,unit tests,$(PYTHON) -m pytest tests -q)

signoff:
	@echo "Open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@$(call timed,signoff run,signoff run $(CONFIG) -v)

check: all
	@$(MAKE) --no-print-directory test signoff

# Draw the datasheet's picture of the abutted cells
doc: layout
	@$(call timed,doc picture,klayout -zz -r doc/abutted.py)

clean:
	rm -rf build
