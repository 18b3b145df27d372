# Model records outside CI

MODEL_DIR := build/model
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_PARAMS = $(MODEL_DIR)/$(1).params

# The records run the same model in Verilator, which takes seconds where Icarus takes minutes
MODEL_SIM ?= verilator

.PHONY: model-params model-records model-frequency model-droop model-plots

# Block simulations and parameters of each corner, one signoff run each
model-params: $(foreach corner,$(MODEL_CORNERS),$(call MODEL_PARAMS,$(corner)))

$(MODEL_DIR)/%.params: | all
	rm -rf $(MODEL_DIR)/$*
	@mkdir -p $(MODEL_DIR)
	signoff sim -j 1 --out $(MODEL_DIR)/$* signoff/cabhold.toml model --corner $* > $(MODEL_DIR)/$*.txt; \
		status=$$?; cat $(MODEL_DIR)/$*.txt; exit $$status
	cp $(MODEL_DIR)/$*/spec/model/$*/model.params $@

# 1,024 and 4,096 samples, the static sweep and SFDR against frequency at tt
model-records: $(call MODEL_PARAMS,tt)
	$(PYTHON) benches/model_sweeps.py records $< --simulator $(MODEL_SIM) --csv $(MODEL_DIR)/sfdr_frequency.csv \
		> $(MODEL_DIR)/records.txt; \
		status=$$?; cat $(MODEL_DIR)/records.txt; exit $$status

# SFDR against frequency at each corner
model-frequency: model-params
	$(foreach corner,$(MODEL_CORNERS),$(PYTHON) benches/model_sweeps.py frequency $(call MODEL_PARAMS,$(corner)) \
		--simulator $(MODEL_SIM) --csv $(MODEL_DIR)/sfdr_frequency_$(corner).csv &&) true

# Droop against temperature with each corner's process
# These runs stay in Icarus, since Verilator 5.046 aborts the long hold with "Missed a time slot".
model-droop: model-params
	$(foreach corner,$(MODEL_CORNERS),$(PYTHON) benches/model_sweeps.py droop $(call MODEL_PARAMS,$(corner)) \
		--csv $(MODEL_DIR)/droop_$(corner).csv &&) true

# Datasheet plots from the runs above
model-plots: model-records model-frequency model-droop
	$(PYTHON) benches/model_sweeps.py plot \
		--frequency $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_DIR)/sfdr_frequency_$(corner).csv) \
		--droop $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_DIR)/droop_$(corner).csv) --out doc
