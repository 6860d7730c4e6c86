PYTHON ?= python3
ENSWEAK = $(PYTHON) -m ensweak
CELLS = ulgm_ota

.PHONY: all design gds views test pytest signoff clean

all: design

# regenerate the committed netlists and layout scripts and build the GDS
design:
	$(ENSWEAK) design

# GDS from the committed layout scripts as they stand
gds:
	$(ENSWEAK) gds $(CELLS)

# fresh views in build/views, which signoff holds the committed ones to
views:
	$(ENSWEAK) --views build/views design --no-magic

test: views gds pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/ensweak.toml

clean:
	rm -rf build
