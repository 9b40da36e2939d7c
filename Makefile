# ------------------------------------------------------------------------------
# Makefile: sprat cell library
# ------------------------------------------------------------------------------
PYTHON ?= python3
SOURCES := $(wildcard sprat/*.py sprat/cells/*.py cells/*/*.cdl cells/*/cell.toml) tech/template.csv

export PDK := ihp-sg13g2

.PHONY: all layouts rail-band lef extract characterise liberty views test unit signoff template update-views \
        datasheets review study sizing deck block clean

all: layouts views block

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

layouts: build/gds/.stamp rail-band
build/gds/.stamp: $(SOURCES)
	$(PYTHON) -m sprat.build
	touch $@

rail-band: build/gds/.stamp
	$(PYTHON) -m sprat.checks rail-band

lef: layouts
	$(PYTHON) -m sprat.views --out build/lef

views: lef liberty

# ------------------------------------------------------------------------------
# Extraction and characterisation
# ------------------------------------------------------------------------------

extract: build/extracted/.stamp
build/extracted/.stamp: build/gds/.stamp
	signoff extract signoff/sprat.toml
	touch $@

characterise: build/characterise/.stamp
build/characterise/.stamp: build/extracted/.stamp sprat/characterise.py signoff/sprat.limits.toml
	@start=$$(date +%s); $(PYTHON) -m sprat.characterise --no-extract || exit 1; \
	echo "=== characterise: $$(( $$(date +%s) - start )) s"
	touch $@

liberty: characterise
	$(PYTHON) -m sprat.liberty --out build/lib
	$(PYTHON) -m sprat.verilog --lib build/lib/sprat_tt_1p20V_25C.lib --out build/verilog

# committed copies of the generated views
update-views: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# generated sections of the datasheets, from the committed Liberty and the pass-through bench
datasheets:
	signoff extract signoff/sprat.toml sg13g2_inv_1
	$(PYTHON) -m sprat.passthrough --corner tt
	$(PYTHON) -m sprat.datasheet --passthrough build/passthrough/tt/results.json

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
	$(PYTHON) -m sprat.block block/sprat_block.v --stripes build/block/sprat_block_in.v || exit 1; \
	if ! BLOCK_OUT=build/block openroad -exit -no_init block/sprat_block.tcl > build/block/openroad.log 2>&1; then \
	  tail -20 build/block/openroad.log; echo "block: openroad failed, see build/block/openroad.log"; exit 1; \
	fi; \
	$(PYTHON) block/stream.py build/block/sprat_block.def $@ || exit 1; \
	$(PYTHON) -m sprat.block build/block/sprat_block.v --def build/block/sprat_block.def || exit 1; \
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
