# distamp
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/distamp.toml
GDS := build/gds/da_core.gds
LEF := build/lef/da_core.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= sp_high
CORNER ?= tt
LINES ?= record

.PHONY: setup main sim prbs gds lef layout-png test pytest signoff model-eye touchstone plots datasheet lines solved-record

# Python with scikit-rf for the measurements
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# S-parameters and eye at typical, on the drawn core
main: setup $(GDS)
	signoff sim $(CONFIG) sp_high --corner tt
	signoff sim $(CONFIG) eye --corner tt

# one bench at one corner: make sim BENCH=noise CORNER=ss_hot (LINES=solved for the solved lines)
sim: setup $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -D lines=$(LINES)

# draw the core
gds: $(GDS)

$(GDS): $(wildcard layout/*.py) $(VENV)/.done
	python3 layout/da_core.py --out $@

# LEF abstract of the drawn core, from its GDS
lef: $(LEF)

$(LEF): $(GDS) layout/lef.tcl
	@test -f $(MAGICRC) || { echo "lef: error: $(MAGICRC) is missing, set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(dir $(LEF))
	@rm -f $(LEF)
	@echo "lef: magic on $(GDS), log in $(LEF:.lef=.log)"
	@LEF_GDS=$(GDS) LEF_OUT=$(LEF) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
	  </dev/null >$(LEF:.lef=.log) 2>&1 || { tail -n 20 $(LEF:.lef=.log) >&2; exit 1; }
	@grep -q '^MACRO da_core' $(LEF) 2>/dev/null || { echo "lef: error: Magic wrote no LEF for da_core" >&2; rm -f $(LEF); exit 1; }
	@grep -q '^  PIN ' $(LEF) || { echo "lef: error: $(LEF) has no PIN" >&2; rm -f $(LEF); exit 1; }
	@echo "lef: wrote $(LEF) with $$(grep -c '^  PIN ' $(LEF)) pins"

# picture of the drawn core and the lines' footprint for the README
layout-png: $(GDS)
	python3 tools/layout_png.py --sections $(GDS) doc/da_core.png

# the drawn line sections: draw, field-solve each kind at every metal corner on both
# substrate brackets, one pair of neighbours of each line at tt (their coupling, run
# alone for its memory), fit the solved lines' include and table the solved values
SECTIONS := build/gds/sections.gds
LINE_KINDS := gate_full,gate_half,gate_end,drain_full,drain_half,drain_end
LINE_PAIRS := gate_pair,drain_pair
LINE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot

# the drawn sections alone, whose digest the solved lines' include must carry
$(SECTIONS): setup layout/sections.py
	python3 layout/sections.py --out $(SECTIONS)

lines: setup $(SECTIONS)
	python3 tools/sections_png.py $(SECTIONS) doc/sections.png
	python3 tools/section_solve.py --batch --gds $(SECTIONS) --cells $(LINE_KINDS) --corners $(LINE_CORNERS) \
	  --substrates 20,1 --np 4 --jobs 2 --mesh coarse --out build/lines
	python3 tools/section_solve.py --batch --gds $(SECTIONS) --cells $(LINE_PAIRS) --corners tt \
	  --substrates 20 --np 4 --jobs 1 --mesh coarse --out build/lines
	python3 tools/line_fit.py fit --lines build/lines --out cells/lines_solved.sp \
	  --stub-l $$(python3 layout/da_core.py --gate-stub | cut -d' ' -f1) --stub-r $$(python3 layout/da_core.py --gate-stub | cut -d' ' -f2)
	python3 tools/section_values.py build/lines/*/sub*_tt.s?p --csv build/lines/values_tt.csv > build/lines/values_tt.md

# every check on the solved lines, faults included, recorded in the README (CI runs their spec rows)
solved-record: setup $(GDS) $(LEF)
	signoff run $(CONFIG) -D lines=solved --out build/signoff/distamp-solved

# regenerate the eye bench's pattern source
prbs:
	python3 tools/prbs.py --out benches/prbs7.inc

# the model's 10,000-bit eye at every corner, parameters from each corner's block simulations
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

model-eye: setup $(GDS)
	@start=$$(date +%s); \
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/signoff/model-eye.$$corner > build/model-eye.$$corner.log 2>&1 & \
	  jobs="$$jobs $$!"; \
	done; \
	failed=0; for job in $$jobs; do wait $$job || failed=1; done; \
	for corner in $(CORNERS); do tail -n 3 build/model-eye.$$corner.log; done; \
	test $$failed = 0 || { echo "model-eye: a block simulation failed" >&2; exit 1; }; \
	python3 tools/model_eye.py --corners $(CORNERS) \
	  --params 'build/signoff/model-eye.{corner}/spec/model/{corner}/model.params' \
	  --blocks-seconds $$(( $$(date +%s) - start )) --out doc/model-eye.md --plots doc

# datasheet tables and plots from a finished sign-off run, made at COMMIT (default HEAD)
RUN ?= build/signoff/distamp

touchstone: setup
	python3 tools/touchstone.py --run $(RUN) --out build/touchstone

plots: setup
	python3 tools/plots.py --run $(RUN) --out doc/plots

datasheet: plots
	python3 tools/datasheet.py --run $(RUN) --out doc/datasheet.md $(if $(COMMIT),--commit $(COMMIT))

test: pytest gds lef signoff

pytest: setup
	python3 -m pytest -v tools

signoff: setup $(GDS) $(LEF) $(SECTIONS)
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then sed 's/^/  /' signoff/pending; else echo "  none"; fi
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff run $(CONFIG) -D lines=solved --only spec"
	python3 tools/line_fit.py check --include cells/lines_solved.sp --gds $(SECTIONS)
	signoff run $(CONFIG) -D lines=solved --only spec --out build/signoff/distamp-solved
