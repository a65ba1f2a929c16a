MODEL_WORK ?= build/model

.PHONY: model-test sar-bench sweep model-clean

# every case runs even after one fails; the target fails if any did
model-test:
	$(PYTHON) model/run_benches.py model-test --out $(MODEL_WORK)

sar-bench:
	$(PYTHON) model/run_benches.py sar --out $(MODEL_WORK)/sar

model-clean:
	rm -rf $(MODEL_WORK)

# the model across 2 to 6 GHz at each corner, into build/sweep and the datasheet's plots
sweep:
	$(PYTHON) sweep/run.py --work build/sweep --plots doc
