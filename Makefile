PYTHON ?= python3
ENSWEAK = $(PYTHON) -m ensweak
CELLS = ulgm_ota

.PHONY: all luts mismatch design gds views test pytest signoff clean

all: luts mismatch design

# lookup tables and Pelgrom fits in build/luts; current ones are kept
luts:
	$(ENSWEAK) luts

mismatch:
	$(ENSWEAK) mismatch

# regenerate the committed netlists and layout scripts and build the GDS
design:
	$(ENSWEAK) design

# GDS from the committed layout scripts as they stand
gds:
	$(ENSWEAK) gds $(CELLS)

# fresh views in build/views, which signoff holds the committed ones to
views:
	$(ENSWEAK) --views build/views design --no-magic

test: views gds luts mismatch pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/ensweak.toml

clean:
	rm -rf build
