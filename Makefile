CONFIG  ?= signoff/lewmark_quad.toml
CORNER  ?= tt
FIN     ?= 4e9
TEMP    ?=
PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout

temp_at = $(if $(TEMP), --at temp=$(TEMP))

.PHONY: all sim cal layout test unit signoff crossings clean

all: sar

include mk/sar.mk
include mk/flow.mk
include mk/layout.mk
include mk/model.mk

# one run at one corner, without the mismatch samples of the rows
sim: sar
	$(SIGNOFF) sim $(CONFIG) lock --corner $(CORNER) --at fin=$(FIN)$(temp_at) --samples 0 \
	  | tr ',' '\n' | grep -E "phase_error_deg|imbalance_db|vtune_v|trim_code|sign-off"

cal: sar
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNER)$(temp_at) --samples 0 \
	  | tr ',' '\n' | grep -E "trim_code|residual_db|offset_before_db|sign-off"

# the drawn core and its cells, into build/layout
layout:
	$(KLAYOUT) -b -r layout/lmq_core.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: sar layout folded
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

# the operating ranges' crossings, outside CI
crossings: sar
	$(SIGNOFF) run signoff/crossings/lewmark_quad.toml -j 4

clean: sar-clean
	rm -rf build
