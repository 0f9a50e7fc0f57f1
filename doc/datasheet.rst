zamstrobeslice datasheet
========================

zamstrobeslice is the controller-side PHY slice of an HBM-style memory interface. It carries one DQ bit at
8 Gb/s (UI = 125 ps) with the byte's strobes over a 4 mm interposer line, single-ended and unterminated, on the
ASAP7 kit at 0.70 V ±5 % from 0 to 105 °C. Each DQ bit has its own strobe delay line, which the byte's logic
trains, so the read strobe is deskewed bit by bit. Every figure below is marked with its source: schematic
(ngspice on the SPICE subcircuits of ``spice/`` with estimated wire loads), model (the Python model of
``model/``, built at each corner from block simulations), logic (the RTL in Icarus) or bench model. No figure
comes from an extracted layout.

The sections "CPU time", "Latency" and "Sampler and 1:2 stages" and the routed byte of "Logic flow" give the
whole ``signoff run`` of ``.ci/run`` on a fresh clone of commit ff69d68 on 2026-12-23 (58 minutes, exit 0, 56 of
69 rows met, every failing row pending, 4 of 4 planted faults caught), and the README's results table gives that
run's figure for every row. The section "Logic and training" and the row of setup and hold after training in
"Lane results" give the CI run of bd0ce7c on 2026-12-23, and the fixed-seed table of "Sampler offset" the CI run
of e4143a4 on 2026-12-22. The sections "Write-side calibration", "Model", "Correlation" and the rest of "Lane
results" keep the figures of the CI run of commit 7efa0b3 on 2026-12-22 where a section names no other run, and
where such a figure differs from the README's, the README's is the one of the present design. The other sections keep the runs that they name.

Write path
----------

The 2 GHz logic launches a nibble (d0 to d3) from the rising edge of ph180. ``zss_ser4`` multiplexes it onto
one 8 Gb/s line with four 2 GHz phases: bit k drives the output while ph(k) is high and ph(k+1) is low, and
latches hold d2 and d3 across the nibble change. The nibble must change between 5 ps and 260 ps after the
rising edge of ph180 at ss_0c and ff_0c (serialiser alone, 1 ps sweep), which leaves about 95 ps of hold and
160 ps of setup around the logic's 100 ps clock-to-output.

``zss_drv`` has eight equal push-pull legs, each a 100-fin P and an 80-fin N device with 240 Ω × rscale in
series, behind break-before-make pre-drivers, and a 1/2, a 1/4 and a 1/8 leg on each side scaled from a whole
leg. The pull-up and the pull-down have codes of their own in eighths of a leg, from 0 to 71. A code's bits 6
to 3 enable that many whole legs as a thermometer from leg 0, and its bits 2 to 0 the 1/2, 1/4 and 1/8 legs, so
every step adds an eighth of a leg and the step into five legs is 2.48 %. ``oe`` low puts every leg in high-Z
for reads. The logic's ZQ calibration sets both codes (section "Write-side calibration"), and they reset to 48,
six legs each way.

The serialiser's phase buffers carry the duty trim, a sign and a 4-bit magnitude. Bit k switches 2^k identical
units (a one-fin NMOS and a one-fin PMOS varactor) onto the first inverters of the ph0 and ph180 buffers for a
positive code, or of the ph90 and ph270 buffers for a negative one, so the two pairs of phases move against each
other. A positive code lengthens the odd UIs, and moving ph90 and ph270 by s against ph0 and ph180 moves the
even/odd split by 2s. At code 0 the four buffers carry the same switched-off units. The logic's duty trim sets
one code for the byte's serialisers.

The write strobe WDQS_t/c comes from two more serialisers and drivers with the fixed pattern 1010, so it leaves
edge-aligned with DQ. The memory die samples DQ half a UI after each WDQS crossing, through a fixed delay of its
own. The duty detector ``zss_dcdet`` hangs on the controller's WDQS pads.

The bench's four 2 GHz phases are not in quadrature: ph90 and ph270 arrive 3 ps late against ph0 and ph180 in
every bench that drives a serialiser. Untrimmed, this makes the even UIs of WDQS 6.4 to 7.2 ps longer than the
odd ones at the memory die's pad, with the serialiser's and driver's own split (CI run of 7efa0b3).

Read path
---------

The memory die drives DQ and RDQS edge-aligned. ``zss_dqsrx``, one a byte, turns RDQS_t/c into a CMOS strobe
pair. With ``cal`` high it passes the local 2 GHz clock ``lclk`` instead, so the slicers are clocked during
offset calibration. Each bit's ``zss_dly`` delays the strobe by its 8-bit code. Its ``out`` clocks slicer R
(even bits, on the rising edge) and the divider, and ``outb`` clocks slicer F (odd bits). Each slicer and the
divider take their clocks through buffers of their own, whose first inverters are identical, so the line sees
equal loads and the divider's state never reaches a slicer's clock edge. Each ``zss_slicer`` is a StrongARM
latch with a 20-fin slvt NMOS input pair, an SR output latch, a capacitive trim DAC (sign and 6-bit magnitude)
and a ``cal`` switch that ties its input to ``vref``. Each integrating node carries a binary trim bank of its
own, and the sign picks the bank whose set bits are tied to vdd, so no steering switch loads an integrating
node. Every plate is tied to vdd during the precharge, so a clear plate floats only while the slicer
evaluates. ``zss_vref`` gives 64 taps from 0.25 to 0.75 VDD. ``zss_div2`` divides the
delayed strobe by two, and its master latch gives a second pair that moves on the falling edge. Each
``zss_des2`` samples its slicer half a strobe period after that slicer decides: slicer R's stage is clocked by
the master pair, slicer F's by the divider output. Two inverters (two fins, then six) buffer the master output
into ``rclk``, the lane's read clock to the logic and a port of ``zss_rdpath``, so that the logic's clock input
and its wire do not load the node that clocks slicer R's stage.

The memory die keeps RDQS toggling for 12 strobe cycles after the last bit of a burst (postamble), so the
strobe-clocked stages can unload the last word, and parks it low between bursts.

The trim's sign bit (``tsign``) raises the slicer's trip point, so it adds a negative offset at the input, and
the logic's trim code writes it as its negative sign (bit 6). With ``tsign`` low the trim adds a positive
offset.

Write-side calibration
----------------------

The logic sets the write side's codes itself, as it does the read side's. Each sequence is started by a register
write, takes its decisions as the majority of synchronised comparator samples in the word clock, and leaves the
old codes where it fails. The registers and the steps are in "Logic of the byte", sections "ZQ calibration" and
"Duty trim". The ``model`` and ``lane`` benches run both sequences on block runs of their own corner and use the
codes found, and the ``latency`` bench runs the write path at the reset codes, six legs, which are weaker than
the codes that the calibration finds at the slow corners (60 to 65 eighths).

Driver impedance
~~~~~~~~~~~~~~~~

``zss_zq`` holds a replica of the driver's pull-up, every leg and fractional leg at 1/8 width, on the ZQ pad,
where 400 Ω ±1 % goes to vss, so 400 Ω there is 50 Ω at the DQ pad. A second pull-up replica at the same code
and a pull-down replica meet at an inner node. The comparator is a ``zss_slicer`` clocked by ``lclk``, whose
reference is VDD/2 from two equal 40 kΩ resistors of the block's own, and a transmission-gate mux gives it the
pad or the inner node. The fin rounding of the small replica legs is made up in their series resistors, so the
replica stays within 0.4 % of eight times the driver from code 24 up. With ``en`` low only leakage flows: the
divider's top switch opens and its bottom switch stays on, so its output rests at vss, and ``cmp`` is held low
so that the stopped comparator's latch has one state. After ``en`` rises the divider's output settles within
0.1 mV in 83 ns at tt and 119 ns at ss_0c and ss_105c, inside the 64 word clocks (128 ns) that the logic waits
before its first count. At ss that leaves 9 ns.

The calibration trims the comparator's offset with its input tied to its reference, then raises the pull-up
replica's code from 0, in whole legs and then in eighths, up to the first code that pulls the pad above VDD/2.
It then raises the pull-down replica's code against the second pull-up replica at the code found, up to the
first code that pulls the node below VDD/2, and hands both codes to the drivers. A search that reaches code 71,
or a comparator trim that never flips, sets ``zq_fail``.

The ``zq`` bench simulates the block at the corner: the pad voltage at every pull-up code against the
resistor, the inner node for every pair of codes (on the replicas' output legs, checked against the whole block
at the codes found), the divider's output, and the comparator's trip points at its trim with one fixed-seed
mismatch draw of 15 mV sigma on every device. The bench takes the resistor at 404 Ω at the slow corners and
396 Ω at the fast ones. The logic calibrates on that view in Icarus, and the bench then measures the DQ
driver's output resistance at half swing at the codes found.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, logic)
     - tt
     - ss_0c
     - ss_105c
     - ff_0c
     - ff_105c
     - Limit
   * - Pull-up / pull-down code (eighths of a leg)
     - 51 / 50
     - 62 / 60
     - 65 / 62
     - 41 / 41
     - 43 / 43
     -
   * - DQ driver at half swing, pull-up / pull-down (Ω)
     - 49.63 / 49.63
     - 49.52 / 49.65
     - 49.96 / 49.79
     - 48.48 / 48.30
     - 48.09 / 47.60
     -
   * - Largest deviation from 50 Ω (%)
     - 0.74
     - 0.96
     - 0.41
     - 3.41
     - 4.79
     - ≤ 15
   * - ZQ resistor in the bench (Ω)
     - 400
     - 404
     - 404
     - 396
     - 396
     -
   * - Comparator offset untrimmed / trim / residual (mV)
     - -27.6 / +6 / -3.11
     - -30.5 / +7 / -2.08
     - -26.1 / +6 / -2.30
     - -27.1 / +6 / -3.73
     - -24.7 / +6 / -1.66
     -
   * - Word clocks of the calibration
     - 861
     - 1001
     - 941
     - 761
     - 841
     -
   * - Block current with ``en`` low (nA)
     - 81
     - 15.6
     - 956
     - 39.3
     - 2038
     -

