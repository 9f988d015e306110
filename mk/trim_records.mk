# ============================================================================
# trim_records.mk  C1 trim records for the datasheet
# ============================================================================

.PHONY: trim-records

# The trim table reads the trim bench of the whole runs of lepif.toml and
# crossings.toml (make datasheet, make crossings). This target adds the
# bank's ends at the five corners and the off switches' offset at ff_hot.
trim-records: layout
	$(SIGNOFF) sim $(CONFIG) ac --corner $(RECORD_CORNERS) --at code=0,63 -j 4; status=$$?; \
	$(SIGNOFF) sim $(CONFIG) wakeup --corner $(RECORD_CORNERS) --at code=0,63 -j 4 || status=1; \
	$(SIGNOFF) sim $(CONFIG) offswitch --corner ff_hot || status=1; \
	$(PYTHON) doc/trim_records.py || status=1; exit $$status
