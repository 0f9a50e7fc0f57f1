# zamstrobeslice

SHELL := bash
PYTHON ?= python3
CONFIG := signoff/zamstrobeslice.toml
CORNER ?= tt

.PHONY: test unit signoff lane delayline delayline-full channel crosstalk stage-timing plots clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Judge every bench at every corner; only SIGNOFF PASS is signed off
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

delayline:
	signoff sim $(CONFIG) delayline --corner $(CORNER)

# Every one of the 256 codes in eight decks, about 120 CPU-minutes a corner at ss
delayline-full:
	ZSS_DELAY_CODES=every signoff sim $(CONFIG) delayline --corner $(CORNER) --out build/delayline-full/$(CORNER)

channel:
	signoff sim $(CONFIG) channel --corner $(CORNER)

crosstalk:
	signoff sim $(CONFIG) crosstalk --corner $(CORNER)

stage-timing:
	signoff sim $(CONFIG) stage_timing --corner $(CORNER)

plots:
	$(PYTHON) doc/plots.py $(LANE_RUN)

clean:
	rm -rf build
