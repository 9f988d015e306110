# ============================================================================
# records.mk  power-down records outside CI
# ============================================================================

RECORD_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

.PHONY: pd-glitch supply-ramp

# ----------------------------------------------------------------------------
# PD pulse and supply ramp records
# ----------------------------------------------------------------------------

# doc/records.py needs both runs, so the first target to run reports the
# other's results as missing until that one has run as well.
pd-glitch: layout
	$(SIGNOFF) sim $(CONFIG) pd_glitch --corner $(RECORD_CORNERS) -j 2; status=$$?; $(PYTHON) doc/records.py || status=1; exit $$status

supply-ramp: layout
	$(SIGNOFF) sim $(CONFIG) supply_ramp --corner $(RECORD_CORNERS) -j 2; status=$$?; $(PYTHON) doc/records.py || status=1; exit $$status