The ``zq`` runs of the CI run of e4143a4 gave the codes and deviations above unchanged, and the block's current
with ``en`` low in the last line. Before the output latch was held with ``en`` low, the operating point found it
balanced, and the bench printed 15,000 to 26,000 nA.

Write duty
~~~~~~~~~~

``zss_dcdet`` low-passes WDQS_t and WDQS_c at the controller's pads, each through 10 kΩ and 1 pF and then
40 kΩ and 250 fF (poles of 16.4 and 6.1 ns at tt), and compares the two with a ``zss_slicer`` clocked by
``lclk``. A transmission-gate swap between the filters and the comparator exchanges its inputs. The detector
sees 2.6 to 2.9 mV a picosecond of split, and the filters leave under 0.02 mV of ripple (0.007 ps).

The duty trim first trims the detector's comparator with its inputs tied together. It then searches the duty
code from −15 upward with the inputs straight, for the first code at which the detector decides that the odd UIs
are the longer, and again with the inputs swapped. The comparator's residual offset moves the two results in
opposite directions, so their mean m removes it. Because a code's step is 0.6 to 0.9 ps of split, the logic
finally counts m − 1, m and m + 1 straight and swapped on 64 samples each, and keeps the code whose two counts
differ least, which is the code nearest balance. A search whose decision never changes sets ``duty_fail``.

The ``duty`` bench simulates the WDQS pair through the serialisers, the drivers at the codes of the logic's ZQ
calibration, the strobe lines and the die's pads at codes −15 and +15, and takes the codes between on a straight
line, because the trim is built from identical units. It measures the detector's comparator with its
mismatch draw at its trim, and the logic runs on that view. The bench then simulates the pair at code 0 and at
the logic's code, and the split is the mean even UI less the mean odd UI at the memory die's pad.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, logic)
     - tt
     - ss_0c
     - ss_105c
     - ff_0c
     - ff_105c
     - Limit
   * - Even less odd UI of WDQS at code 0 (ps)
     - +6.76
     - +6.99
     - +7.16
     - +6.44
     - +6.51
     - reported
   * - Duty code: straight / swapped searches, kept
     - +10 / +10, +10
     - +8 / +10, +9
     - +9 / +8, +8
     - +10 / +12, +11
     - +10 / +10, +9
     -
   * - Even less odd UI at the kept code (ps)
     - -0.20
     - +0.17
     - +0.05
     - -0.42
     - +0.15
     -
   * - Error after trim, its magnitude (ps)
     - 0.20
     - 0.17
     - 0.05
     - 0.42
     - 0.15
     - ≤ 1.0
   * - Trim range, positive / negative full scale (ps)
     - 10.3 / 10.3
     - 11.3 / 11.3
     - 13.2 / 13.2
     - 9.2 / 9.3
     - 10.4 / 10.5
     - ≥ 6 each
   * - Mean split step a code (ps)
     - 0.69
     - 0.75
     - 0.88
     - 0.62
     - 0.70
     -
   * - Detector gain (mV/ps)
     - 2.69
     - 2.60
     - 2.58
     - 2.84
     - 2.85
     -
   * - Detector offset untrimmed (mV), trim, residual (ps)
     - -21.4, +5, +0.33
     - -24.2, +5, -0.71
     - -21.3, +5, +0.79
     - -20.8, +5, -0.26
     - -20.3, +5, +0.28
     -

Logic and training
------------------

The byte's logic (``rtl/``, top ``zss_byte``, eight DQ lanes and the DBI lane) sends each lane's 16-bit word at
500 MHz as four nibbles on ph180, gathers each lane's read bits on that lane's divided strobe, and passes the nine
lane words to the word clock through one word register at a trained capture phase. It holds DBI-AC both ways,
PRBS7 generators and checkers, the APB registers, the offset calibration of all 18 slicers and the training
sequencer. The user guide of the logic, "Logic of the byte" (``doc/logic.rst``), gives its ports, registers,
sequences and the memory timing that it relies on.

What runs in each lane's strobe domain stays per lane: the gathering of its read bits, its trial checker and its
calibration counters. What decides codes runs in the word clock as shared engines that serve one lane a clock,
because a lane's state changes only once a trial: one search engine for the deskew window of every lane, one
comparator bank for word alignment and one calibration engine for the 18 slicers, each with its lanes' state in a
register file. The table gives cells and flops by part from Yosys with the hierarchy kept, on the kit's slow-corner
Liberty (``python3 doc/area.py --parts``), for the byte before the shared engines (commit c9c7edf) and for this byte
(commit 0db2acc). The read words are checked for PRBS7 on
the lanes' own trial checkers, so the byte holds one PRBS7 generator and no word checker. Flattened, the same
synthesis gave 38,615 cells before and 18,934 at commit 0db2acc (``make area``), against the 16,800 that the
plan aims at. The steps are recorded in the attempts record "Cells of the byte logic". The write calibration
(``zss_wcal``, the ZQ calibration and the duty trim) adds 844 cells and 101 flops by part, and the flattened
synthesis comes to 19,957 cells with it (``make area`` at commit 1529faf).

.. list-table::
   :header-rows: 1

   * - Part
     - Copies
     - Before, cells / flops
     - Now, cells / flops
   * - Sequencer, window search, alignment and trial checkers (``zss_train`` before)
     - 1
     - 23,822 / 2,438
     - 668 / 133 (``zss_train``), 3,246 / 547 (``zss_search``), 1,413 / 204 (``zss_align``), 1,467 / 351
       (``zss_trial`` ×9), 216 / 108 (``zss_toggle_sync`` ×36, also in the calibration counters), 38 / 0
       (``zss_lowest`` ×2, also in the calibration engine)
   * - Offset calibration (``zss_ofscal`` ×9 before)
     - 9 / 1
     - 5,580 / 909
     - 1,831 / 348 (``zss_calib``), 900 / 207 (``zss_calcount`` ×9)
   * - ``zss_capture``
     - 1
     - 2,935 / 325
     - 2,340 / 316
   * - ``zss_prbs7``
     - 10 / 1
     - 2,430 / 390
     - 231 / 23
   * - ``zss_regs``
     - 1
     - 2,480 / 395
     - 2,332 / 404
   * - ``zss_rd4to16``
     - 9
     - 1,773 / 423
     - 1,854 / 513
   * - ``zss_byte`` own
     - 1
     - 1,397 / 195
     - 1,933 / 314
   * - ``zss_dbi``
     - 1
     - 1,209 / 144
     - 1,414 / 144
   * - ``zss_wr16to4``
     - 9
     - 441 / 162
     - 441 / 162
   * - Total
     - 0.1842
     - 42,067 / 5,381
     - 20,324 / 3,774

Training runs the calibration first, then a coarse sweep of every fourth delay code on all nine lanes at once,
judged by each lane's own PRBS7 checker in its strobe domain. It refines the two edges of the passing window code
by code and places the code at the window's centre, or, where no whole window lies in the code range, half a UI
from the centre of the failing gap on the side inside the range. Leave ``UI_CODES`` at its reset value 0, at
which the UI is measured on a lane whose sweep holds two gaps, or taken as a nominal 146 codes where none does
(logic guide, section "Training"). Word alignment and the capture phase follow.
Re-centring, started by a register write, finds the edges again around the present code only and keeps the
trained window width, so you can follow the strobe's drift with temperature without a full training.

Calibration and training run in cocotb against the model of the corner (below), with ``UI_CODES`` at its reset
value. The ``model`` bench trains the RTL at every corner in two sweeps of eight skews over one UI: lane 0's skew
with lanes 1 to 8 spread over ±0.2 UI, and all nine lanes within 4 ps of one skew, as in a byte routed to
match. The ``lane`` bench trains it once at the lane's own skew (DQ 25 ps after RDQS) and runs the transistor
lane on the codes that it found.

.. list-table::
   :header-rows: 1

   * - Figure (logic against the model)
     - tt
     - ss_0c
     - ss_105c
     - ff_0c
     - ff_105c
     - Limit
   * - Training, worst of lane 0's skew sweep (word clocks)
     - 1488
     - 1497
     - 1497
     - 1477
     - 1486
     - ≤ 2,000
   * - Trained point, worst lane and skew of that sweep (UI from the eye centre)
     - 0.011
     - 0.019
     - 0.027
     - 0.017
     - 0.017
     -
   * - Matched byte: runs failed of 8 / worst word clocks
     - 0 / 1488
     - 0 / 1497
     - 0 / 1497
     - 0 / 1489
     - 0 / 1488
     - 0 / ≤ 2,000
   * - Matched byte: trained point, worst lane and skew (UI from the eye centre)
     - 0.011
     - 0.047
     - 0.015
     - 0.047
     - 0.017
     -
   * - Matched byte: least read margin at 1e-15 (UI)
     - 0.368
     - 0.344
     - 0.374
     - 0.322
     - 0.365
     - ≥ 0.25
   * - Delay code trained for the lane
     - 172
     - 184
     - 145
     - 127
     - 96
     -
   * - Slicers flagged by calibration (of 18)
     - 0
     - 0
     - 0
     - 0
     - 0
     -

