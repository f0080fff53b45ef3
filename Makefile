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

.PHONY: all venv test zap signoff sim plots layout clean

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

zap: venv
	signoff sim $(CONFIG) zap --corner tt

# one bench at one corner, e.g. make sim BENCH=hold CORNER=slow_hot
BENCH  ?= zap
CORNER ?= tt
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/nicrail_layout.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cells=$* -r $<

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------

plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
