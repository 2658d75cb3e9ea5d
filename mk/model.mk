# MODEL RECORDS, outside CI
# The model bench at one corner, then 20,000 random frames a mode on the parameters it fitted:
#   make model_record CORNER=fast
MODEL_BUILD := build/model
MODEL_FRAMES ?= 20000

.PHONY: model_record

model_record: deps build
	$(SIGNOFF) sim signoff/arkod.toml model --corner $(CORNER) --out $(MODEL_BUILD)/$(CORNER)
	$(VENV_PYTHON) -m model.record $(MODEL_BUILD)/$(CORNER)/spec/model/$(CORNER)/parameters.json \
		--frames $(MODEL_FRAMES) | tee $(MODEL_BUILD)/$(CORNER)/record.txt