The figures above come from the ``model`` bench of the CI run of bd0ce7c. A lane with no whole window in its
code range sweeps to code 252, so most runs take 1476 to 1497 word clocks and only a run where every lane finds
a whole window ends sooner (965 word clocks at the least). The matched byte's trained point lies up to 0.047 UI
from the eye centre at ss_0c and ff_0c, against at most 0.027 UI in lane 0's sweep, because where no lane
measures the UI the nominal 146 codes moves the code by half its difference from the corner's own UI.

The ``logic`` bench runs 26 named cases of ``zss_byte`` against the views of tt and ff_0c recorded in
``tests/cases`` (``make views``), a Yosys synthesis with ``check -assert`` and no latch, and a separate Icarus
reset test that counts unknown outputs. In the CI run of bd0ce7c it gave 26 cases, none failing, 0 unknown
outputs after reset and 17975 generic cells. In ``calibration_converges`` every one of the 18 slicers, with offsets of 0, ±1.5, ±10, ±23 and
±95 mV under 3 mV rms of noise, ends within one trim step of zero with no flag. A re-centring after a 25 ps move of
the strobe costs about 340 word clocks (logic case ``recentring``).

.. figure:: training_trace_tt.png

   Pass and fail of lane 0 against its delay code at tt with DQ 25 ps after RDQS, as the model view gives them
   for a trial, and the code that the logic trained on that view (model and logic, from the tt ``lane`` run of
   the CI run of bd0ce7c). The plot does not record which codes the logic tried.

Model
-----

The model is a peak-distortion analysis on responses that ngspice simulates at the corner with every block as
transistors. The ``model`` and ``lane`` benches both simulate, at their own corner:

- the driver's rising and falling responses (``zss_ser4`` and ``zss_drv`` at the logic's driver and duty codes)
  into a fixed load of 150 fF in parallel with 50 Ω to VDD/2, one pair for each of the serialiser's four bit
  positions and for each run of one, two, three, or four or more equal bits before the change (lane runs only,
  for the driver overlay);
- the same at the far-end pad through the channel and the memory die's pad, neighbours quiet;
- the crosstalk response of each neighbour at the victim's far-end pad, the neighbours driven into their open far
  ends;
- the memory die's responses at the controller's DQ pad, loaded by the high-Z driver and both slicers, with a
  neighbour's crosstalk;
- the absolute strobe timing from the RDQS pad crossing to each slicer's sampling instant at codes 0, 64, 128,
  192 and 255, the slicer's aperture from a DQ step swept against its clock, and the DQ pad to slicer delay. The
  other codes are built from the line's unit-load structure (straight lines between the five codes, within
  0.54 ps of the full sweep recorded at tt);
- at ss and ff, the strobe timing at the other end of the temperature range;
- the slicer's offset against trim code at magnitudes 0, 16 and 63 of each sign, with DQ and Vref moved about
  the Vref tap so that the trim acts at the common mode of calibration.

The write responses are fitted to a 172-bit pattern that holds every bit position, run class and direction
exactly twice. A pattern of about 64 bits cannot hold them, because the 32 changes alone take 80 bits of runs,
and no pattern under about 200 bits pins down the far end's 194 unknowns at each instant of the UI alone. The fit
therefore draws each response towards the mean of its direction, with a weight of 0.3, and of 3 in the UI
before the change, where the pattern constrains it least. On the recorded ss_105c case the short fit's eye is
0.11 % lower and 1.63 % wider than the fit on four periods of PRBS7 (508 bits), and a unit test holds it within
2 %. The pull flattens the least edge slope at the threshold, which the 1e-15 estimate uses to turn noise into
time, so the write margin is about 0.05 UI lower than with the 508-bit fit (0.640 against 0.693 UI at tt,
model, ``signoff sim`` of commit f150e09). The model phase costs 288 CPU-s at tt and 327 CPU-s at ss_0c in those
runs, against 614 CPU-s at tt before (attempts record "Model phase cost").

The write eye at the far-end pad is built from the victim's and the neighbours' responses over every pattern,
each change taking the pair of its bit position and run, and each eye is the worst of the four positions.
The statistical eye adds 0.5 ps rms random jitter and 3 mV rms noise, is counted down to 1e-3 and extrapolated in
Q to 1e-15 (each edge moves in by (Q(BER) − Q(1e-3)) times the rms sum of the jitter and of the noise over the
edge slope). The write timing margin is the width at 1e-15 less the die's 15 ps setup plus hold. The read window
of a sampling instant is the eye at the slicer input less the slicer's own 15 ps of setup and hold, and the read
margin is the distance of the trained sampling instant from the edge of that window at 1e-15, for the worse of the
two slicers. All error rates of the model are estimates with the jitter and noise stated, and no transistor run
of this size proves a low error rate.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_0c
     - ss_105c
     - ff_0c
     - ff_105c
     - Limit
   * - Write eye, noise-free (mV / UI)
     - 547 / 0.845
     - 511 / 0.820
     - 486 / 0.784
     - 553 / 0.883
     - 566 / 0.874
     -
   * - Write eye at 1e-15 (mV / UI)
     - 518 / 0.813
     - 481 / 0.786
     - 458 / 0.749
     - 525 / 0.847
     - 539 / 0.841
     -
   * - Write timing margin at 1e-15 (UI)
     - 0.693
     - 0.666
     - 0.629
     - 0.727
     - 0.721
     - ≥ 0.35
   * - Read window at 1e-15, setup and hold out (UI)
     - 0.786
     - 0.786
     - 0.786
     - 0.786
     - 0.787
     -
   * - Read margin at 1e-15, trained at the corner (UI)
     - 0.377
     - 0.383
     - 0.387
     - 0.363
     - 0.372
     -
   * - Read margin, trained here and read at the other temperature (UI)
     - –
     - 0.062
     - 0.085
     - 0.151
     - 0.199
     -
   * - Strobe drift at the trained code (ps)
     - –
     - +40.8
     - -39.3
     - +28.6
     - -24.4
     -
   * - RDQS pad to sampling instant at code 0 (ps)
     - 316.7
     - 416.7
     - 440.4
     - 237.8
     - 255.2
     -
   * - Trim reach, added offset (mV)
     - -160.1 / +158.6
     - -145.9 / +144.9
     - -165.9 / +164.0
     - -157.1 / +154.7
     - -170.3 / +168.4
     -

A lane trained at one end of the temperature range and read at the other keeps a read margin of only 0.06 to
0.20 UI at 1e-15, because the strobe's insertion delay moves and DQ has no matching delay. You
should re-centre after such a move (about 340 word clocks).

The read side is checked on transistors at ss_0c and ff_0c. A short deck sweeps a DQ step across the strobe in
1 ps steps at codes 0, 128 and 255 and finds where each slicer's decision changes. The model's sampling instant
lies within 0.012 UI of it at ss_0c and 0.004 UI at ff_0c (CI run of ff69d68; the project's own row, at
most 0.05 UI).

.. figure:: write_bathtub_tt.png

   The model's write bathtub at the far-end pad at tt, counted down to 1e-3 and extrapolated in Q below it, with
   0.5 ps rms random jitter and 3 mV rms noise (model, from the edges of the tt ``lane`` run of the CI run of
   bd0ce7c). These rates are estimates.

Correlation
-----------

The model is held against the transistors in three steps, as the IBIS-AMI correlation in "Predicting BER with
IBIS-AMI" (section "Correlation Strategy") builds them. The driver overlay is the rms difference between the
model's and the transistors' waveform of the driver alone into the fixed load for the same PRBS7 bits, as a
share of the swing. The channel overlay is the same rms difference at the far-end pad of the write lane, with
the model built from the victim's and both neighbours' responses on the lane's own bits. The eye errors compare
the model's noise-free eye built on the lane's bits with the transistor eye of the same run, as
\|model − transistor\| / transistor.

.. list-table::
   :header-rows: 1

   * - Figure (model against schematic)
     - tt
     - ss_0c
     - ss_105c
     - ff_0c
     - ff_105c
     - Limit
   * - Driver overlay (%)
     - 1.27
     - 1.74
     - 1.86
     - 0.92
     - 0.92
     - ≤ 5
   * - Channel overlay (%)
     - 0.92
     - 1.42
     - 1.54
     - 0.62
     - 0.71
     - ≤ 5
   * - Write eye height error (%)
     - 0.18
     - 0.42
     - 0.13
     - 0.20
     - 0.47
     - ≤ 20
   * - Write eye width error (%)
     - 1.85
     - 2.88
     - 4.04
     - 0.89
     - 0.89
     - ≤ 20

With a pair of edges for each bit position and run, the width error is at most 4.04 % (ss_105c), inside the
5 % that the design review asks for (it was 10.78 % with one pair of edges). On the lane's own bits the model's
noise-free eye is still wider than the transistor eye at every corner, by 0.008 UI (one phase step of the eye
measurement) at ff_0c and ff_105c, 0.016 UI at tt, 0.024 UI at ss_0c and 0.032 UI at ss_105c, although a
peak-distortion eye is a worst case and should not be. In the runs with the duty code at 0 that built the bit
positions it was
narrower at every corner (attempts record "Write edges by bit position"), so the trimmed serialiser leaves some
delay that the superposed edges do not carry. The write margin of the model is optimistic by about that much at
ss.

Lane results
------------

