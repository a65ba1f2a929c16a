SIGNOFF ?= signoff
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
CORE    ?= signoff/core.toml
CORE_GDS = build/layout/lmq_core.gds
FOLDED   = build/layout/lmq_core.folded.spice

.PHONY: drc lvs pex plot folded

$(CORE_GDS): layout/lmq_core.py layout/sheet.py
	$(KLAYOUT) -b -r layout/lmq_core.py

# drc runs on one thread; other workers share the machine
drc lvs: $(CORE_GDS)
	$(SIGNOFF) run $(CORE) --only $@ -j 1

# magic's extraction with its fingers folded back into devices, which the sign-off simulates
$(FOLDED): $(CORE_GDS) layout/fold.py netlist/lmq_core.spice netlist/lmq_ppf.spice netlist/lmq_cml.spice netlist/lmq_det.spice
	$(SIGNOFF) extract $(CORE) lmq_core --to build/layout
	$(PYTHON_EXE) layout/fold.py build/layout/lmq_core.spice $@

folded: $(FOLDED)

# extraction, then the lock deck on the extracted core at one corner
pex: $(FOLDED) sar
	$(SIGNOFF) run $(CORE) --only pex -j 1
	$(SIGNOFF) sim $(CONFIG) lock --corner $(CORNER) --at fin=$(FIN)$(temp_at) --samples 0

plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) doc/lmq_core.png
