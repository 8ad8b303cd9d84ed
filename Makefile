# ----------------------------------------------------------------------------
# Makefile   Fanrail build, typical run and checks
# ----------------------------------------------------------------------------
PYTHON  := .venv/bin/python
VENV    := .venv/requirements.stamp
CONFIG  := signoff/fanrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := whole boundary cmsweep model step recovery gain settle iq noise startup resolve logic flow
JOBS    ?= $(shell nproc)

.PHONY: all venv rtl logic layout layout-png tables headers datasheet typical mismatch fade crossings test check clean

all: rtl

# Python packages, installed into .venv on first use
venv: $(VENV)

$(VENV): requirements.txt
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# trim logic for ngspice's d_cosim (Icarus)
rtl: build/rtl/fanrail_trim.vvp

build/rtl/fanrail_trim.vvp: rtl/fanrail_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# trim logic bench and reset test in Icarus
logic:
	sh benches/logic/run.sh

# drawn core: kit device cells, deep n-well rings, then placement and wiring
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

layout: build/gds/fanrail_core.gds

build/gds/fanrail_core.gds: layout/draw_core.py layout/core_cells.tcl design/fanrail_core.spice $(VENV)
	mkdir -p $(LAYOUT_DIR)/cells
	.venv/bin/python layout/draw_core.py cells
	CELL_LIST=$(LAYOUT_DIR)/cells.txt CELL_DIR=$(LAYOUT_DIR)/cells \
	  $(MAGIC) layout/core_cells.tcl > $(LAYOUT_DIR)/cells.log 2>&1 || { tail -20 $(LAYOUT_DIR)/cells.log; exit 1; }
	.venv/bin/python layout/draw_core.py rings
	CELL_LIST=$(LAYOUT_DIR)/rings.txt CELL_DIR=$(LAYOUT_DIR)/cells \
	  $(MAGIC) layout/core_cells.tcl > $(LAYOUT_DIR)/rings.log 2>&1 || { tail -20 $(LAYOUT_DIR)/rings.log; exit 1; }
	.venv/bin/python layout/draw_core.py draw

# picture of the drawn core for the documentation
layout-png: build/gds/fanrail_core.gds
	klayout -zz -r layout/core_png.py -rd gds=build/gds/fanrail_core.gds -rd png=doc/core_layout.png

# model headers for the block testbenches in benches/blocks
headers: $(VENV)
	mkdir -p build/hdr
	for corner in tt ss_cold ss_hot ff_cold ff_hot sf_hot; do \
	  $(PYTHON) tools/corner_header.py $$corner -o build/hdr/$$corner.spice || exit 1; \
	done

# datasheet curves from the last sign-off run
SIGNOFF_RUN ?= build/signoff
CURVES      := settle noise offset model step crossover

datasheet: $(VENV)
	$(PYTHON) tools/plot_cmsweep.py doc/cmsweep.png \
	  $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,$(corner)=$(SIGNOFF_RUN)/fanrail/spec/cmsweep/$(corner)/run.log)
	for curve in $(CURVES); do \
	  $(PYTHON) tools/plot_datasheet.py $$curve doc/datasheet_$$curve.png --run $(SIGNOFF_RUN)/fanrail/spec || exit 1; \
	done
	$(PYTHON) tools/plot_datasheet.py gm doc/datasheet_gm.png --run $(SIGNOFF_RUN)/fanrail_core/spec

# untrimmed offset over 200 mismatch samples and the DAC range, outside CI
WORKERS ?= 4
mismatch: $(VENV)
	$(PYTHON) tools/mismatch.py --samples 200 --workers $(WORKERS)

# shift of the follower offset at 0.3 V from N code 0 to 63, outside CI
fade: headers
	mkdir -p build/fade
	for corner in tt sf_hot; do \
	  sed "s#build/hdr/tt.spice#build/hdr/$$corner.spice#" benches/blocks/fade.sp > build/fade/$$corner.sp; \
	  ngspice -b build/fade/$$corner.sp > build/fade/$$corner.log 2>&1 || exit 1; \
	  echo "$$corner"; grep -E '^(offset_code|fade_shift|failures)' build/fade/$$corner.log; \
	  grep -q '^failures = 0$$' build/fade/$$corner.log || exit 1; \
	done

# block testbenches at every crossing, and cmsweep at the sf and fs ones, outside CI
CROSSING_WORKERS ?= 3
crossings: $(VENV)
	signoff sim $(CONFIG) cmsweep --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
	  -j $(CROSSING_WORKERS) --out build/crossings/signoff
	$(PYTHON) tools/crossings.py --workers $(CROSSING_WORKERS) --out build/crossings \
	  --cmsweep-from build/crossings/signoff

# trim logic through the stock flow to a routed layout
.PHONY: flow
flow:
	flow/run_flow.sh

# gm/ID sizing tables
tables: $(VENV)
	$(PYTHON) tools/gmid_tables.py -o build/gmid

# the whole circuit and every bench at tt, nominal devices, side by side
typical: rtl layout $(VENV)
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

test: $(VENV)
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration
check: rtl test layout
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
