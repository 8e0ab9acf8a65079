SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.SUFFIXES:
.ONESHELL:

CELLS += ftl_hs_carry
CELLS += ftl_hs_sum_even
CELLS += ftl_hs_sum_odd
CELLS += mirror_adder
CELLS += ms_reg2

CONFIGS := isofeed isofeed_half

APT_PACKAGES := make rsync patch git ca-certificates
TOOLS := magic netgen ngspice klayout signoff yosys sta iverilog vvp

PYTHON := PYTHONPATH=.$(if $(PYTHONPATH),:$(PYTHONPATH)) python3

# Each output depends on the descriptions and on the modules that make it, so that an edit of one
# stage's code does not rebuild every layout and characterise every cell again.
DESCRIPTIONS := isofeed/cell.py isofeed/logic.py $(CELLS:%=cells/%/cell.toml)
TILER := isofeed/layout/tiler.py
LAYOUT_CODE := $(DESCRIPTIONS) $(filter-out $(TILER),$(wildcard isofeed/layout/*.py)) isofeed/views/circuits.py
VIEW_CODE := $(DESCRIPTIONS) $(wildcard isofeed/views/*.py) isofeed/layout/sizes.py isofeed/layout/template.py
TIMING_CODE := $(DESCRIPTIONS) $(wildcard isofeed/timing/*.py) isofeed/views/circuits.py

# The cells with a Vref pin are also characterised at Vref = VDD/2, as their descriptions say.
HALF_CELLS := $(shell $(PYTHON) -m isofeed.cell --vref half || echo FAILED)
ifneq ($(filter FAILED,$(HALF_CELLS)),)
$(error the cell descriptions cannot be read; run python3 -m isofeed.cell to see why)
endif

LAYOUTS := $(foreach cell,$(CELLS),build/cells/$(cell)/$(cell).gds)
SCHEMATICS := $(CELLS:%=build/views/%.spice)
ABSTRACTS := $(CELLS:%=build/lef/%.lef)
SIGNOFF_RUNS := $(CONFIGS:%=signoff-%)

.PHONY: all setup cells views update extract chain lib loop loop-check compare compare-check compare-delay compare-delay-check block block-check signoff-config signoff-config-check signoff $(SIGNOFF_RUNS) test check

all: setup
	$(MAKE) cells views signoff

setup:
	@missing=""
	for package in $(APT_PACKAGES); do
	  dpkg -s "$$package" >/dev/null 2>&1 || missing="$$missing $$package"
	done
	if [ -n "$$missing" ]; then
	  if [ "$$(id -u)" -ne 0 ]; then echo "setup: run as root to install:$$missing" >&2; exit 1; fi
	  export DEBIAN_FRONTEND=noninteractive
	  apt-get update
	  apt-get install -y --no-install-recommends $$missing
	fi
	python3 -m pip install --no-cache-dir --root-user-action=ignore -r requirements.txt
	missing=""
	for tool in $(TOOLS); do
	  command -v "$$tool" >/dev/null || missing="$$missing $$tool"
	done
	if [ ! -f "$${FLOW_HOME:-}/Makefile" ]; then
	  missing="$$missing FLOW_HOME (the flow's folder)"
	fi
	if [ -z "$${PDK_ROOT:-}" ]; then
	  missing="$$missing PDK_ROOT (not set)"
	elif [ ! -d "$$PDK_ROOT/ihp-sg13g2" ]; then
	  missing="$$missing $$PDK_ROOT/ihp-sg13g2"
	fi
	if [ -n "$$missing" ]; then
	  echo "setup: missing:$$missing. These come with the machine and no package registry provides them." >&2
	  exit 1
	fi
	echo "setup: packages installed, tools and kit found"

# layouts
cells: $(LAYOUTS)

define LAYOUT_RULE
build/cells/$(1)/$(1).gds: cells/$(1)/$(1).py cells/$(1)/sizes.toml $(LAYOUT_CODE)
	$(PYTHON) cells/$(1)/$(1).py

build/lef/$(1).lef: build/cells/$(1)/$(1).gds
endef
$(foreach cell,$(CELLS),$(eval $(call LAYOUT_RULE,$(cell))))

# schematics and abstracts
views: $(SCHEMATICS) $(ABSTRACTS)

build/views/%.spice: cells/%/sizes.toml $(VIEW_CODE)
	mkdir -p $(@D)
	$(PYTHON) -m isofeed.views.schematic $* --out $@

$(ABSTRACTS): build/lef/%.lef: $(VIEW_CODE)
	$(PYTHON) -m isofeed.views.lef $* --out $@

update: views lib
	@for cell in $(CELLS); do
	  cp -v build/views/$$cell.spice cells/$$cell/$$cell.spice
	  cp -v build/lef/$$cell.lef lef/$$cell.lef
	done
	cp -v $(LIBRARIES) lib/
	$(PYTHON) -m isofeed.views.specify
	$(PYTHON) -m isofeed.views.signoff

extract: build/extracted/.done

build/extracted/.done: $(LAYOUTS) $(wildcard cells/*/*.spice)
	signoff extract signoff/isofeed.toml
	touch $@

# HS chains tiled from the built slices
HS_CELLS := ftl_hs_carry ftl_hs_sum_even ftl_hs_sum_odd
CHAINS := build/chain/ftl_hs_rca4.gds build/chain/ftl_hs_rca8.gds

chain: $(CHAINS)

build/chain/ftl_hs_rca%.gds: $(foreach cell,$(HS_CELLS),build/cells/$(cell)/$(cell).gds cells/$(cell)/$(cell).spice) $(TILER) $(LAYOUT_CODE)
	$(PYTHON) -m isofeed.layout.tiler --bits $* --out $(@D)

# characterisation: one run for each cell, corner and Vref value, then one library for each corner and Vref
CORNERS := tt ss
ZERO_CELLS := $(filter-out $(HALF_CELLS),$(CELLS))
LIBRARIES := $(foreach corner,$(CORNERS),build/lib/isofeed_$(corner)_vref0.lib build/lib/isofeed_$(corner)_vrefhalf.lib)

lib: $(LIBRARIES)

build/characterise/%.json: build/extracted/.done $(TIMING_CODE)
	@name=$*; vref=$${name##*_}; rest=$${name%_*}; corner=$${rest##*_}; cell=$${rest%_*}
	$(PYTHON) -m isofeed.timing.characterise $$cell --corner $$corner --vref $$vref --out $@

define LIBRARY_RULE
build/lib/isofeed_$(1)_vref0.lib: $(foreach cell,$(CELLS),build/characterise/$(cell)_$(1)_zero.json) $(VIEW_CODE)
	$(PYTHON) -m isofeed.views.liberty --corner $(1) --vref zero --out $$@

# Cells without a Vref pin have no results at Vref = VDD/2, so those libraries take their results at Vref = 0.
build/lib/isofeed_$(1)_vrefhalf.lib: $(foreach cell,$(HALF_CELLS),build/characterise/$(cell)_$(1)_half.json) \
    $(foreach cell,$(ZERO_CELLS),build/characterise/$(cell)_$(1)_zero.json) $(VIEW_CODE)
	$(PYTHON) -m isofeed.views.liberty --corner $(1) --vref half --out $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call LIBRARY_RULE,$(corner))))