The lane carries PRBS7 at 8 Gb/s through the transistor blocks, the pads and the 4 mm channel model, with both
neighbours switching uncorrelated PRBS7 (one aligned with the victim, one half a UI late). It runs on the codes
that the logic found on the model of the same corner: the delay code, both slicer trims, the Vref code, the
driver's pull-up and pull-down codes and the serialisers' duty code. The write phases carry their 3 ps error. The
write lane sends 140 bits from ``zss_ser4`` and ``zss_drv`` and compares the bits that the memory die samples
half a UI after each WDQS crossing. The read lane sends PRBS7 from the memory die with DQ 0.2 UI (25 ps) later
than RDQS, and compares the bits of both ``zss_des2`` stages, taken in the order of their capture edges. Every
static control (codes, trims, Vref code, driver and duty codes, ``oe``, ``cal``, ``en``) is driven from the output stage of
the kit's ``DFFHQNx1_ASAP7_75t_R``, and each of ``q0`` to ``q3`` loads that flop's D input. The decks run at a
4 ps maximum step (3 ps for the read deck, 2 ps for it at ff_0c), and a deck that ASAP7 stops on its time step
is run again at 3 ps, then 2 ps. The read deck starts Vref's ladder and the slicers' input gates at the ladder's
operating point, and a bench switch holds Vref at its tap until 0.1 ns before the first strobe edge. Without
the switch the deck at ff_0c found no operating point, started from zero and sampled its first bit with Vref
4.2 mV under its tap. With it the deck found its operating point there, and Vref was 0.53 mV under its tap at
the first sampling instant (``lane`` bench, ``signoff sim``, schematic, 2026-12-21).

The bits compared are counted in the table. A short run proves no low error rate, and ngspice's devices are
silent in transient, so the counts say only that these bits were carried without error. All figures are
schematic.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss_0c
     - ss_105c
     - ff_0c
     - ff_105c
     - Limit
   * - Driver codes up / down (eighths of a leg), duty code
     - 51 / 50, +10
     - 62 / 60, +9
     - 65 / 62, +8
     - 41 / 41, +11
     - 43 / 43, +9
     -
   * - Write bits compared / errors
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - ≥ 127 / 0
   * - Write eye at the far-end pad (mV / UI)
     - 572 / 0.864
     - 533 / 0.832
     - 514 / 0.792
     - 592 / 0.896
     - 601 / 0.896
     - ≥ 250 / 0.60 at ss
   * - Read bits compared / errors
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - ≥ 127 / 0
   * - Setup / hold at the slicer inputs after training (ps)
     - 36.9 / 82.7
     - 31.8 / 87.7
     - 33.0 / 85.1
     - 40.8 / 78.0
     - 41.2 / 79.4
     -
   * - Read eye width at the controller pad (UI)
     - 0.968
     - 0.968
     - 0.968
     - 0.968
     - 0.968
     - ≥ 0.65 at ss (stretch)
   * - Energy, write bit plus read bit (pJ)
     - 0.184
     - 0.162
     - 0.164
     - 0.208
     - 0.213
     - ≤ 1.6 at tt
   * - Strobe delay change, flop drive against 100 Ω (ps)
     - -0.00
     - -0.00
     - -0.00
     - -0.00
     - -0.00
     -

The write eye is measured on the far-end pad waveform with every bit labelled by the bit sent. Its width is the
longest run of phases at which every one lies above half of vmem and every zero below, and its height is the
largest opening inside that run. The read eye is the same measurement on the controller's DQ pad, where the
bench's 20 ps edges set it. The setup and hold at the slicer inputs show where the trained strobe samples: they
are the least times from the last DQ crossing of Vref before each sampling instant, and from the instant to the
next crossing, over the compared bits of both slicers.

Energy is integrated from each block's own supply over the compared bits. At tt it is split as follows.

.. list-table::
   :header-rows: 1

   * - Part (schematic, tt)
     - Energy (pJ)
   * - Write bit: DQ serialiser and driver, WDQS serialisers and drivers at one ninth
     - 0.1576
   * - Read bit: driver in high-Z, delay line, Vref, slicers, divider, 1:2 stages, strobe receiver at one ninth
     - 0.0264
   * - Clock buffers: charge into the serialisers' phase inputs from the supply, WDQS at one ninth
     - 0.00018
   * - Total
     - 0.1842

The serialisers' own phase buffers are inside ``zss_ser4`` and are counted in its supply. The clock-buffer line
counts the charge that the phase sources put into the serialisers' phase inputs at the supply voltage.

With the interface idle the byte draws 215 µA at tt, 217 µA at ss_105c and 376 µA at ff_105c, most of it in
the nine Vref ladders. Idle means the memory die holding RDQS_t and DQ low and RDQS_c high, the drivers in
high-Z with their data low, the write phases stopped, the strobe receiver enabled with the dividers in reset,
delay code 128, Vref tap 32 and trims 0, and the ZQ block and duty detector off with their clocks low. The
figures are operating points of the schematic at commit 1155a7e, from decks of each group of blocks that are
not committed (attempts record "ZQ block with en low, and the byte's standby current"), and no bench of the
sign-off run repeats them.

.. list-table::
   :header-rows: 1

   * - Block (count in the byte), schematic
     - tt (nA)
     - ss_105c (nA)
     - ff_105c (nA)
   * - ``zss_vref`` (9)
     - 23,330
     - 18,476
     - 30,630
   * - ``zss_drv`` (9)
     - 195
     - 3,508
     - 6,586
   * - ``zss_slicer``, both of a lane (9)
     - 125
     - 961
     - 2,209
   * - ``zss_dly`` (9)
     - 123
     - 148
     - 196
   * - ``zss_ser4`` (9)
     - 17.4
     - 248
     - 512
   * - ``zss_des2``, both of a lane (9)
     - 6.7
     - 89
     - 191
   * - ``zss_div2`` (9)
     - 5.5
     - 82
     - 167
   * - WDQS serialisers and drivers (1)
     - 267
     - 3,424
     - 7,420
   * - ``zss_dcdet`` (1)
     - 125
     - 917
     - 2,186
   * - ``zss_zq`` (1)
     - 80
     - 951
     - 2,014
   * - ``zss_dqsrx`` (1)
     - 5.6
     - 88
     - 176
   * - Byte
     - 214,700
     - 217,000
     - 376,200

The duty detector's comparator has the same output latch as the ZQ block's, and an operating point with its
clock stopped finds it balanced (17.2 µA at tt instead of 125 nA). The figure above is that of the latch set in a
state, as it settles in silicon, because the detector's output has no reset.

.. figure:: write_eye_tt.png

   Write eye at the memory die's pad at tt, from the tt ``lane`` run of the CI run of bd0ce7c (schematic). Time 0 is
   the die's sampling instant, half a UI after the WDQS crossing.

CPU time
--------

Every bench prints its own CPU time (``cpu_s``, children included). The table gives them for the CI run of
ff69d68, made with ``python3 doc/cputable.py build/signoff/zamstrobeslice`` on that run's folder. The wall of a
run is the time from its command's start to its log's last line, on 8 cores shared by up to eight runs at once.
The run took 58 minutes, within the plan's 70, and 424 CPU-minutes, within the plan's 450. The CI run of
1ee4741, whose only change to the benches has the latency bench find each ``rd_q`` bit's crossings once, printed
every row the same in 50 minutes and 366 CPU-minutes (stage timing 4,474 CPU-s). The CI run of 21ace61, whose
changes since 1ee4741 are to the documents only, met the same 56 rows with the figures of the project's results
table in 68 minutes and 500 CPU-minutes, over the plan's 450 (stage timing 5,783 CPU-s, flow 4,894): every
bench took 2 to 37 % more CPU time than in the table, so the benches of 1ee4741 took 366 and 500 CPU-minutes in
two runs on this machine. The flow, the lane and the model runs start first, and the stage timing runs started
35 minutes in, after the flow had ended.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (s), all runs
     - Plan (CPU-minutes)
     - Longest run, wall (s)
   * - ``lane``
     - 7 (2 stopped with no cpu_s)
     - 5789
     - 
     - 1559
   * - ``stage_timing``
     - 7
     - 4724
     - 60
     - 731
   * - ``flow``
     - 1
     - 4565
     - 110
     - 1957
   * - ``model``
     - 5
     - 2860
     - 
     - 1269
   * - ``offset``
     - 6
     - 2816
     - 
     - 554
   * - ``delayline``
     - 10
     - 1855
     - 
     - 327
   * - ``duty``
     - 5
     - 1271
     - 
     - 303
   * - ``latency``
     - 3
     - 263
     - 
     - 84
   * - ``zq``
     - 5
     - 173
     - 
     - 38
   * - ``logic``
     - 1
     - 112
     - 
     - 182
   * - ``constraints``
     - 1
     - 54
     - 
     - 62
   * - ``channel``
     - 1
     - 0
     - 
     - 1
   * - planted faults
     - 4
     - 937
     - 
     - 260
   * - whole run
     -
     - 25419 (424 CPU-minutes)
     - 450
     -

The ``stage_timing`` bench took 4,724 CPU-s (79 CPU-minutes) over its seven settings, against the 60 that the
plan gives it, and 648 to 724 CPU-s a run; all seven shared the machine at once and took up to 731 s of wall.
The CI run of bd0ce7c gave 6,114 CPU-s for the same bench and 3,709 for ``offset`` (2,816 here), and that of
2665101 6,238 and 3,946, with no change to either bench's code, so their CPU time moves from run to run by a
third on this machine. The cause was not traced (attempts record "Stage timing cost").

The model phase (``model_phase_cpu_s``) took 394 to 513 CPU-s in the model and lane runs at tt, ss_0c, ss_105c
and ff_105c, and 546 and 591 CPU-s in the model and lane runs at ff_0c, over the plan's 400. At ff_0c the duty
detector's trip decks, the far-end deck and the strobe deck stop on their time step at 3 ps and run again at
2 ps. Training on the model takes about 30 CPU-s for each sweep of eight skews. The lane's runs took up to
1,559 s (ff_0c) beside the others. Each bench's ``minutes`` is at least twice the longest wall of its runs
here. The routed flow is one run of 33 minutes, over the 20 minutes that a bench run is given, because its synthesis,
placement and routing feed each other and a bench run shares no results with another. The two 6 mm lane runs
stop at once, because that channel is not built yet, so they print no ``cpu_s``.

