# ============================================================================
# Makefile  LEPIF build, layout, benches and sign-off
# ============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
CONFIG     := signoff/lepif.toml
CONFIGS    := signoff/lepif.toml signoff/opamp.toml signoff/crossings.toml signoff/schematic.toml

.PHONY: all tables layout model function test pytest signoff pending crossings plots datasheet clean

all: tables layout model function

# ----------------------------------------------------------------------------
# gm/Id tables and layout
# ----------------------------------------------------------------------------

tables:
	$(PYTHON) -m lepif.gmid tables

layout:
	$(PYTHON_EXE) layout/lepif_opamp.py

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
signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

crossings: layout
	$(SIGNOFF) run signoff/crossings.toml; status=$$?; $(PYTHON) doc/crossings.py; exit $$status

plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# The datasheet's tables come from a whole run of lepif.toml, from the noise
# and PSRR benches at every corner, and from the noise bench on the schematic
# at tt, whose device names the contributor table needs.
datasheet: layout model
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(SIGNOFF) sim $(CONFIG) noise --corner $(RECORD_CORNERS) -j 4 || status=1; \
	$(SIGNOFF) sim signoff/schematic.toml noise --corner tt || status=1; \
	$(SIGNOFF) sim $(CONFIG) psrr --corner $(RECORD_CORNERS) -j 4 || status=1; \
	$(PYTHON) doc/datasheet.py || status=1; exit $$status

include mk/records.mk mk/model_records.mk mk/trim_records.mk

clean:
	rm -rf build
