# zamstrobeslice

SHELL := bash
PYTHON ?= python3
CONFIG := signoff/zamstrobeslice.toml
CORNER ?= tt

.PHONY: test unit signoff lane model logic views delayline delayline-full channel crosstalk stage-timing latency offset zq duty crossed plots flow constraints clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests tb/test_datapath.py

# Judge every bench at every corner; only SIGNOFF PASS is signed off
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log

# Show the lane's own log as it grows, since signoff sim prints only when the bench ends. The lane runs on the
# channel length CHANMM alone, because rows at other lengths would add runs of their own. signoff sim would
# also print the rows of the other length against this run, so they are left out of its table here.
LANE_OUT = build/lane/$(CORNER)
CHANMM ?= 4
lane:
	rm -rf $(LANE_OUT) $(LANE_OUT).table
	mkdir -p build/lane
	signoff sim $(CONFIG) lane --corner $(CORNER) --at chanmm=$(CHANMM) --out $(LANE_OUT) \
	    > $(LANE_OUT).table 2>&1 & sim=$$!; \
	    until log=$$(find $(LANE_OUT) -name command.log 2>/dev/null | head -n 1); [ -n "$$log" ] \
	        || ! kill -0 $$sim 2>/dev/null; do sleep 2; done; \
	    [ -z "$$log" ] || tail --pid=$$sim -n +1 -f "$$log"; \
	    wait $$sim; status=$$?; \
	    $(PYTHON) zss/lengths.py $(CONFIG) $(CORNER) $(CHANMM) < $(LANE_OUT).table || exit 2; \
	    exit $$status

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

zq:
	signoff sim $(CONFIG) zq --corner $(CORNER)

duty:
	signoff sim $(CONFIG) duty --corner $(CORNER)

