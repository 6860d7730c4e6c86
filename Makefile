PYTHON ?= python3
ENSWEAK = $(PYTHON) -m ensweak
CELLS = ulgm_ota nano_bias

.PHONY: all install luts mismatch size design gds views test pytest signoff offset-sigma mc clean

all: install luts mismatch size design

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# lookup tables and Pelgrom fits in build/luts; current ones are kept
luts:
	$(ENSWEAK) luts

mismatch:
	$(ENSWEAK) mismatch

# the sizing result in design/, from the spec file, the topology and the tables
# the bias block is sized after the OTA, whose ib pins set its copy current and load its copies
size: luts mismatch
	$(ENSWEAK) size ulgm_ota
	$(ENSWEAK) size nano_bias

# regenerate the committed netlists, layout scripts and benches and build the GDS
design:
	$(ENSWEAK) design

# GDS from the committed layout scripts as they stand
gds:
	$(ENSWEAK) gds $(CELLS)

# a fresh sizing and fresh views in build/views, which signoff holds the committed ones to
views: luts mismatch
	$(ENSWEAK) --views build/views --designs build/views/design size ulgm_ota
	$(ENSWEAK) --views build/views --designs build/views/design size nano_bias
	$(ENSWEAK) --views build/views --designs build/views/design design --no-magic

test: luts mismatch views gds pytest signoff offset-sigma

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/ensweak.toml

# the 40-sample offset sigma of the sign-off run beside the predicted one
offset-sigma:
	$(PYTHON) -m ensweak.mcreport ci

# make mc: 500 mismatch samples of the offset and the copies at tt, 27 C, 1.2 V and their report, then 250 samples
# of the trim at each of tt, ss, sf and fs and the trim report, both in runs/; signoff sim exits 1 on the 500
# samples while the copy rows, sigma against the reference branch, fail, and each report refuses a run short of samples
MC_JOBS ?= $(shell nproc)
mc:
	-OMP_NUM_THREADS=1 signoff sim signoff/ensweak.toml mc -j $(MC_JOBS) --samples 500 --corner tt --at vdd=1.2 --at temp=27
	$(PYTHON) -m ensweak.mcreport report
	OMP_NUM_THREADS=1 signoff sim signoff/ensweak.toml trim_yield -j $(MC_JOBS) --samples 250 --corner tt,ss,sf,fs
	$(PYTHON) -m ensweak.trimreport report

clean:
	rm -rf build
