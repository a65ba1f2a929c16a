SIGNOFF ?= signoff
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
CORE    ?= signoff/core.toml
CORE_GDS = build/layout/lmq_core.gds

.PHONY: drc lvs pex plot

$(CORE_GDS): layout/lmq_core.py layout/sheet.py
	$(KLAYOUT) -b -r layout/lmq_core.py

# drc runs on one thread; other workers share the machine
drc lvs: $(CORE_GDS)
	$(SIGNOFF) run $(CORE) --only $@ -j 1

# extraction, then the lock deck on the extracted core at one corner
pex: $(CORE_GDS) sar
	$(SIGNOFF) run $(CORE) --only pex -j 1
	$(SIGNOFF) sim signoff/extracted/lewmark_quad.toml lock --corner $(CORNER) --at fin=$(FIN)$(temp_at) --samples 0

plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) doc/lmq_core.png
