# Husotherm model

MODEL_RUN := build/model/budget
MODEL_RESULTS := $(MODEL_RUN)/spec/model/tt/model_results.json
MODEL_PATH = PATH="$$(dirname $$(command -v $(PYTHON))):$$PATH"

.PHONY: budget model-conversion

# Run the model bench at typical and write the error budget from its results
budget: all
	$(MODEL_PATH) signoff sim signoff/husotherm.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) -m model.budget $(MODEL_RESULTS) doc/error_budget.md \
	  --run "signoff sim model at tt, extracted fe_core, in $(MODEL_RUN)"

# Refit A and B from the model at typical into the logic's conversion header
model-conversion:
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/fit_conversion.py --model $(MODEL_RESULTS) $(LOGIC_HEADERS)