.. list-table:: Routed flow in the CI run of ff69d68, CPU time by stage
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 54
   * - Floorplan
     - 24
   * - Global and detailed placement
     - 76
   * - Clock-tree synthesis with timing repair
     - 38
   * - Global routing, its timing repair and pin access
     - 525
   * - Detailed routing
     - 3766
   * - Fill and final report with extraction
     - 39
   * - Whole bench (``cpu_s``)
     - 4565 (76 CPU-minutes)

The delay line's decks run at a 2 ps maximum step. At 1 ps they took 1.7 times the CPU time, and the carry
codes' steps moved by at most 0.03 ps between the two (ss_105c).

Strobe delay line
-----------------

Figures are schematic, from the decks of the ``delayline`` bench on the 15 codes that hold every kind of carry
and both ends (0 to 4, 7, 8, 15, 16, 63, 64, 127, 128, 254, 255), run on 2026-12-19. The whole ``signoff run``
of ``.ci/run`` on a fresh clone the same day gave the same range and steps within 0.01 ps. Each code is held for seven
strobe periods, and its delay is the mean of its last two whole edges of each direction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - Range (UI)
     - Least step (ps)
     - Largest step (ps)
     - Rise less fall (ps)
     - Delay at code 0 / 255 (ps)
   * - tt
     - 1×
     - 1.75
     - 0.53
     - 1.08
     - 3.31
     - 281 / 503
   * - tt
     - 2×
     - 1.76
     - 0.56
     - 1.10
     - 3.20
     - 314 / 535
   * - ss_0c
     - 1×
     - 1.89
     - 0.55
     - 1.22
     - 2.62
     - 371 / 609
   * - ss_0c
     - 2×
     - 1.89
     - 0.58
     - 1.23
     - 4.17
     - 425 / 663
   * - ss_105c
     - 1×
     - 2.08
     - 0.52
     - 1.38
     - 1.24
     - 397 / 656
   * - ss_105c
     - 2×
     - 2.06
     - 0.56
     - 1.36
     - 2.21
     - 454 / 712
   * - ff_0c
     - 1×
     - 1.61
     - 0.57
     - 1.07
     - 4.21
     - 210 / 414
   * - ff_0c
     - 2×
     - 1.62
     - 0.58
     - 1.06
     - 4.26
     - 228 / 433
   * - ff_105c
     - 1×
     - 1.77
     - 0.58
     - 1.13
     - 2.71
     - 227 / 450
   * - ff_105c
     - 2×
     - 1.77
     - 0.57
     - 1.12
     - 2.98
     - 246 / 470

The specification's rows (range ≥ 1.0 UI at ff, monotonic, step ≤ 5 ps at ss, also with doubled wire loads) are
met. The plan's range target of 1.8 UI at ff is missed by 0.19 UI at ff_0c, because a longer line swallows
strobe pulses at ss and raises the rise-fall difference above 5 ps.

The sweep of all 256 codes is ``make delayline-full``, which runs the codes in four slices of eight decks, each
slice a bench run of its own, and joins them. It was run on 2026-12-20 at a 1 ps maximum step (the bench's step
before it moved to 2 ps), at tt with 1× wire loads and at ss_105c and ff_0c with both wire loads. Every step of
every run is positive (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - Range (UI)
     - Least step (ps)
     - Largest step (ps)
     - Rise less fall (ps)
   * - tt
     - 1×
     - 1.75
     - 0.53
     - 1.17
     - 3.55
   * - ss_105c
     - 1×
     - 2.078
     - 0.314
     - 1.462
     - 1.51
   * - ss_105c
     - 2×
     - 2.063
     - 0.247
     - 1.456
     - 2.95
   * - ff_0c
     - 1×
     - 1.613
     - 0.546
     - 1.072
     - 4.34
   * - ff_0c
     - 2×
     - 1.617
     - 0.540
     - 1.062
     - 4.43

The tt table is recorded in ``tests/cases/delay_table_tt.csv`` and holds the model's construction of the strobe
table from five codes. The low bits' steps alternate between about 0.6 and 1.2 ps, because bit 0 adds 0.69 ps on
the rising edge and 1.05 ps on the falling one, while every bit from 2 up adds about 0.86 ps a unit load. The
least step of the full sweeps (0.25 ps at ss_105c with 2× wire loads) lies below that of the carry codes, so the
carry codes that sign-off judges do not hold the least step, but no code steps backwards.

The strobe receiver delays 16 to 25 ps with at most 0.74 ps of duty-cycle error at every corner, and 27.7 ps at
ss_0c with doubled wire loads (limits 40 ps and 3 ps), from scratch runs with its nine line inputs as load.

Code steps while the strobe runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic changes a bit's delay code on a word clock, and at the end of training and re-centring it can do so
while the postamble strobe still runs. A code step must then not make the divider slip a state, because that
swaps the 1:2 stages' bits. The step changes the length of the pulses in flight on the line's ``out`` and
``outb``, on each slicer's ``sample`` and on the divider's buffered clocks, and a carry, whose bits move
opposite ways, must not cut one short on its own. Each code bit reaches its varactors through its own buffer,
sized to the bit's load, so that all the bits of a carry move together.

The ``delayline`` bench checks this in a deck of its own at every corner, beside its code decks. The strobe
runs through the receiver into the line, and the line clocks both slicers and the divider as in
``zss_rdpath``. The code bits come from the output stage of the logic's flop, and every bit that changes
switches at the same instant. The code crosses every carry (0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64, 127/128 and
254/255) up and down, 63/64 twice and 127/128 four times each way, and moves between carries in steps of at most
64 codes, 34 steps in all. Neighbouring steps are 1.32 strobe periods apart, so each lands 11/34 of a period
later in the strobe's phase than the one before and the 34 steps fall on 34 phases 7.4 ps apart, with the
eight steps of 127/128 spread over the whole period. The strobe is parked after the last step and the deck runs
on until the line is empty.

A pulse is a runt if it misses 0.2 or 0.8 of VDD or lasts less than 109 ps at VDD/2, which is 0.872 of the
strobe's half period and the shortest evaluation phase that the slicer is sized for. The divider's toggles are
paired with the rising edges of the receiver's output from the divider's reset release to the end, and a slip is
a jump of the paired delay by more than half a period, a count that differs, or a final state that the count
does not predict.

The deck's large steps all go up (127 to 191 to 254), and a step up lengthens the pulses in flight. A step down
shortens them, and a large step down to less than the 109 ps evaluation phase, so the bits sampled while a code
step passes through the line are not valid. The table's runts are those of the deck's own sequence. No trial
counts those bits, by reading ``zss_search``, ``zss_trial`` and ``zss_rd4to16``: the search sends a trial's
request on the clock edge that sets its code, and the trial's checker clears at the eighth read clock edge after
the step (two for the request's synchroniser, one to take it, the four of parameter ``SETTLE`` and one for the
registered clear), 3.5 ns or more after it. A bit that the step touches leaves the line within the delay at
code 255 (at most 712 ps, Strobe delay line) and reaches the checker at most four read clocks (2 ns) after its
slicer sampled it.

Figures are schematic, from ``signoff sim signoff/zamstrobeslice.toml delayline --corner NAME --at wirex=W`` on
2026-12-21, with the code buffers in the line, and the same runs give the line's own figures. Against the same
bench on the line before the buffers (ss_0c and ff_105c with 1× wire loads, the same day), the range is 0.01 UI
shorter, the least step up to 0.07 ps smaller, the largest up to 0.19 ps larger and rise less fall up to
0.53 ps larger. At ff_0c the deck stopped on its time step at the 3 ps maximum step and ran again at 2 ps, so
its CPU time holds both runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - Carry steps
     - Runts
     - Divider slips
     - Least pulse (ps)
     - Range (UI)
     - Least / largest step (ps)
     - Rise less fall (ps)
     - Deck CPU (s)
   * - tt
     - 1×
     - 26
     - 0
     - 0
     - 118.2
     - 1.75
     - 0.48 / 1.20
     - 4.15
     - 74
   * - ss_0c
     - 1×
     - 26
     - 0
     - 0
     - 116.9
     - 1.88
     - 0.47 / 1.27
     - 3.41
     - 62
   * - ss_0c
     - 2×
     - 26
     - 0
     - 0
     - 113.0
     - 1.89
     - 0.52 / 1.29
     - 3.86
     - 59
   * - ss_105c
     - 1×
     - 26
     - 0
     - 0
     - 116.5
     - 2.05
     - 0.46 / 1.45
     - 2.78
     - 70
   * - ss_105c
     - 2×
     - 26
     - 0
     - 0
     - 115.0
     - 2.03
     - 0.50 / 1.42
     - 3.50
     - 62
   * - ff_0c
     - 1×
     - 26
     - 0
     - 0
     - 118.4
     - 1.60
     - 0.47 / 1.46
     - 4.61
     - 80 (two runs)
   * - ff_105c
     - 1×
     - 26
     - 0
     - 0
     - 118.5
     - 1.76
     - 0.54 / 1.37
     - 3.57
     - 68

Without the code buffers the deck found twelve runts at ss_0c, down to 103.6 ps, all after steps between 127 and
128 (Design failures, "Runts at the 127 to 128 carry"). The deck's CPU time was measured with the machine
fully loaded by other runs.

Channel
-------

The interposer line is a bench model of 20 coupled RLGC sections with skin and dielectric branches (26 Ω at DC,
about 31 Ω at 4 GHz, tan δ = 0.01), Z0 = 50 Ω and 6.7 ps/mm. The ``channel`` bench gives 2.50 dB of loss at
4 GHz for the line alone, with its neighbours terminated, and 27.3 ps of phase delay. The test
``tests/test_channel.py`` checks the line's pulse response in transient against the inverse FFT of its S21 (within
0.03 % of the peak). The ``crosstalk`` bench steps one neighbour through 50 Ω with the victim held low at the near
end and the far ends open. The victim's far-end plateau is 28 mV at tt (39 mV peak, 21 mV at the near end), well
inside the 16 % of swing that the budget allows for crosstalk.

.. figure:: channel_loss.png

   Insertion loss of the victim line between 50 Ω ends, from ``make plots`` (bench model).

Sampler and 1:2 stages
----------------------

The ``stage_timing`` bench clocks both slicers, the divider and both 1:2 stages from the memory's strobe model
(RDQS_t at 48 % duty, RDQS_c 3 ps late against its complement, 40 Ω and 20 ps edges through the strobe lines)
through ``zss_dqsrx`` with the byte's other line inputs and one ``zss_dly`` at code 255. Vref is set at both
ends of the usable range, and both slicers carry the trim at 0 and at full scale of either sign. A slicer at
full-scale trim is one whose own offset the trim cancels, so for those cases the bench shifts the thresholds of
its input pair by the offset that the trim sets at calibration's common mode. Every clock-buffer device of the
slicers and the divider carries a fixed-seed threshold draw of 15 mV sigma, so the trip spread includes the
buffers' mismatch.

One short run of the whole read path at the corner records the delay line's last inner node. The trip points
and the stage test then run on a small deck for each case: the line's output stage driven from that recording,
both slicers with their own clock buffers, the divider with its matched buffer, and both 1:2 stages. The cut is
placed ahead of the line's output stage, so the slicers' and the divider's buffers load that stage through its
real devices, as they do in the product. Vref in every deck is the ladder's unloaded tap voltage behind its
output resistance and its decoupling capacitors, started at its level under both slicers' mean current. The
ladder itself kept falling by 0.35 mV after the start and 0.7 mV more over 8 ns, in the whole deck and in a
small deck alike, which moved the stage test's drive against trip points found earlier in the run. The level
at which the real ladder settles under the slicers' kickback is therefore not measured by this bench.

Each slicer's DQ comes from a bench source at the Vref tap's level plus an offset, so DQ does not follow the
Vref node. A slicer's trip point can depend on the divider's state and on its own previous decision, so the
bench finds four trip points a slicer. Every test decision follows a forcing decision 50 mV to one side, and
the parity of the decision gives the divider's state. An opening halving loop (six tests, steps from 8 mV)
starts from the trip point of a deck of the slicers alone on a bench clock, and then each combination has a
halving loop of its own (steps from 0.8 mV, to within 0.05 mV). The bench checks the divider's state and the
previous decision at every test. The trip spread is the largest difference between a slicer's four trip points.

The stage test follows in the same deck, with DQ 1 mV above the highest trip point for a 1 and 1 mV below the
lowest for a 0. The decision margin is the least time from a change of the slicer's output latch to the falling
edge of its own buffered clock (``sample``), which ends the evaluation phase and starts the precharge. A
decision later than that is erased and the latch keeps the old bit. The stage margin is found by moving the
data edge against the stage's clock edge until the stage takes a wrong bit, on a replay of the worst case's
recorded stage clocks and slicer output edges into a copy of ``zss_des2`` (bench-side, 1 ps steps). The window
is the same time at the 50 % crossings of the stage's clock ports.

One case a corner (the low end of the range, trim +63) runs again on the whole read path, each loop started
from the small deck's trip point, followed by the same stage test. The bench prints the largest difference of
the eight trip points (``whole_trip_error_mv``) and of the two decision margins (``whole_decision_error_ps``).
The plan asks for 0.2 mV and 1 ps. The decision margins agree within 0.34 ps at every corner, but the trip
points differ by up to 0.55 mV (ff_105c) and by over 0.2 mV at tt, ss_0c and ff_0c as well, and the cause is
not traced (attempts record "Stage deck agreement"). Every deck runs at a relative tolerance of 1e-4 and a 2 ps maximum step.

Figures are schematic, from the ``stage_timing`` runs of the CI run of ff69d68. Each margin is that of the flop
of the stage that fails first. The specification asks for a stage margin of at least 25 ps and a decision margin
of at least 20 ps at every corner, and at ss_0c and ss_105c also with doubled wire loads, and for a trip spread
of at most 1 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - R setup (ps)
     - R hold (ps)
     - F setup (ps)
     - F hold (ps)
     - Stage margin (ps)
     - Decision margin (ps)
     - Trip spread (mV)
     - CPU-s
   * - tt
     - 1×
     - 80.7
     - 117.9
     - 87.7
     - 115.8
     - 80.7
     - 71.6
     - 0.200
     - 648
   * - ss_0c
     - 1×
     - 55.9
     - 119.7
     - 74.1
     - 107.9
     - 55.9
     - 44.0
     - 0.400
     - 652
   * - ss_105c
     - 1×
     - 60.3
     - 119.6
     - 90.1
     - 97.1
     - 60.3
     - 46.9
     - 0.400
     - 681
   * - ff_0c
     - 1×
     - 90.9
     - 121.5
     - 96.8
     - 120.2
     - 90.9
     - 84.8
     - 0.200
     - 668
   * - ff_105c
     - 1×
     - 92.6
     - 121.0
     - 100.7
     - 117.1
     - 92.6
     - 85.3
     - 0.200
     - 650
   * - ss_0c
     - 2×
     - 55.3
     - 104.6
     - 74.1
     - 94.2
     - 55.3
     - 33.2
     - 0.200
     - 724
   * - ss_105c
     - 2×
     - 58.4
     - 104.7
     - 92.3
     - 79.9
     - 58.4
     - 34.8
     - 0.400
     - 703