# Every one of the 256 codes in four slices of eight decks, each slice a bench run of its own
# (about 70 CPU-minutes a corner at ss); the joined table and its figures are in FULL
WIREX ?= 1
FULL = build/delayline-full/$(CORNER)-x$(WIREX)
delayline-full:
	for part in 0 1 2 3; do \
	    ZSS_DELAY_CODES=part$$part/4 signoff sim $(CONFIG) delayline --corner $(CORNER) --at wirex=$(WIREX) \
	        --out $(FULL)/part$$part || exit 1; \
	done
	ZSS_TABLE_ORIGIN="made by make delayline-full CORNER=$(CORNER) WIREX=$(WIREX) on $$(date -u +%F)" \
	    $(PYTHON) benches/delayline.py merge $(FULL)/delay_table.csv $(FULL)/part*/spec/delayline/*/delay_table.csv

# Each block's shortest bench where process and temperature meet the other end of the supply, or of
# the R and C spread, in turn (about 45 minutes). A failed run is written to build/crossed/status and
# the rest still run, so the target fails only at the end. Every row is judged at the crossing's
# corner, so the model run at ff_105c always leaves the DQ-step sweep's row unmeasured, because the
# bench sweeps only at ss_0c and ff_0c.
CROSSINGS = ss_0c_vdd_high ff_105c_vdd_low ss_0c_rc_low ff_0c_rc_high
CROSSED_BENCHES = stage_timing delayline offset model
crossed:
	rm -rf build/crossed
	mkdir -p build/crossed
	for crossing in $(CROSSINGS); do \
	    case $$crossing in \
	        ss_0c_vdd_high) settings="--corner ss_0c --at vdd=0.735 --at vmem=0.735" ;; \
	        ff_105c_vdd_low) settings="--corner ff_105c --at vdd=0.665 --at vmem=0.665" ;; \
	        ss_0c_rc_low) settings="--corner ss_0c --at rscale=0.8 --at cscale=0.8" ;; \
	        ff_0c_rc_high) settings="--corner ff_0c --at rscale=1.2 --at cscale=1.2" ;; \
	    esac; \
	    mkdir -p build/crossed/$$crossing; \
	    for bench in $(CROSSED_BENCHES); do \
	        echo "crossed: $$crossing $$bench ($$settings)"; \
	        signoff sim $(CONFIG) $$bench $$settings -j 1 --out build/crossed/$$crossing/$$bench \
	            > build/crossed/$$crossing/$$bench.log 2>&1; \
	        status=$$?; \
	        cat build/crossed/$$crossing/$$bench.log; \
	        echo "$$crossing $$bench $$status" >> build/crossed/status; \
	    done; \
	done
	@echo "crossed: exit status of each run"; cat build/crossed/status
	@! grep -v ' 0$$' build/crossed/status > /dev/null

# Every margin at the slow corners with the wire loads as estimated and doubled, a run folder each
# under build/wire2x. Each bench runs up to three ngspice decks side by side, so the runs go one at
# a time unless WIRE2X_JOBS says otherwise (at most 3). Each run leaves RUN.log, RUN.status (exit
# code, start and end) and RUN.sources, the checksums of the sources that it started from, because
# doc/wire2x.py compares a 1x run only with a 2x run of the same sources. A failed run is recorded
# and the rest still run, so the target fails only at the end. Narrow WIRE2X_BENCHES or
# WIRE2X_CORNERS to run some again.
WIRE2X_BENCHES = lane model delayline offset latency
WIRE2X_CORNERS = ss_0c ss_105c
WIRE2X_JOBS ?= 1
.PHONY: wire2x
wire2x:
	mkdir -p $(addprefix build/wire2x/,$(WIRE2X_BENCHES))
	for bench in $(WIRE2X_BENCHES); do for corner in $(WIRE2X_CORNERS); do for wirex in 1 2; do \
	    echo $$bench $$corner $$wirex; \
	done; done; done | xargs -P $(WIRE2X_JOBS) -L 1 sh -c ' \
	    run=build/wire2x/$$0/$$1-x$$2; \
	    rm -rf $$run $$run.log $$run.status $$run.sources; \
	    started=$$(date -u +%FT%H:%MZ); \
	    echo "wire2x: $$0 at $$1, wirex $$2"; \
	    find benches bench spice model tb zss rtl -type f ! -path "*__pycache__*" -print0 | sort -z \
	        | xargs -0 sha256sum > $$run.sources; \
	    signoff sim $(CONFIG) $$0 --corner $$1 --at wirex=$$2 -j 1 --out $$run > $$run.log 2>&1; \
	    status=$$?; \
	    echo "$$status $$started $$(date -u +%FT%H:%MZ)" > $$run.status; \
	    echo "wire2x: $$0 at $$1, wirex $$2, exit $$status"'
	@echo "wire2x: exit code, start and end of each run"
	@for bench in $(WIRE2X_BENCHES); do for corner in $(WIRE2X_CORNERS); do for wirex in 1 2; do \
	    echo "  $$bench $$corner x$$wirex: $$(cat build/wire2x/$$bench/$$corner-x$$wirex.status)"; \
	done; done; done
	$(PYTHON) doc/wire2x.py
	@for bench in $(WIRE2X_BENCHES); do for corner in $(WIRE2X_CORNERS); do for wirex in 1 2; do \
	    read status rest < build/wire2x/$$bench/$$corner-x$$wirex.status && [ "$$status" = 0 ] || exit 1; \
	done; done; done

# Transistor and fin counts, the area estimate of the blocks, and the logic's cell area from Yosys
.PHONY: area
area:
	$(PYTHON) doc/area.py

# The byte through the stock flow, synthesis to extracted timing (about 40 minutes and 190 CPU-minutes on 8 cores); its
# figures are printed as the flow rows name them and its log is in build/flow
flow:
	rm -rf build/flow
	set -o pipefail; $(PYTHON) flow/flow.py 2>&1 | tee build/flow.log

constraints:
	signoff sim $(CONFIG) constraints --corner tt

channel:
	signoff sim $(CONFIG) channel --corner $(CORNER)

crosstalk:
	signoff sim $(CONFIG) crosstalk --corner $(CORNER)

stage-timing:
	signoff sim $(CONFIG) stage_timing --corner $(CORNER)

latency:
	signoff sim $(CONFIG) latency --corner $(CORNER)

offset:
	signoff sim $(CONFIG) offset --corner $(CORNER)

plots:
	$(PYTHON) doc/plots.py $(LANE_RUN)

clean:
	rm -rf build
