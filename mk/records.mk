# ============================================================================
# records.mk  power-down and follower records outside CI
# ============================================================================

RECORD_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

.PHONY: pd-glitch supply-ramp bias-ramp follower-spread

# ----------------------------------------------------------------------------
# PD pulse, supply ramp and IBIAS ramp records
# ----------------------------------------------------------------------------

# doc/records.py needs all three runs, so the first targets to run report the
# others' results as missing until those have run as well.
pd-glitch: layout
	$(SIGNOFF) sim $(CONFIG) pd_glitch --corner $(RECORD_CORNERS) -j 2; status=$$?; $(PYTHON) doc/records.py || status=1; exit $$status

supply-ramp: layout
	$(SIGNOFF) sim $(CONFIG) supply_ramp --corner $(RECORD_CORNERS) -j 2; status=$$?; $(PYTHON) doc/records.py || status=1; exit $$status

bias-ramp: layout
	$(SIGNOFF) sim $(CONFIG) bias_ramp --corner $(RECORD_CORNERS) -j 2; status=$$?; $(PYTHON) doc/records.py || status=1; exit $$status

# ----------------------------------------------------------------------------
# Follower error over mismatch
# ----------------------------------------------------------------------------

# 40 seeds and the nominal run of the wakeup bench, about 40 minutes at -j 2.
# The run replaces the wakeup folder of any earlier signoff sim.
follower-spread: layout
	$(SIGNOFF) sim $(CONFIG) wakeup --corner ss_hot --samples 40 -j 2; status=$$?; $(PYTHON) doc/records.py follower || status=1; exit $$status
