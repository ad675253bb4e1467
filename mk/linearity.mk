# MODEL LINEARITY
# The model bench at every corner, five samples each, then code-density INL and DNL and a long
# spectrum of every sample's parameters, with the figures drawn for LINEARITY_WORST. CI runs
# neither target.
MODEL_RUNS := build/signoff/model-corners
LINEARITY_FILES ?= $(wildcard $(MODEL_RUNS)/*/spec/model/*/parameters.txt)
LINEARITY_WORST ?=

.PHONY: model-corners linearity
model-corners: deps netlists rtl layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner -j $(JOBS) || exit 1; \
	done

linearity: deps
	$(PYTHON) scripts/linearity.py $(if $(LINEARITY_WORST),--worst $(LINEARITY_WORST)) $(LINEARITY_FILES)
