# CRAWL library build

LOGIC_CELLS := crawl_inv_1 crawl_buf_1 crawl_tie_1 crawl_dly4_1 crawl_dff_1
PHYSICAL_CELLS := crawl_tap_1 crawl_fill_1
BOOTSTRAPPED_CELLS := crawl_bsinv_1
CELLS := $(LOGIC_CELLS) $(PHYSICAL_CELLS)
DRAWN_CELLS := $(CELLS) $(BOOTSTRAPPED_CELLS)
PLACED_CELLS := $(LOGIC_CELLS) $(BOOTSTRAPPED_CELLS)
CHARACTERISED_CELLS := $(BOOTSTRAPPED_CELLS) $(CELLS)
REFERENCE_CELLS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_tiehi sg13g2_tielo sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
CONFIG := signoff/crawl.toml
PYTHON := /usr/bin/python3
DEBIAN_PACKAGES := python3-pytest python3-pip libz3-dev cmake g++
PYTHON_PACKAGES := liberty-parser==0.0.29
CORNERS := tt ss

PLACER := build/placer/crawl-place
LIMITS := build/place/template.limits
PLACEMENTS := $(PLACED_CELLS:%=build/place/%.place)
GDS := $(DRAWN_CELLS:%=build/gds/%.gds)
LEF := $(DRAWN_CELLS:%=build/lef/%.lef) build/lef/crawl_site.lef
EXTRACTED := $(DRAWN_CELLS:%=build/extracted/%.spice) $(REFERENCE_CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/crawl_%.lib)
VERILOG := build/verilog/crawl_cells.v
CHARZ := $(wildcard charz/*.py) charz/cells.toml signoff/crawl.limits.toml

BLOCK_DIR := build/block
BLOCK := $(BLOCK_DIR)/crawl_waitline
BLOCK_SEED := 42
BLOCK_LEF := build/lef/crawl_site.lef $(CELLS:%=build/lef/%.lef)
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# Run a step and print its time
timed = start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup placer place layout lef extract lib verilog block test signoff check doc views placer-study ramp-study clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup place layout lef extract lib verilog block

# Install the Debian and Python packages that are missing
setup:
	@$(call timed,setup,missing=$$(for package in $(DEBIAN_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	  if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; else echo "packages present: $(DEBIAN_PACKAGES)"; fi && \
	  if $(PYTHON) -c "import liberty.parser" 2>/dev/null; then echo "Python packages present: $(PYTHON_PACKAGES)"; \
	  else $(PYTHON) -m pip install --quiet --no-cache-dir --break-system-packages --root-user-action=ignore $(PYTHON_PACKAGES); fi)

placer: $(PLACER)
place: $(PLACEMENTS)
layout: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIBERTY)
verilog: $(VERILOG)
block: $(BLOCK).gds

# Build the placer
$(PLACER): placer/CMakeLists.txt $(wildcard placer/src/*)
	@$(call timed,placer build,cmake -S placer -B build/placer -DCMAKE_BUILD_TYPE=Release >/dev/null && cmake --build build/placer -j 2 >/dev/null)

$(LIMITS): layout/template.py
	@mkdir -p $(dir $@) && $(PYTHON) -m layout.template > $@

build/place/%.place: cells/$$*/$$*.spice $(PLACER) $(LIMITS)
	@$(call timed,place $*,$(PLACER) place --limits $(LIMITS) --schematic cells/$*/$*.spice --out $@)

build/gds/%.gds: $$(wildcard cells/$$*/*) layout/generator.py layout/placement.py layout/template.py
	@$(call timed,layout $*,$(PYTHON) -m layout.build $*)

build/lef/crawl_site.lef: layout/lef.py layout/template.py
	@$(call timed,lef site,$(PYTHON) -m layout.lef)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice layout/lef.py
	@$(call timed,lef $*,$(PYTHON) -m layout.lef $*)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	@$(call timed,extract $*,signoff extract $(CONFIG) $*)

# Extract the kit's own cells for comparison
$(REFERENCE_CELLS:%=build/extracted/%.spice):
	@$(call timed,extract $(notdir $(basename $@)),signoff extract $(CONFIG) $(notdir $(basename $@)))

# Characterise every cell at every corner in one pool of workers
$(LIBERTY) &: $(CHARACTERISED_CELLS:%=build/extracted/%.spice) $(CHARACTERISED_CELLS:%=build/lef/%.lef) $(CHARZ)
	@$(call timed,characterisation,$(PYTHON) -m charz $(CHARACTERISED_CELLS))

$(VERILOG): $(LIBERTY) charz/verilog.py
	@$(call timed,verilog,$(PYTHON) -m charz.verilog --typical build/lib/crawl_tt.lib --slow build/lib/crawl_ss.lib --out $@)

# Place and route the block, printing the time of each stage
$(BLOCK).odb $(BLOCK).def &: block/flow.tcl block/crawl_waitline.v $(BLOCK_LEF) lib/crawl_tt.lib layout/template.py
	@mkdir -p $(BLOCK_DIR)
	@start=$$(date +%s); \
	  TECH_LEF=$(TECH_LEF) SITE_LEF=build/lef/crawl_site.lef CELL_LEFS="$(CELLS:%=build/lef/%.lef)" \
	  LIBERTY=lib/crawl_tt.lib VERILOG=block/crawl_waitline.v OUT_DIR=$(BLOCK_DIR) SEED=$(BLOCK_SEED) \
	  TAP_DISTANCE=$$($(PYTHON) -m layout.template --tap-distance) \
	  openroad -no_init -no_splash -exit block/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1; status=$$?; \
	  grep '^flow:' $(BLOCK_DIR)/flow.log; [ $$status -eq 0 ] || tail -n 20 $(BLOCK_DIR)/flow.log; \
	  echo "step block place and route: $$(( $$(date +%s) - start )) s"; exit $$status

# Stream the block's GDS from its DEF and the cells' GDS
$(BLOCK).gds: $(BLOCK).def block/stream.py $(GDS) $(BLOCK_LEF)
	@$(call timed,block stream,$(PYTHON) -m block.stream --def $< --lef $(TECH_LEF) $(BLOCK_LEF) --gds $(GDS) --out $@)

test: placer
	@$(call timed,unit tests,$(PYTHON) -m pytest tests -q)

signoff:
	@echo "Open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@$(call timed,signoff run,signoff run $(CONFIG) -v)

check: all
	@$(MAKE) --no-print-directory test signoff

# Copy the rebuilt views over the committed ones
views: place lef lib verilog
	for cell in $(PLACED_CELLS); do cp build/place/$$cell.place cells/$$cell/; done
	cp build/lef/*.lef lef/
	cp $(LIBERTY) lib/
	mkdir -p verilog && cp $(VERILOG) verilog/

# Draw the datasheet's pictures, write its comparison with the kit, the leakage study and the placer's report
doc: layout placer block extract $(REFERENCE_CELLS:%=build/extracted/%.spice)
	@$(call timed,doc pictures,klayout -zz -r doc/pictures.py)
	@$(call timed,doc leakage study,$(PYTHON) -m study)
	@$(call timed,doc comparison,$(PYTHON) -m charz.reference --out doc/kit_comparison.rst)
	@$(call timed,doc placer report,$(PYTHON) -m pytest -q tests/test_placer.py && cp build/placer/placer.rst doc/placer.rst)

# Enumerate mux2 into its record and time the placer on every case of the scaling table.
# It takes about 20 minutes, nearly all of it the enumeration, so neither check nor doc runs it.
placer-study: $(PLACER) $(LIMITS)
	@$(call timed,placer study,$(PYTHON) -m study.placer --placer $(PLACER) --limits $(LIMITS))

# Find the fastest supply ramps of crawl_bsinv_1 and write its report. It takes about half an hour
# on seven workers, so neither check nor doc runs it.
RAMP_WORKERS := 7
ramp-study: extract
	@$(call timed,ramp study,$(PYTHON) -m study.bsinv_ramp --workers $(RAMP_WORKERS))

clean:
	rm -rf build
