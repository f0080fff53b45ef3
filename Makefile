# ---------------------------------------------------------------------------
# Makefile    nicrail benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/nicrail.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test zap signoff sim plots clean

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
# Datasheet plots
# ---------------------------------------------------------------------------

plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
