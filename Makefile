# ============================================================================
# Makefile  LEPIF build, layout, benches and sign-off
# ============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
CONFIG     := signoff/lepif.toml

.PHONY: all tables layout model function test pytest signoff pending crossings plots datasheet clean

all: tables layout model function

# ----------------------------------------------------------------------------
# gm/Id tables and layout
# ----------------------------------------------------------------------------

tables:
	$(PYTHON) -m lepif.gmid tables

layout:
	$(PYTHON_EXE) layout/lepif_opamp.py
	$(PYTHON_EXE) layout/lepif_network.py

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

OPENVAF ?= openvaf

model: build/model/lepif_opamp.osdi

build/model/lepif_opamp.osdi: model/lepif_opamp.va
	mkdir -p build/model
	$(OPENVAF) model/lepif_opamp.va -o $@

# ----------------------------------------------------------------------------
# Typical function bench
# ----------------------------------------------------------------------------

function: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: tables layout model pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "Open rows in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

# Every configuration runs, and the first failure is reported at the end.
# lepif.toml and crossings.toml run side by side, because the faults of
# lepif.toml rerun their benches one corner after another and leave cores
# free. The others yield the cores to lepif.toml, whose faults come last and
# set the run's length. Each run's output is printed whole once all have
# ended.
SIGNOFF_LOGS := build/signoff-logs
NICE         := nice -n 10

signoff:
	@mkdir -p $(SIGNOFF_LOGS); rm -f $(SIGNOFF_LOGS)/*.rc; status=0; \
	$(SIGNOFF) run signoff/lepif.toml -j 8 > $(SIGNOFF_LOGS)/lepif.log 2>&1 & lepif=$$!; \
	( $(NICE) $(SIGNOFF) run signoff/crossings.toml -j 8 > $(SIGNOFF_LOGS)/crossings.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/crossings.rc; \
	  $(NICE) $(SIGNOFF) run signoff/opamp.toml -j 4 > $(SIGNOFF_LOGS)/opamp.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/opamp.rc; \
	  $(NICE) $(SIGNOFF) run signoff/network.toml -j 4 > $(SIGNOFF_LOGS)/network.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/network.rc; \
	  $(NICE) $(SIGNOFF) run signoff/schematic.toml -j 4 > $(SIGNOFF_LOGS)/schematic.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/schematic.rc ) & others=$$!; \
	wait $$lepif || status=1; wait $$others; \
	for name in lepif crossings opamp network schematic; do cat $(SIGNOFF_LOGS)/$$name.log; done; \
	for name in crossings opamp network schematic; do [ "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 ] || status=1; done; \
	exit $$status

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

crossings: layout
	$(SIGNOFF) run signoff/crossings.toml; status=$$?; $(PYTHON) doc/crossings.py; exit $$status

plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# The datasheet's tables come from a whole run of lepif.toml, from the active,
# noise and PSRR benches at every corner, and from the noise bench on the schematic
# at tt, whose device names the contributor table needs.
datasheet: layout model
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(SIGNOFF) sim $(CONFIG) active --corner $(RECORD_CORNERS) -j 4 || status=1; \
	$(SIGNOFF) sim $(CONFIG) noise --corner $(RECORD_CORNERS) -j 4 || status=1; \
	$(SIGNOFF) sim signoff/schematic.toml noise --corner tt || status=1; \
	$(SIGNOFF) sim $(CONFIG) psrr --corner $(RECORD_CORNERS) -j 4 || status=1; \
	$(PYTHON) doc/datasheet.py || status=1; exit $$status

include mk/records.mk mk/model_records.mk mk/trim_records.mk mk/detector_records.mk

clean:
	rm -rf build
