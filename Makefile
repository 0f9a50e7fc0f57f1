# zamstrobeslice

SHELL := bash
PYTHON ?= python3
CONFIG := signoff/zamstrobeslice.toml
CORNER ?= tt

.PHONY: test unit signoff lane model logic views delayline delayline-full channel crosstalk stage-timing plots clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests tb/test_datapath.py

# Judge every bench at every corner; only SIGNOFF PASS is signed off
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log

# Show the lane's own log as it grows, since signoff sim prints only when the bench ends
LANE_OUT = build/lane/$(CORNER)
lane:
	rm -rf $(LANE_OUT)
	signoff sim $(CONFIG) lane --corner $(CORNER) --out $(LANE_OUT) & sim=$$!; \
	    until log=$$(find $(LANE_OUT) -name command.log 2>/dev/null | head -n 1); [ -n "$$log" ] \
	        || ! kill -0 $$sim 2>/dev/null; do sleep 2; done; \
	    [ -z "$$log" ] || tail --pid=$$sim -n +1 -f "$$log"; \
	    wait $$sim

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

# Record the model views that the logic bench reads, each from a fresh model run; the model bench's
# sweep row is judged only at ss_0c and ff_0c, so its exit status is not taken here
VIEW_CORNERS = tt ff_0c
views:
	for corner in $(VIEW_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/views/$$corner; \
	    $(PYTHON) tb/record_view.py build/views/$$corner tests/cases/view_$$corner.json "make views" || exit 1; \
	done

delayline:
	signoff sim $(CONFIG) delayline --corner $(CORNER)

# Every one of the 256 codes in four slices of eight decks, each slice a bench run of its own
# (about 120 CPU-minutes a corner at ss); the joined table and its figures are in FULL
WIREX ?= 1
FULL = build/delayline-full/$(CORNER)-x$(WIREX)
delayline-full:
	for part in 0 1 2 3; do \
	    ZSS_DELAY_CODES=part$$part/4 signoff sim $(CONFIG) delayline --corner $(CORNER) --at wirex=$(WIREX) \
	        --out $(FULL)/part$$part || exit 1; \
	done
	ZSS_TABLE_ORIGIN="made by make delayline-full CORNER=$(CORNER) WIREX=$(WIREX) on $$(date -u +%F)" \
	    $(PYTHON) benches/delayline.py merge $(FULL)/delay_table.csv $(FULL)/part*/spec/delayline/*/delay_table.csv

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
