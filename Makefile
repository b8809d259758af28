# LIMQA: benches, sweeps and checks

CORNER ?= tt
MODE ?= narrow
CODE ?= auto
PYTHON ?= python3

CORNERS := tt ss ff
MODES := narrow wide
CODES := auto $(shell seq 0 31)

.PHONY: deps rtl sim sweep check test signoff pending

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

sim: deps rtl
	$(PYTHON) -m limqa.sim --corner $(CORNER) --mode $(MODE) --code $(CODE)

sweep: deps
	$(PYTHON) -m limqa.sim --corner $(CORNER) --sweep

test: deps rtl
	$(PYTHON) -m pytest -q tests
	tests/rtl/run.sh > build/rtl/summary.txt; status=$$?; cat build/rtl/summary.txt; \
	  [ $$status -eq 0 ] && grep -qx 'failures = 0' build/rtl/summary.txt && grep -qx 'reset_unknowns = 0' build/rtl/summary.txt

signoff: deps rtl
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending
