# zamstrobeslice

zamstrobeslice is the controller-side PHY slice of an HBM-style stacked-memory interface: one DQ bit with its
strobe at 8 Gb/s per pin, single-ended and unterminated, over a 4 mm silicon-interposer line. It is designed on the
ASAP7 predictive FinFET kit at 0.70 V ±5 % from 0 to 105 °C. Each DQ bit delays the byte's read strobe by its own
trained amount, so strobe-to-DQ skew is removed bit by bit.

```
WRITE  nibble (2 GHz RTL) > zss_ser4 > zss_drv > pad == 4 mm line == pad > memory die
       ph0/ph90/ph180/ph270 (2 GHz)        WDQS_t/c: two more zss_ser4 + zss_drv, pattern 1010

READ   memory die > line > DQ pad +> zss_slicer R (strobe rise) > zss_des2 > q0 q2
                                  +> zss_slicer F (strobe fall) > zss_des2 > q1 q3
       RDQS_t/c > lines > pads > zss_dqsrx (one a byte) > zss_dly (one a bit) > slicer clocks, zss_div2
       zss_vref (one a bit) > both slicers
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file. The bench models (interposer line, memory
die) are in `bench/`, the benches in `benches/`, and the shared measurement code in `zss/`. The user guide is
`doc/datasheet.rst`, the review of the plan `doc/design_review.rst` and the design failures met so far
`doc/failures.rst`.

## Results

Every figure is from the schematic (ngspice on the SPICE subcircuits with estimated wire loads), from
`signoff sim signoff/zamstrobeslice.toml lane --corner tt,ss_0c,ss_105c,ff_0c,ff_105c` and the `delayline` and
`channel` benches, run on 2026-12-19, and the whole `signoff run` of `.ci/run` on a fresh clone gave the same
figures the same day (18 minutes on 8 cores). No figure is from an extracted layout, and the model does not
exist yet.

| figure | tt | worst of the five corners | specification |
| --- | --- | --- | --- |
| PRBS7 write, bits compared / errors | 135 / 0 | 135 / 0 | ≥ 127 / 0 at every corner |
| PRBS7 read, bits compared / errors | 131 / 0 | 131 / 0 | ≥ 127 / 0 at every corner |
| write eye at the far-end pad, neighbours switching | 538 mV, 0.872 UI | 534 mV, 0.816 UI (ss_105c) | ≥ 250 mV, ≥ 0.60 UI at ss |
| read eye width at the controller pad | 0.968 UI | 0.968 UI | ≥ 0.65 UI at ss (stretch) |
| energy, write bit plus read bit | 0.169 pJ | 0.196 pJ (ff_0c) | ≤ 1.6 pJ at tt |
| strobe delay range | 1.75 UI | 1.61 UI (ff_0c) | ≥ 1.0 UI at ff |
| strobe delay step, least / largest | 0.53 / 1.08 ps | 0.52 / 1.38 ps (ss_105c) | ≥ 0, ≤ 5 ps at ss |
| channel loss at 4 GHz, pads excluded | 2.50 dB | (bench model) | 2.4 to 2.6 dB |

The bits compared are those of one short run, so they show no low error rate. The delay line is judged on the
15 codes around every carry; the sweep of all 256 codes is a make target. The rows not met yet, and every part
not built yet (the logic, the model and its training, latency, sampler offset, the faults), are listed with
their reasons in `signoff/pending`.

## Commands

| command | what it does |
| --- | --- |
| `make lane` | runs the lane at the typical corner (`CORNER=ss_0c` for another) and prints its figures |
| `make test` | the unit tests, then `signoff run signoff/zamstrobeslice.toml`, whole |
| `make delayline`, `make channel`, `make crosstalk`, `make stage-timing` | one bench at `CORNER` |
| `make plots` | the datasheet's plots, from a fresh channel run and the last `make lane` run |

`make test` is the test command, and `.ci/run` runs it after installing the Python packages it needs (pytest,
scipy, matplotlib).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help`). It judges every
row of the specification that `signoff/zamstrobeslice.limits.toml` holds, at the five corners of process, supply
and temperature, from the project's own benches. Its last line is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which gives the
reason for each. The project also needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, and Python 3 with
NumPy.
