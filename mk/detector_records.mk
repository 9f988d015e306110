# ============================================================================
# detector_records.mk  bias-ready detector trip over mismatch
# ============================================================================

DETECTOR_CONFIG := build/detector_trip.toml
DETECTOR_RUNS   := build/signoff/detector_trip

.PHONY: detector-trip

# No configuration that signs off holds the detector_trip bench, so the target
# writes a scratch one that adds it to lepif.toml with rows of 40 mismatch
# samples at tt. Each row is a 3sigma row, whose two printed values are the
# mean less and plus three sigma, and a stretch row, so that its bound gates
# nothing while a failed run still fails the target. The run line of the
# samples gives each figure's least, greatest and sigma. About 11 minutes at
# -j 2, the nominal run first.
define DETECTOR_TOML
include = "signoff/lepif.toml"

[[bench]]
name = "detector_trip"
deck = "benches/detector_trip.sp"
post = "python3 -m lepif.post detector_trip"

[[spec]]
name      = "ratio_at_rise"
figure    = "detector_trip.ratio_at_rise"
max       = 1
samples   = 40
statistic = "3sigma"
stretch   = true
corners   = ["tt"]
reason    = "a record of the detector's mismatch"
about     = "PBIAS leg over the IBIAS diode where rdy rises"

[[spec]]
name      = "ratio_at_trip"
figure    = "detector_trip.ratio_at_trip"
max       = 1
samples   = 40
statistic = "3sigma"
stretch   = true
corners   = ["tt"]
reason    = "a record of the detector's mismatch"
about     = "PBIAS leg over the IBIAS diode where hold falls"

[[spec]]
name      = "leg_at_trip"
figure    = "detector_trip.leg_at_trip"
max       = 1
samples   = 40
statistic = "3sigma"
stretch   = true
corners   = ["tt"]
reason    = "a record of the detector's mismatch"
about     = "PBIAS leg over its settled current where hold falls"

[[spec]]
name      = "trip_delay"
figure    = "detector_trip.trip_delay_ns"
max       = 1000
unit      = "ns"
samples   = 40
statistic = "3sigma"
stretch   = true
corners   = ["tt"]
reason    = "a record of the detector's mismatch"
about     = "Bias arrival to the fall of hold, half the late wake-up's 2 us"
endef
export DETECTOR_TOML

detector-trip: layout
	@mkdir -p build
	@printf '%s\n' "$$DETECTOR_TOML" > $(DETECTOR_CONFIG)
	$(SIGNOFF) sim $(DETECTOR_CONFIG) detector_trip --corner tt --samples 0 --out $(DETECTOR_RUNS).nominal; \
	status=$$?; \
	$(SIGNOFF) sim $(DETECTOR_CONFIG) detector_trip --corner tt -j 2 --out $(DETECTOR_RUNS).samples || status=1; \
	exit $$status
