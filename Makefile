CONFIG  ?= signoff/lewmark_quad.toml
CORNER  ?= tt
FIN     ?= 4e9
TEMP    ?=
PYTHON  ?= python3
SIGNOFF ?= signoff

temp_at = $(if $(TEMP),$(comma)temp=$(TEMP))
comma := ,

.PHONY: all sim cal test unit signoff clean

all: sar

include mk/sar.mk

sim: sar
	$(SIGNOFF) sim $(CONFIG) lock --corner $(CORNER) --at fin=$(FIN)$(temp_at) \
	  | grep -E "phase_error_deg|imbalance_db|vtune_v|lock $(CORNER)|Not a sign-off" \
	  | tr ',' '\n' | grep -E "phase_error_deg|imbalance_db|vtune_v|trim_code|sign-off"

cal: sar
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNER)$(if $(TEMP), --at temp=$(TEMP)) \
	  | tr ',' '\n' | grep -E "trim_code|residual_db|offset_before_db|sign-off"

unit:
	$(PYTHON) -m pytest -q tests

signoff: sar
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean: sar-clean
	rm -rf build