# sizing loop
# make loop runs the full sweep and writes the chosen point's sizes over the slices' sizes files.
# loop-check runs a fixed sweep of a few points, so that CI exercises the loop at every landing.
LOOP_COUNT := 96
LOOP_REFINE := 48
LOOP_WORKERS := 7

loop:
	$(PYTHON) -m isofeed.loop.sweep --count $(LOOP_COUNT) --refine $(LOOP_REFINE) --workers $(LOOP_WORKERS)
	$(PYTHON) -m isofeed.loop.choose

loop-check:
	$(PYTHON) -m isofeed.loop.sweep --points tests/cases/loop/ci_points.txt --refine 0 --workers 2 --run ci \
	    --folder build/loop_ci --csv build/loop_ci/pareto_hs.csv --plot build/loop_ci/pareto_hs.svg
	$(PYTHON) -m isofeed.loop.choose --check --against build/loop_ci/pareto_hs.csv

# area beside the kit's cells
compare:
	$(PYTHON) -m isofeed.reports.kit_area

compare-check:
	$(PYTHON) -m isofeed.reports.kit_area --check

# delay beside the kit's cells
compare-delay:
	$(PYTHON) -m isofeed.reports.kit_delay

compare-delay-check:
	$(PYTHON) -m isofeed.reports.kit_delay --check

# routed block from the committed LEF and Liberty and the built GDS
BLOCK := build/block/results/ihp-sg13g2/isofeed_block/base
BLOCK_LOGS := build/block/logs/ihp-sg13g2/isofeed_block/base
BLOCK_INPUTS := $(wildcard flow/block/*) $(wildcard lef/*.lef) lib/isofeed_tt_vref0.lib lib/isofeed_ss_vref0.lib $(LAYOUTS)

block: $(BLOCK)/6_final.odb

# The flow starts from an empty folder, since it keeps any stage that is newer than its inputs.
# It runs without this make's flags, whose jobserver it would otherwise share.
$(BLOCK)/6_final.odb: $(BLOCK_INPUTS)
	@rm -rf build/block
	mkdir -p build/block
	cd build/block
	TIMEFORMAT='block: flow took %R s wall, %U s user and %S s system CPU'
	status=0
	{ time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$$FLOW_HOME/Makefile" \
	    DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk WORK_HOME=$(CURDIR)/build/block NUM_CORES=2 >flow.log 2>&1 ; } 2>time.txt || status=$$?
	if [ "$$status" -ne 0 ] || [ ! -f $(CURDIR)/$@ ]; then
	  tail -n 40 flow.log
	  echo "block: the flow ended with exit $$status; its log is build/block/flow.log" >&2
	  exit 1
	fi
	cat time.txt
	cd $(CURDIR)
	$(PYTHON) -m isofeed.benches.block --report $(BLOCK_LOGS)/6_report.json

block-check:
	$(PYTHON) -m isofeed.benches.block

# sign-off configurations' cell entries from the descriptions
signoff-config:
	$(PYTHON) -m isofeed.views.signoff

signoff-config-check:
	$(PYTHON) -m isofeed.views.signoff --check

# sign-off
signoff: $(SIGNOFF_RUNS)
	@if [ -f signoff/pending ]; then
	  echo "open items in signoff/pending:"
	  cat signoff/pending
	else
	  echo "signoff/pending: no open items"
	fi

# Each run's output goes to a log beside its folder, because signoff empties build/signoff/NAME/ when it starts.
$(SIGNOFF_RUNS): signoff-%: signoff-config-check cells views lib block
	@mkdir -p build/signoff
	log=build/signoff/$*.log
	echo "signoff run signoff/$*.toml, log in $$log"
	status=0
	signoff run signoff/$*.toml >"$$log" 2>&1 || status=$$?
	cat "$$log"
	verdict=$$(tail -n 1 "$$log")
	case "$$status:$$verdict" in
	  "0:SIGNOFF PASS"* | "0:SIGNOFF OPEN"*) ;;
	  *) echo "signoff: signoff/$*.toml ended with exit $$status and '$$verdict'" >&2; exit 1 ;;
	esac

test: extract
	$(PYTHON) -m pytest -q tests

check: test loop-check compare-check compare-delay-check block-check signoff-config-check cells views lib block signoff
