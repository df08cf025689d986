# Long records of the column model, run outside CI

# A model bench run folder, whose model_parameters.txt sets the model, and its supply
MODEL_PARAMETERS ?= build/signoff/tomlux/spec/model/tt
MODEL_VDDA ?= 1.8
MODEL_RECORDS := build/model

.PHONY: model-records model-linearity model-frame

model-records: model-linearity model-frame

# 101 reads from 0 to 6 pA over a real 1 ms frame, row 0 alone
model-linearity:
	$(PYTHON) scripts/model_records.py linearity $(MODEL_PARAMETERS) $(MODEL_RECORDS)/linearity --vdda $(MODEL_VDDA)

# Three 1 ms frames of 32 rows, every row with its own photocurrent
model-frame:
	$(PYTHON) scripts/model_records.py frame $(MODEL_PARAMETERS) $(MODEL_RECORDS)/frame --vdda $(MODEL_VDDA)
