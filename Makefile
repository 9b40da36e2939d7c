# ------------------------------------------------------------------------------
# Makefile: sprat cell library
# ------------------------------------------------------------------------------
PYTHON ?= python3
SOURCES := $(wildcard sprat/*.py sprat/cells/*.py cells/*/*.cdl cells/*/cell.toml) tech/template.csv

export PDK := ihp-sg13g2

.PHONY: all layouts views test unit signoff template update-views review study sizing deck block clean

all: layouts views study block

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

layouts: build/gds/.stamp
build/gds/.stamp: $(SOURCES)
	$(PYTHON) -m sprat.build
	touch $@

views: layouts
	$(PYTHON) -m sprat.views --out build/lef
	$(PYTHON) -m sprat.liberty --out build/lib

# committed copies of the generated views
update-views: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PYTHON) -m sprat.verilog --out verilog

template:
	$(PYTHON) -m sprat.template

# ------------------------------------------------------------------------------
# Test
# ------------------------------------------------------------------------------

test: unit signoff

unit: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q; echo "=== unit: $$(( $$(date +%s) - start )) s"

signoff: all
	@start=$$(date +%s); signoff run signoff/sprat.toml; echo "=== signoff: $$(( $$(date +%s) - start )) s"

review:
	$(PYTHON) -m sprat.review

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

BLOCK := build/block/sprat_block.gds

block: $(BLOCK)
$(BLOCK): build/gds/.stamp $(wildcard block/*.v block/*.sdc block/*.tcl block/*.py lef/*.lef lib/*.lib) sprat/block.py
	@start=$$(date +%s); mkdir -p build/block; \
	$(PYTHON) -m sprat.block block/sprat_block.v || exit 1; \
	if ! BLOCK_OUT=build/block openroad -exit -no_init block/sprat_block.tcl > build/block/openroad.log 2>&1; then \
	  tail -20 build/block/openroad.log; echo "block: openroad failed, see build/block/openroad.log"; exit 1; \
	fi; \
	$(PYTHON) block/stream.py build/block/sprat_block.def $@ || exit 1; \
	$(PYTHON) -m sprat.block build/block/sprat_block.v || exit 1; \
	echo "=== block: $$(( $$(date +%s) - start )) s"

# ------------------------------------------------------------------------------
# Adder study
# ------------------------------------------------------------------------------

CORNER ?= tt
STUDY := build/study/$(CORNER)/results.json

study: $(STUDY)
$(STUDY): build/gds/.stamp sprat/study.py $(wildcard cells/*/*.cdl) benches/study/kit_adders.v
	$(PYTHON) -m sprat.study --corner $(CORNER)

sizing:
	$(PYTHON) -m sprat.sizing --corner $(CORNER)

# the sign-off deck of the study, committed
deck:
	$(PYTHON) -m sprat.study --deck benches/study/study.sp

clean:
	rm -rf build