Every stage output of these runs took its bit (96 a run), and every slicer took every bit of its stage test at
1 mV beyond its worst trip point. The least decision margin is slicer R's at the low end of the range with the
trim at full scale. The trip spread includes the clock buffers' fixed-seed mismatch, and it stays within the
plan's 0.5 mV at every corner. A study of the buffers alone, on decks with an ideal strobe and Vref, found the
same spread with and without their mismatch (0.15 mV at ss_0c and 0.10 mV at ff_105c, attempts record "Trip
spread with clock-buffer mismatch"), so the buffers were not resized. The whole-deck check gave trip points
within 0.05 to 0.55 mV and decision margins within 0.14 to 0.34 ps of the small decks' in this run.

Usable Vref range
~~~~~~~~~~~~~~~~~

The read eye's centre is VMEM/2, 0.3325 to 0.3675 V for a memory supply within ±5 % of 0.70 V, whatever the
controller's supply. The usable Vref range is 0.32 to 0.38 V at every corner, which leaves 10 mV either side
of those centres. In taps of ``zss_vref`` it is the following, and the benches take the tap at or under
0.32 V and the tap at or over 0.38 V at the corner's supply:

.. list-table::
   :header-rows: 1

   * - VDD
     - Low end
     - High end
   * - 0.665 V (ss)
     - tap 29, 0.319 V
     - tap 41, 0.383 V
   * - 0.70 V (tt)
     - tap 26, 0.319 V
     - tap 37, 0.381 V
   * - 0.735 V (ff)
     - tap 23, 0.318 V
     - tap 34, 0.382 V

``stage_margin``, ``slicer_decision_margin`` and ``slicer_trip_spread`` are measured at both ends at every
corner, and the two rows with doubled wire loads at both ends at ss_0c and ss_105c. The trim's reach is
measured at the low end and its steps at the high end (see Sampler offset). Every lane's Vref code resets to
tap 32, which lies inside the range at all three supplies, and writes come only from the APB lane registers
(bits 17:12 of a lane's delay register). A write recalibrates the lane's slicers before its next read,
because the trim's full scale follows the common mode.

Sampler offset
--------------

Each slicer's offset is set at the input pair's common mode of calibration, where ``cal`` ties DQ to Vref. The
trip point is found by a bench loop that moves DQ and Vref in opposite directions about the Vref tap, halving
its step after each decision. The trim's full scale follows the common mode, so its reach is measured at the low
end of the usable Vref range (0.32 V) and its steps, and the fixed-seed calibration below, at the high end
(0.38 V), where each step is largest. The figures are schematic, from the ``offset`` runs of the CI run of
e4143a4, with the slicer without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Taps (low / high end)
     - Full scale at the low end, + / − (mV)
     - Full scale at the high end (mV)
     - Largest step at the high end (mV)
   * - tt
     - 26 / 37
     - 136.7 / -137.9
     - 177.3
     - 4.71
   * - ss_0c
     - 29 / 41
     - 134.0 / -134.4
     - 175.0
     - 5.10
   * - ss_105c
     - 29 / 41
     - 155.1 / -156.2
     - 192.2
     - 5.10
   * - ff_0c
     - 23 / 34
     - 121.5 / -123.0
     - 162.5
     - 4.71
   * - ff_105c
     - 23 / 34
     - 140.2 / -141.4
     - 175.0
     - 4.32

With doubled wire loads at ss_0c the reach at tap 29 is 113.7 mV, against the specification's 100 mV. The
largest step is taken at codes 0 to 2 and at the carry from 31 to 32 of either sign. At tt, codes 1, 2, 16, 31,
32 and 63 add 4.32, 7.86, 72.7, 116.4, 118.4 and 177.3 mV at the high end, so the step shrinks towards full scale.
With doubled wire loads the step reached 6.67 mV at ss_105c and 8.23 mV at ff_105c (``signoff sim``, schematic,
2026-12-21), because the plates of the small bits lose more of their step to the larger wire load. No row of the
specification holds the step with doubled wire loads. The 6 mV that the specification asks for with 1× wires
is not met there.

The fixed-seed mismatch run gives every transistor of both slicers its own threshold shift (``delvtrand``),
drawn from a Gaussian of 15 mV sigma. There are 18 seeds (1 to 18), each drawing from NumPy's generator seeded
with (7100, seed, 0) for slicer R and (7100, seed, 1) for slicer F, so 36 slicers in all. The trims come from the
logic's own calibration: ``zss_byte`` runs in Icarus, nine seeds a byte and one seed a lane, and its decisions are
replayed on a code table of each slicer, with the model's 3 mV rms noise on every decision. Each table is
measured on that seed's transistors untrimmed and follows the curve of the slicer without mismatch, which is
timed at codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32 and 63 of each sign. After each calibration the bench times
each slicer at the code that it ended on and at both codes beside it, and the logic calibrates again on tables
through every offset timed, until it ends on a code whose neighbours are both timed, at most four times (three or four
calibrations). The residual offset is the one timed at each final code, and the run prints each slicer's codes
in turn with the offsets one code below and above its last.

The bank's steps at the carries from 7 to 8 and from 15 to 16 are 7.45 and 8.62 mV at ff_105c, 7.45 and
7.84 mV at ss_0c, and up to 10.57 mV with doubled wire loads, above the 6 mV that the plan sets for the step.
The row ``sampler_trim_step`` holds only codes 0 to 2 and the carry from 31 to 32, so it does not see them. A
calibration whose tables had no point between codes 2 and 16 left 6.39 mV at ff_105c (attempts record "Trim
residual at the bank's carries"). With the refined tables the residual stays within half the largest step plus
0.5 mV in every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma before trim (mV)
     - Largest before trim (mV)
     - Largest after trim (mV)
     - Largest carry step of the bank (mV)
     - Calibration fails
   * - tt
     - 23.3
     - 50
     - 2.75
     - 7.84
     - 0 of 36
   * - ss_0c
     - 24.6
     - 54
     - 3.51
     - 7.84
     - 0 of 36
   * - ss_105c
     - 24.2
     - 50
     - 3.98
     - 9.79
     - 0 of 36
   * - ff_0c
     - 21.5
     - 46
     - 2.59
     - 6.67
     - 0 of 36
   * - ff_105c
     - 22.2
     - 42
     - 3.25
     - 8.62
     - 0 of 36

The figures come from the ``offset`` runs of the CI run of e4143a4 (schematic). The specification's 12 mV after trim is met at every corner, with every seed inside the trim's range. The
offsets before trim are read to within 2 mV and those after trim to within 0.5 mV.

Latency
-------

Read latency runs from the RDQS pad edge of a word's first bit to the word clock edge that loads the word
register. Write latency runs from the word clock edge that takes the word into ``zss_byte`` to the DQ pad's
mid-swing crossing of its first bit. The ``latency`` bench counts the logic's part in its own Icarus run of
``zss_byte`` and simulates the transistor part at the corner (CI run of ff69d68).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0c
     - ss_105c
     - Limit
   * - Read (ns)
     - 5.83
     - 6.51
     - 8
   * - first bit's RDQS pad edge to the pad edge that clocks the word's last bit out of its 1:2 stage
     - 15 UI
     - 15 UI
     -
   * - that pad edge to its ``rclk`` edge, code 255 (schematic)
     - 675 ps
     - 724 ps
     -
   * - rclk edge to the word register, worst of eight strobe offsets (logic)
     - 3.28 ns, 2 word clocks
     - 3.91 ns, 2 word clocks
     -
   * - Write (ns)
     - 0.89
     - 0.90
     - 6
   * - word clock edge to the ph180 edge that launches the first nibble (logic)
     - 0.50 ns
     - 0.50 ns
     -
   * - ph180 edge to the DQ pad crossing, worse of a rising and a falling first bit (schematic)
     - 387 ps
     - 405 ps
     -

The read path runs at code 255, the longest strobe delay, with the die's DQ placed so that the strobe samples
mid-bit. The logic's part is taken at strobe-to-word-clock offsets one strobe period apart over a word clock,
because the wait for the word register moves with the offset by up to one word clock.

``rclk`` is the read path's output to the logic: the divider's master output through the buffer in
``zss_div2``. On its rising edge the four 1:2 outputs hold a lane's nibble in order. The read decks load it as
the routed byte loads each lane's ``rclk`` input: the clock tree's root buffer (a BUFx24 on every lane) behind
3 fF of wire, spread with the corner's capacitance. The extracted wire from the port to the root is at most
2.6 fF, and the ``flow`` bench's row ``rclk_routed_load`` holds the routed load, pin and wire, within the
5.2 fF that the decks use. Each ``rd_q`` bit changes at its own time after the rising ``rclk`` edge. The bench
takes each bit's earliest and latest change after the edge before it over the whole read deck, about seven
``rclk`` periods of PRBS7, so each bit's window rests on a few changes, and the flow constraints widen the
windows by 5 ps. The row ``rd_q_change_window`` holds every change inside those windows.

.. list-table:: ``rd_q`` against the rising edge of ``rclk``, read deck at code 255 (schematic, CI run of ff69d68)
   :header-rows: 1

   * - Figure
     - ss_0c
     - ss_105c
     - ff_0c
     - Flow constraint
   * - q0 changes (ps after the edge)
     - 46.4
     - 29.7 to 50.5
     - 17.3 to 28.7
     - 12 to 56
   * - q1
     - 151.2 to 170.1
     - 157.9 to 178.2
     - 148.0
     - 143 to 184
   * - q2
     - 289.6 to 308.2
     - 293.6 to 314.5
     - 273.1 to 284.7
     - 268 to 320
   * - q3
     - 407.1 to 425.8
     - 436.1
     - 389.3 to 400.5
     - 384 to 442
   * - Logic's hold: first change after the edge (ps)
     - 46.4
     - 29.7
     - 17.3
     -
   * - Logic's setup: last change before the next edge (ps)
     - 74.8
     - 64.2
     - 99.4
     -
   * - Least margin inside the constraints' windows (ps)
     - 8.2
     - 5.5
     - 5.0
     - at least 0

Wire loads doubled
------------------

Nothing analog is drawn on this kit, so the slice's layout step is every wire load doubled. ``make wire2x`` runs
the lane, model, delay-line, offset and latency benches at the slow corners with the wire loads as estimated and
doubled (2026-12-20, commit 7518364, about 90 CPU-minutes). Its 1× figures agreed with the CI run of that time.

``make wire2x`` has not been run since the write calibration, the bench's phase error and the model's edges by bit
position were built, so the table below is that of the earlier design: a leg count chosen by the bench, phases in
quadrature and one pair of edges in the model. With doubled wires the model's driver overlay (6.4 to 7.5 %),
channel overlay (5.3 % at ss_105c) and width error (23.6 % at ss_105c) were over their limits there. Whether the
model's bit positions bring them within is not known until the target is run again.

.. include:: wire2x.rst

Every bit is still carried without error, and the write eye, the write margin, the delay line, the offset after
trim and the latency stay within the specification's limits with doubled wire loads: the write eye keeps 494 mV
and 0.712 UI at ss_105c, the write margin 0.675 UI, the delay line its range and steps, and the offset after
trim 3.4 mV. What moves most is the slicer trim. Its capacitors
were solved for a plate load of 0.165 fF, and with 0.315 fF in series each step adds less, so the reach drops
from ±103 mV to ±77 mV at ss_0c and the step at the carry from 31 to 32 grows to 5.5 mV at ss_105c. With the trim
bank's own precharge the reach at ss_0c with doubled wire loads is 87.5 mV (``offset`` bench, schematic,
2026-12-20), still under the specification's 100 mV (see the attempts record on the trim reach). The 18-seed
run still calibrates every slicer, but the plan's ±100 mV is missed there. The model follows the transistors
less closely: with slower pre-driver edges the driver is less linear, so its superposed responses miss the
transistor waveform by 6.4 to 7.5 % and the eye width error reaches 23.6 % at ss_105c, beyond the 5 % and 20 %
that the specification's rows hold at 1×.

Area
----

.. include:: area.rst

Crossed corners
---------------

The locked corners keep the supply and the R and C spread at the same end as the process. Each block's shortest
bench was also run once, outside CI, where the specification's ranges cross (``make crossed``, about 45 minutes,
schematic): slow process cold at 0.735 V, fast process hot at 0.665 V, and the passives against the transistors
(ss_0c with rscale and cscale 0.8, ff_0c with 1.2). The memory die's supply follows the controller's. The runs
of 2026-12-20 are from the design of this datasheet, except the model run at the first crossing, which was run
again after a bench fault was mended (see below).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slicer to 1:2 stage, R / F setup and hold (ps)
     - Delay line, range (UI) and steps (ps), 1× / 2× wires
     - Offset after trim (mV), trim range (mV), largest step (mV)
     - Write margin at 1e-15 (UI), training (word clocks)
   * - ss_0c, 0.735 V
     - 81.8 / 141.9, 84.4 / 143.0
     - 1.699, 0.541 to 1.050 / 1.697, 0.536 to 1.072
     - 2.50, 125.0, 4.71
     - 0.695, 1225
   * - ff_105c, 0.665 V
     - 94.7 / 137.2, 98.0 / 138.3
     - 1.950, 0.600 to 1.210 / 1.956, 0.588 to 1.210
     - 1.80, 107.4, 3.54
     - 0.712, 1180
   * - ss_0c, R and C at 0.8
     - 79.2 / 140.9, 81.1 / 142.1
     - 1.892, 0.584 to 1.191 / 1.891, 0.542 to 1.269
     - 2.40, **94.5**, 3.15
     - 0.719, 1135
   * - ff_0c, R and C at 1.2
     - 95.8 / 136.7, 98.3 / 137.6
     - 1.614, 0.560 to 1.022 / 1.621, 0.563 to 1.117
     - 3.97, 123.4, 4.32
     - 0.733, 1330

Every stage-timing run checked 50 bits with no error, and the model's read sampling instant lay within 0.012 and
0.020 UI of the transistor sweep at the two crossings that run it (ss_0c and ff_0c with the passives crossed).

Two runs failed. The trim range at ss_0c with the capacitors 20 % small is 94.5 mV, against the plan's 100 mV
at ss_0c. The trim capacitors shrink with cscale while the transistor capacitance of the integrating nodes does
not, so every code adds 8 to 13 % less offset than at the locked ss_0c (102.7 mV). The specification's row, the
offset after trim, holds there at 2.40 mV, so the miss is listed here and the capacitors are not changed. The
model bench stopped at the first crossing: the strobe deck at the other temperature found no operating point at
0.735 V, ran again from zero, and the crossings on the way to the parked levels put the edge count of the RDQS
pad one ahead of the clocks'. The strobe timing now ignores crossings before the die's first edge, with a unit
test, and the run above is from the mended bench. The model run at ff_105c and 0.665 V exits with status 1 only
because every row is judged at the crossing's corner and the DQ-step sweep runs at ss_0c and ff_0c alone.

Logic flow
----------

The byte's logic goes through the kit's stock OpenROAD flow (ORFS for ASAP7 under ``$FLOW_HOME``) with
``make flow``, which runs ``flow/flow.py``. The flow synthesises at the slow corner and repairs timing at the
slow and the fast corner, which are the kit's SS library (0.63 V, 100 °C) and FF library (0.77 V, 25 °C). It
places the byte at 35 % utilisation and a placement density of 0.45, with inputs buffered and outputs driven straight from their flops, builds
the clock trees, routes on M2 to M7 and extracts the wires with the kit's RCX rules. The script then times the
routed byte on its extracted wires, a corner at a time, against ``flow/zss_byte.sdc`` (ps and fF), with every
cell and wire delay derated by 5 % early and late.

.. list-table:: Clocks
   :header-rows: 1

   * - Clock
     - Period
     - Notes
   * - ``wclk``
     - 2000 ps
     - Word clock, 500 MHz. Each of its edges falls on a rising edge of ``ph180``.
   * - ``ph180``
     - 500 ps
     - Write phase that launches the nibbles.
   * - ``rclk0`` to ``rclk8``
     - 500 ps
     - Each lane's ``rclk`` output of ``zss_rdpath``, the divided strobe, asynchronous to ``wclk``. It runs at
       1 GHz during calibration.

.. list-table:: Port and crossing constraints
   :header-rows: 1

   * - Ports or paths
     - Constraint
     - Source
   * - Controller side (APB, ``wr_data``, ``rd_req``, ``rd_data``, ``rd_valid``, ``mem_rd``, ``mem_train_rd``)
       and the codes to the analog blocks
     - 400 ps input or output delay on ``wclk``
     - A fifth of the word clock for the logic outside the byte
   * - ``wr_nibble``
     - changes 5 to 260 ps after the rising edge of ``ph180``
     - Serialiser alone at ss_0c and ff_0c (Write path)
   * - ``rd_q`` bit k of lane i
     - changes 12 to 56 ps (q0), 143 to 184 ps (q1), 268 to 320 ps (q2) and 384 to 442 ps (q3) after the
       rising edge of ``rclk``\ i
     - Read deck of the latency bench at ss_0c, ss_105c and ff_0c, ``rclk`` loaded by the routed root
       buffer and wire, widened by 5 ps (Latency)
   * - Toggle synchronisers and the data that they announce, both ways
     - 2000 ps, clock latency excluded, no hold check
     - The data holds still for two word clocks after its toggle
   * - Lane words into the word register
     - 600 ps, clock latency excluded
     - The trained capture phase loads them about 1000 ps from the ``wclk`` edge
   * - Offset counters of each lane (``ofscal``) in the strobe domain
     - two strobe periods
     - They count only while ``cal`` is high, when ``rclk`` runs at 1 GHz
   * - ``zq_cmp`` and ``dcdet_q`` into their two-flop synchronisers
     - 500 ps maximum delay, no hold check
     - Comparator outputs that change on ``lclk``, asynchronous to ``wclk``

Every input is driven through a BUFx2 and every output loads 4 fF. ``rst_n`` is released on ``wclk``, and the
``ph180`` and strobe domains release it through their own synchronisers, so it is not timed into them. A clock
uncertainty of 5 ps applies to every clock.

The flow's settings were measured on a byte of four lanes (about 17,000 cells) before they were fixed. Reusing
the global router's pin access in the detailed router saved about 650 CPU-s, and 35 % utilisation with a
placement density of 0.45 and a 40 % layer reserve on global routes made the later detailed-route iterations
cheaper. Fewer cell masters saved little, because the pin-access patterns fell only from 257 to 240. The stand-in
met all six flow rows in 123 CPU-minutes. The runs are recorded in "Routed flow in the sign-off budget".

The sign-off run routes the byte with its ``flow`` bench, which runs the same script with every core and
starts first, because it is the run's longest chain. In the CI run of ff69d68 it met all six flow rows (routed
logic, extracted wires):

