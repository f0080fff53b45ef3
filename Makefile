# ---------------------------------------------------------------------------
# Makefile    nicrail benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG   := signoff/nicrail.toml
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT

LAYOUT_CELLS := nicrail_steer nicrail_clamp nicrail_trigger nicrail_hold
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: all venv test zap signoff sim plots layout layout-png crossings model sweeps tlp clean

all: test

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

$(VENV)/.done: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# ---------------------------------------------------------------------------
# Tests and main job
# ---------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

zap: venv layout
	signoff sim $(CONFIG) zap --corner tt

# one bench at one corner, e.g. make sim BENCH=hold CORNER=slow_hot
BENCH  ?= zap
CORNER ?= tt
sim: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv layout
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(LAYOUT_GDS)

# The kit's PCell library writes its preprocessed modules to the temp
# folder under fixed names and deletes them after loading, so two builds
# at once, as in the planted-fault copies, break each other. Each build
# gets a temp folder of its own.
build/layout/%.gds: layout/nicrail_layout.py
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -rd cells=$* -r $<

# doc/layout.png from the built cells
layout-png: layout
	mkdir -p build/tmp/snapshot
	TMPDIR=$(CURDIR)/build/tmp/snapshot KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/snapshot.py

# ---------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ---------------------------------------------------------------------------

CROSSINGS := crossings/nicrail_crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low fast_wcs_passives slow_bcs_passives
CROSSING_BENCHES := steer_vf clamp_iv trigger_ontime trigger_refire hold_settle

crossings: venv
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner || exit 1; \
	  done; \
	done
	signoff sim $(CROSSINGS) bounce_early --corner fast_cold
	signoff sim $(CROSSINGS) holding_core --corner tt,slow_cold

# ---------------------------------------------------------------------------
# Behavioural model
# ---------------------------------------------------------------------------

model: build/model/nicrail.osdi

build/model/nicrail.osdi: model/nicrail.va
	mkdir -p build/model
	openvaf $< -o $@

# model sweeps with one parameter file, e.g. make sweeps MODEL_PARAMS=PATH
# Each writes its doc section from the run it makes, and tlp also runs
# five points on the extracted cells.
MODEL_PARAMS ?= model/defaults.inc
MODEL_OSDI   := build/model/nicrail.osdi

sweeps: model venv
	$(PYTHON) model/sweeps.py $(MODEL_PARAMS) --osdi $(MODEL_OSDI) \
	  --out build/model/sweeps --doc doc/sweeps.rst

tlp: model venv layout
	$(PYTHON) model/tlp.py $(MODEL_PARAMS) --osdi $(MODEL_OSDI) \
	  --out build/model/tlp --doc doc/tlp.rst --png doc/tlp.png \
	  --config $(CONFIG) --ext-out build/model/tlp_ext_

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------

plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
