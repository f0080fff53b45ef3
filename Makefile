# ---------------------------------------------------------------------------
# Makefile    nicrail benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/nicrail.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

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

PDK_ROOT     ?= /opt/pdk
LAYOUT_CELLS := nicrail_trigger

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/nicrail_layout.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cells=$* -r $<

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------

plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