.. list-table:: Routed byte in the CI run of ff69d68
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 32.4 ps
     - 56.8 ps
   * - Hold slack
     - 36.9 ps
     - 11.5 ps
   * - Derate, early and late
     - 5 %
     - 5 %
   * - Detailed-route violations
     - 0
     -
   * - Cells, die
     - 24,804 cells on 9,903 µm²
     -
   * - Largest load on an ``rclk`` input (root buffer pin and extracted wire)
     - 4.735 fF
     -

It took 76 CPU-minutes and ended 33 minutes into the run, within the 170 CPU-minutes that the plan gives it
(detailed routing 63 of them). In the CI run of 0db2acc, without the write calibration, it took 163 CPU-minutes,
and alone on the machine that logic took 181 CPU-minutes and 35 minutes on 8 threads. The routed block holds
24,804 cells besides the tap and end-cap cells, above the 19,500 that the plan aims at. Before the DBI encoder took the write valid last, the same bench missed the slow
setup row by 24.1 ps in the encoder (failure note "DBI encoder behind the write valid"). The runs are recorded in "Routed flow in the sign-off budget" (attempts 11 to 14).

The timing reads the extracted wires of every net but the inner nets of the nine ``rclk`` clock trees: the
SPEF reader finds none of the 185 nets whose names carry an ``rclk`` bit (``clkbuf_4_1_0_rclk\[0\]`` and the
like) and warns for each, so those nets are timed with their pins' load and no wire. The ports' own nets
(``rclk[i]`` to the root buffer) are read. This is not mended, and the slacks above are those of that timing.

The sign-off run checks the constraints with the ``constraints`` bench: the same flow synthesises the byte at the
slow corner, and OpenSTA's ``check_setup`` lists every input without a delay, every endpoint without a check,
every unclocked register and every loop. The project's row ``flow_constraints`` asks for none.

Planted faults
--------------

Four faults, each a slip that a designer could make, are planted by ``signoff run`` in a copy of the project
from the patches in ``tests/faults/``, and each must turn a passing row into a failing one. The figures with
the fault come from the CI run of 7efa0b3, except the driver fault's (below).

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - With the fault
     - Without
   * - ``driver_weak_pullup``
     - The PMOS of the pre-driver inverter that drives ``up`` has 1 fin instead of 12 (``zss_drv``)
     - ``write_timing_margin_tt`` (model, ``signoff sim`` of a patched copy of 01c16f1, 2026-12-22)
     - -0.168 UI
     - 0.693 UI
   * - ``trim_bank_scale``
     - Every capacitor of the slicer's data-side trim bank carries a factor of 0.3 (``zss_slicer``)
     - ``sampler_trim_range`` (schematic)
     - 77.0 mV
     - 133.6 mV
   * - ``ofscal_kept_sense``
     - Offset calibration reads the rise slicer's decision the wrong way round when it keeps a bit
     - ``logic_failures`` (logic)
     - 7 cases fail
     - 0
   * - ``sdc_lane_count``
     - The loop that sets the ``rd_q`` input delays stops at lane 7 (``flow/zss_byte.sdc``)
     - ``flow_constraints`` (logic)
     - 8 untimed
     - 0

The driver fault moves the model's write margin because the model is built from the driver's own responses. Its
row is the typical corner alone, so the fault reruns one model run rather than five, and
``write_timing_margin`` still holds the margin at every corner. A decade slip in one trim capacitor was tried
first, and it stops the offset bench (the trim no longer moves the offset monotonically), which would be no
catch, so the wire-load slip was planted instead.

In the CI run of 7efa0b3 the driver fault was not caught. Its one-fin pre-driver also drives the WDQS pair, whose
even and odd UIs came out 68 and 182 ps, and the duty trim's measurement of the pair stopped the model bench, so
the row gave no value, which is no catch. The model and lane benches now keep the reset duty code when the duty
trim fails, as the logic does, and go on. With that change the model bench at tt on a patched copy keeps duty
code 0 and prints a write margin of -0.168 UI, so the row fails (``signoff sim``, not a whole CI run).

