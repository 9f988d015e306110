# ============================================================================
# model_records.mk  long records on the op-amp model at tt
# ============================================================================

.PHONY: model-records

model-records: layout model
	PYTHONPATH=. $(PYTHON) doc/model_records.py
