# zamstrobeslice

zamstrobeslice is the controller-side PHY slice of an HBM-style stacked-memory interface: one DQ bit with its
strobe at 8 Gb/s per pin, single-ended and unterminated, over a 4 mm silicon-interposer line. It is designed on the
ASAP7 predictive FinFET kit at 0.70 V ±5 % from 0 to 105 °C. Each DQ bit delays the byte's read strobe by its own
trained amount, so strobe-to-DQ skew is removed bit by bit. The byte's logic calibrates the slicers, the
driver's impedance and the write duty cycle and trains the delay codes against a model of the slice, and the
transistor lane runs on the codes that it finds.

```
WRITE  nibble (2 GHz RTL) > zss_ser4 > zss_drv > pad == 4 mm line == pad > memory die
       ph0/ph90/ph180/ph270 (2 GHz)        WDQS_t/c: two more zss_ser4 + zss_drv, pattern 1010

READ   memory die > line > DQ pad +> zss_slicer R (strobe rise) > zss_des2 > q0 q2
                                  +> zss_slicer F (strobe fall) > zss_des2 > q1 q3
       RDQS_t/c > lines > pads > zss_dqsrx (one a byte) > zss_dly (one a bit) > slicer clocks, zss_div2
       zss_vref (one a bit) > both slicers

CAL    ZQ pad (400 ohm to vss) > zss_zq > driver codes      WDQS_t/c pads > zss_dcdet > duty code of the serialisers
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file. The logic is SystemVerilog in `rtl/` (top
`zss_byte`, 8 DQ plus DBI) with its cocotb testbench in `tb/`, and the model is Python in `model/`. The bench
models (interposer line, memory die) are in `bench/`, the benches in `benches/`, and the shared measurement code
in `zss/`. The user guides are `doc/datasheet.rst` and `doc/logic.rst` (the logic's ports, registers and
sequences). The review of the plan is `doc/design_review.rst` and the design failures met so far are in
`doc/failures.rst`.

## Results

The figures come from the whole `signoff run` of `.ci/run` on a fresh clone of commit ff69d68 on 2026-12-23, run
with CI=true and an empty HOME on 8 cores with nothing else running. It passed (exit 0, `SIGNOFF OPEN`): 477 unit
tests, 56 of 69 rows met, every failing row on the pending list, and 4 of 4 planted faults caught. It took
58 minutes, within the plan's 70, and 424 CPU-minutes in the benches' own counts (419 user and 5 system
CPU-minutes by `time`), within the plan's 450. The `stage_timing` bench took 79 CPU-minutes of them, over the 60
that the plan gives it, and the datasheet's section "CPU time" gives every bench's runs, CPU time and wall. The
same run on a fresh clone of 1ee4741, whose only change to the benches has the latency bench find each `rd_q`
bit's crossings once, printed every row the same and caught the same 4 faults, in 50 minutes and 366
CPU-minutes. The same run on a fresh clone of 21ace61, whose changes since 1ee4741 are to the documents only,
again met 56 of 69 rows with the figures of this table and caught the same 4 faults, but took 68 minutes and
500 CPU-minutes, over the plan's 450: every bench took 2 to 37 % more CPU time than in the ff69d68 run, so
the benches of 1ee4741 took 366 and 500 CPU-minutes in two runs on this machine. Schematic
figures are ngspice on the SPICE subcircuits with estimated wire loads, model figures come from the Python model
built at each corner from those simulations, and logic figures from the RTL in Icarus or, for the routed logic,
from its extracted wires. No figure of the analog blocks is from an extracted layout.

| figure | source | tt | worst of the five corners | specification |
| --- | --- | --- | --- | --- |
| PRBS7 write, bits compared / errors | schematic | 135 / 0 | 135 / 0 (every corner) | ≥ 127 / 0 at every corner |
| PRBS7 read, bits compared / errors | schematic | 131 / 0 | 131 / 0 (every corner) | ≥ 127 / 0 at every corner |
| write eye at the far-end pad, neighbours switching | schematic | 572 mV, 0.864 UI | 514 mV (ss_105c), 0.792 UI (ss_105c) | ≥ 250 mV, ≥ 0.60 UI at ss |
| read eye width at the controller pad | schematic | 0.968 UI | 0.968 UI (every corner) | ≥ 0.65 UI at ss (stretch) |
| energy, write bit plus read bit | schematic | 0.184 pJ | 0.213 pJ (ff_105c) | ≤ 1.6 pJ at tt |
| driver impedance after the logic's ZQ calibration, largest deviation from 50 Ω | schematic, codes from the logic | 0.74 % (codes 51 and 50) | 4.79 % (ff_105c) | ≤ 15 % |
| write duty after the logic's trim, even less odd UI of WDQS at the die / at code 0 / trim range | schematic, code from the logic | 0.20 / 6.76 / 10.3 ps | 0.42 ps (ff_0c) / 7.16 ps (ss_105c) / 9.2 ps (ff_0c) | ≤ 1.0 ps / reported / ≥ 6 ps |
| write timing margin at 1e-15 (0.5 ps RJ, 3 mV noise) | model, an estimate | 0.640 UI | 0.640 UI (ss_105c) | ≥ 0.35 UI |
| training, word clocks, `UI_CODES` at reset | logic on the model | 1488 | 1497 (ss_0c) | ≤ 2,000 |
| training of a byte routed to match (nine lanes within 4 ps of one skew, eight skews over one UI): runs failed / word clocks / least read margin at 1e-15 | logic on the model | 0 / 1488 / 0.368 UI | 0 / 1497 (ss_0c) / 0.322 UI (ff_0c) | 0 / ≤ 2,000 / ≥ 0.25 UI (the project's rows) |
| driver overlay / channel overlay | model against schematic | 1.71 / 1.46 % | 2.53 % (ss_105c) / 2.27 % (ss_105c) | ≤ 5 % each |
| write eye height / width agreement | model against schematic | 0.49 / 1.85 % | 1.06 % (ss_0c) / 4.04 % (ss_105c) | ≤ 20 % each (the design review aims at 5 % for the width) |
| read margin at 1e-15 after training | model | 0.377 UI | 0.370 UI (ff_0c) | ≥ 0.25 UI |
| slicer to 1:2 stage, least setup or hold margin (full trim, 1 mV beyond the worst trip point, both ends of the usable Vref range) | schematic | 80.7 ps | 55.9 ps (ss_0c); 55.3 ps (ss_0c) with doubled wire loads | ≥ 25 ps |
| slicer decision margin (evaluation phase left) / trip spread with clock-buffer mismatch | schematic | 71.6 ps / 0.2 mV | 44.0 ps (ss_0c), 33.2 ps (ss_0c, doubled wire loads) / 0.4 mV (ss_0c) | ≥ 20 ps / ≤ 1 mV |
| usable Vref range | schematic | taps 26 to 37 | 0.32 to 0.38 V at every corner (taps 29 to 41 at ss, 23 to 34 at ff) | contains 0.32 to 0.38 V |
| read sampling instant against a DQ-step sweep | model against schematic | (run at ss_0c and ff_0c) | 0.012 UI (ss_0c) | ≤ 0.05 UI (the project's row) |
| sampler offset after trim at the high end, 18 seeds, 15 mV sigma a device | schematic, trims from the logic | 2.75 mV | 3.98 mV (ss_105c) | ≤ 12 mV |
| sampler offset sigma before trim | schematic | 23.3 mV | 24.6 mV (ss_0c) | reported (stretch) |
| slicer trim range at the low end / largest step at codes 0 to 2 and 31 to 32 at the high end | schematic | ±136.7 / 4.71 mV | ±121.5 mV (ff_0c) / 5.10 mV (ss_0c); 113.7 mV at ss_0c with doubled wire loads | ≥ ±100 mV at ss_0c, also with doubled wire loads; ≤ 6 mV (the project's row) |
| read / write latency (write path at the reset driver codes) | logic and schematic | (run at ss) | 6.51 / 0.90 ns (ss_105c) | ≤ 8 / ≤ 6 ns at ss |
| `rd_q` against the read path's `rclk` output, loaded as the routed logic loads it: least margin inside the flow constraints' windows / earliest change after the edge | schematic | (run at ss_0c, ss_105c and ff_0c) | 5.0 ps (ff_0c) / 17.3 ps (ff_0c) | ≥ 0 ps (the project's row) / reported |
| logic bench: cases / failing / unknown outputs after reset | logic | 26 / 0 / 0 | | ≥ 10 / 0 / 0 |
| strobe delay range | schematic | 1.75 UI | 1.60 UI (ff_0c) | ≥ 1.0 UI at ff |
| strobe delay step, least / largest | schematic | 0.48 / 1.20 ps (carry codes) | 0.46 / 1.45 ps (ss_105c, carry codes); 0.25 / 1.46 ps (ss_105c, every code, `make delayline-full` of an earlier commit) | ≥ 0, ≤ 5 ps at ss |
| channel loss at 4 GHz, pads excluded | bench model | 2.50 dB | | 2.4 to 2.6 dB |
| logic's constraints: ports and pins left untimed | logic, slow-corner synthesis | 0 | | 0 (the project's row) |
| planted faults caught by their rows | | 4 of 4 (the driver fault's model run at tt gives −0.169 UI against 0.640) | | every fault |
| routed logic: setup / hold slack, slow corner | routed logic, extracted wires | | 32.4 / 36.9 ps | ≥ 0 |
| routed logic: setup / hold slack, fast corner | routed logic, extracted wires | | 56.8 / 11.5 ps | ≥ 0 |
| routed logic: largest load on an `rclk` input, root buffer pin and extracted wire | routed logic, extracted wires | | 4.735 fF | ≤ 5.2 fF, the read decks' load (the project's row) |
| routed logic: derate / detailed-route violations | routed logic | | 5 % / 0 | ≥ 5 % / 0 |

The bits compared are those of one short run, so they show no low error rate, and a rate from the model is an
estimate with the jitter and noise that it states. The delay line's full sweep, the crossed corners, the doubled
wire loads and the area are make targets outside CI, and the datasheet gives their runs.

The byte's logic shares one search engine, one alignment comparator bank and one calibration engine among its
nine lanes, and each lane's trial checker also checks the PRBS7 of read words, so it is less than half the size
it was (18,934 cells against 38,615 in the same synthesis, where the plan aims at 16,800). The write
calibration (ZQ and duty trim) brings it to 19,957 cells. `signoff run` takes it
through the kit's stock OpenROAD flow as its `flow` bench, routed and timed on extracted wires at the slow and
fast corners with a 5 % derate; `make flow` runs the same script alone. In the run above the flow took
76 CPU-minutes and 33 minutes of wall beside the benches, against the 110 that the plan gives it, and the datasheet's section
"Logic flow" gives what was run. The `constraints` bench checks the flow's constraints on the slow-corner
synthesis, and four planted faults (two in circuits, one in the logic and one in the flow's constraints) must
each fail their row.

## Commands

| command | what it does |
| --- | --- |
| `make lane` | runs the lane at the typical corner (`CORNER=ss_0c` for another) on the 4 mm channel (`CHANMM`), showing its log as it grows, and prints its figures |
| `make test` | the unit tests, then `signoff run signoff/zamstrobeslice.toml`, whole |
| `make model`, `make logic` | the model bench at `CORNER`, the logic bench |
| `make views` | records the model views of tt and ff_0c that the logic bench reads into `tests/cases` |
| `make delayline`, `make offset`, `make latency`, `make zq`, `make duty`, `make channel`, `make crosstalk`, `make stage-timing` | one bench at `CORNER` |
| `make delayline-full` | every one of the 256 delay codes at `CORNER` (and `WIREX`), in four slices |
| `make crossed` | each block's shortest bench at the four crossings of process, supply and passives (about 45 minutes) |
| `make wire2x` | the lane, model, delay-line, offset and latency benches at ss_0c and ss_105c with 1× and 2× wire loads, and the datasheet's table of how each margin moves |
| `make area` | transistor and fin counts, the area estimate and the logic's cell area, for the datasheet |
| `make plots` | the datasheet's plots, from a fresh channel run and the last `make lane` run |
| `make flow` | the logic through the stock OpenROAD flow to extracted timing at both corners (`NUM_CORES` threads, all the machine's by default), printing the flow rows' figures and each stage's CPU time |
| `make constraints` | the constraint check of the logic's flow, as CI runs it |

`make test` is the test command, and `.ci/run` runs it after installing what it needs: Icarus Verilog, Yosys and
ngspice from the system's packages where they are missing, and pytest, scipy, matplotlib and cocotb from the
Python package registry. The logic bench uses cocotb 2 on Icarus 13 and Yosys with `read_slang`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help`). It judges every
row of the specification that `signoff/zamstrobeslice.limits.toml` holds, at the five corners of process, supply
and temperature, from the project's own benches. Its last line is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which gives the
reason for each. The project also needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, OpenROAD with
its flow scripts (ORFS) under `$FLOW_HOME`, and Python 3 with NumPy.
