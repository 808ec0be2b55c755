# distamp
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/distamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= sp_high
CORNER ?= tt

.PHONY: setup main sim prbs gds layout-png test pytest signoff

# Python with scikit-rf for the measurements
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# S-parameters and eye at typical
main: setup
	signoff sim $(CONFIG) sp_high --corner tt
	signoff sim $(CONFIG) eye --corner tt

# one bench at one corner: make sim BENCH=noise CORNER=ss_hot
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# draw the core
GDS := build/gds/da_core.gds

gds: $(GDS)

$(GDS): $(wildcard layout/*.py) $(VENV)/.done
	python3 layout/da_core.py --out $@

# picture of the drawn core for the README
layout-png: $(GDS)
	python3 tools/layout_png.py $(GDS) doc/da_core.png

# regenerate the eye bench's pattern source
prbs:
	python3 tools/prbs.py --out benches/prbs7.inc

test: pytest gds signoff

pytest: setup
	python3 -m pytest -v tools

signoff: setup $(GDS)
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
