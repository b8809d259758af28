# LIMQA: benches, sweeps and checks

CORNER ?= tt
MODE ?= narrow
CODE ?= auto
PYTHON ?= python3

CORNERS := tt ss ff
MODES := narrow wide
CODES := auto $(shell seq 0 31)

DRAWN := limqa_negm limqa_capbank
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: deps rtl layout layout_png drc lvs pex sim sweep check test signoff pending

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/limqa_cal_cosim rtl/limqa_cal_cosim.sv

# a bad value stops make before anything runs
define check_value
$(if $(filter-out 1,$(words $($(1)))),$(error $(1)='$($(1))' must be one of: $(2)))
$(if $(filter $($(1)),$(2)),,$(error $(1)='$($(1))' must be one of: $(2)))
endef

ifneq ($(filter sim sweep,$(MAKECMDGOALS)),)
$(eval $(call check_value,CORNER,$(CORNERS)))
$(eval $(call check_value,MODE,$(MODES)))
$(eval $(call check_value,CODE,$(CODES)))
endif

# A fresh folder each time, because Magic would load a stale top cell from it
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/limqa.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "layout: no $$cell.gds" >&2; exit 1; }; done

# the committed layout pictures, rendered by KLayout
layout_png: layout
	@set -e; for cell in $(DRAWN); do $${PYTHON_EXE:-python3} tools/layout_png.py build/layout/$$cell.gds doc/$$cell-layout.png; done

drc: layout
	@set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc; done

lvs: layout
	@set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only lvs; done

# capacitance only, into build/extracted/ where make sim and make sweep pick it up
pex: layout
	@set -e; for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell; done

sim: deps rtl pex
	$(PYTHON) -m limqa.sim --corner $(CORNER) --mode $(MODE) --code $(CODE)

sweep: deps pex
	$(PYTHON) -m limqa.sim --corner $(CORNER) --sweep

test: deps rtl
	$(PYTHON) -m pytest -q tests
	tests/rtl/run.sh > build/rtl/summary.txt; status=$$?; cat build/rtl/summary.txt; \
	  [ $$status -eq 0 ] && grep -qx 'failures = 0' build/rtl/summary.txt && grep -qx 'reset_unknowns = 0' build/rtl/summary.txt

signoff: deps rtl layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending
