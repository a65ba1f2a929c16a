SAR_SOURCES := rtl/lmq_sar.sv rtl/lmq_sar_cosim.sv
SAR_COSIM   := build/lmq_sar_cosim.so
SAR_WORK    := build/sar_cosim

.PHONY: sar sar-cosim sar-lint sar-clean

sar sar-cosim: $(SAR_COSIM)

# vlnggen names its output after the first .v file on its command line, and
# with only .sv sources it writes a bare ".so": build in a folder of its own
# and rename. The "--" keeps ngspice from reading the Verilator options.
$(SAR_COSIM): $(SAR_SOURCES)
	rm -rf $(SAR_WORK)
	mkdir -p $(SAR_WORK)
	cd $(SAR_WORK) && ngspice -b vlnggen -- --top-module lmq_sar_cosim \
		$(abspath $(SAR_SOURCES)) > vlnggen.log 2>&1
	test -f $(SAR_WORK)/.so || { cat $(SAR_WORK)/vlnggen.log; exit 1; }
	mv $(SAR_WORK)/.so $@

sar-lint:
	verilator --lint-only -Wall --top-module lmq_sar_cosim $(SAR_SOURCES)

sar-clean:
	rm -rf $(SAR_WORK) $(SAR_COSIM)
