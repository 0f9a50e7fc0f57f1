zamstrobeslice datasheet
========================

zamstrobeslice is the controller-side PHY slice of an HBM-style memory interface. It carries one DQ bit at
8 Gb/s (UI = 125 ps) with the byte's strobes over a 4 mm interposer line, single-ended and unterminated, on the
ASAP7 kit at 0.70 V ±5 % from 0 to 105 °C. Each DQ bit has its own strobe delay line, which the byte's logic
trains, so the read strobe is deskewed bit by bit. Every figure below is marked with its source: schematic
(ngspice on the SPICE subcircuits of ``spice/`` with estimated wire loads), model (the Python model of
``model/``, built at each corner from block simulations), logic (the RTL in Icarus) or bench model. No figure
comes from an extracted layout.

Unless a section says otherwise, the figures come from the whole ``signoff run`` of ``.ci/run`` on a fresh clone
on 2026-12-20 (26 minutes on 8 cores), which ran every bench at the five corners.

Write path
----------

The 2 GHz logic launches a nibble (d0 to d3) from the rising edge of ph180. ``zss_ser4`` multiplexes it onto
one 8 Gb/s line with four 2 GHz phases: bit k drives the output while ph(k) is high and ph(k+1) is low, and
latches hold d2 and d3 across the nibble change. The nibble must change between 5 ps and 260 ps after the
rising edge of ph180 at ss_0c and ff_0c (serialiser alone, 1 ps sweep), which leaves about 95 ps of hold and
160 ps of setup around the logic's 100 ps clock-to-output.

``zss_drv`` has eight equal push-pull legs, each a 100-fin P and an 80-fin N device with 240 Ω × rscale in
series, behind break-before-make pre-drivers. Legs are enabled as a thermometer code from s0. You set the leg
count per corner to the one nearest 50 Ω in the driver-alone run: six at tt, eight at ss and five at ff.
``oe`` low puts every leg in high-Z for reads.

The write strobe WDQS_t/c comes from two more serialisers and drivers with the fixed pattern 1010, so it leaves
edge-aligned with DQ. The memory die samples DQ half a UI after each WDQS crossing, through a fixed delay of its
own.

Read path
---------

The memory die drives DQ and RDQS edge-aligned. ``zss_dqsrx``, one a byte, turns RDQS_t/c into a CMOS strobe
pair. With ``cal`` high it passes the local 2 GHz clock ``lclk`` instead, so the slicers are clocked during
offset calibration. Each bit's ``zss_dly`` delays the strobe by its 8-bit code. Its ``out`` clocks slicer R
(even bits, on the rising edge) and the divider, and ``outb`` clocks slicer F (odd bits). Each ``zss_slicer``
is a StrongARM latch with an SR latch, a capacitive trim DAC (sign and 6-bit magnitude) and a ``cal`` switch
that ties its input to ``vref``. ``zss_vref`` gives 64 taps from 0.25 to 0.75 VDD. ``zss_div2`` divides the
delayed strobe by two, and its master latch gives a second pair that moves on the falling edge. Each
``zss_des2`` samples its slicer half a strobe period after that slicer decides: slicer R's stage is clocked by
the master pair, slicer F's by the divider output.

The memory die keeps RDQS toggling for 12 strobe cycles after the last bit of a burst (postamble), so the
strobe-clocked stages can unload the last word, and parks it low between bursts.

The trim's sign bit (``tsign``) raises the slicer's trip point, so it adds a negative offset at the input, and
the logic's trim code writes it as its negative sign (bit 6). With ``tsign`` low the trim adds a positive
offset.

Logic and training
------------------

The byte's logic (``rtl/``, top ``zss_byte``, eight DQ lanes and the DBI lane) sends each lane's 16-bit word at
500 MHz as four nibbles on ph180, gathers each lane's read bits on that lane's divided strobe, and passes the nine
lane words to the word clock through one word register at a trained capture phase. It holds DBI-AC both ways,
PRBS7 generators and checkers, the APB registers, the offset calibration of all 18 slicers and the training
sequencer. The user guide of the logic, "Logic of the byte" (``doc/logic.rst``), gives its ports, registers,
sequences and the memory timing that it relies on.

Training runs the calibration first, then a coarse sweep of every fourth delay code on all nine lanes at once,
judged by each lane's own PRBS7 checker in its strobe domain. It refines the two edges of the passing window code
by code and places the code at the window's centre, or, where no whole window lies in the code range, half a UI
from the centre of the failing gap on the side inside the range. Word alignment and the capture phase follow.
Re-centring, started by a register write, finds the edges again around the present code only and keeps the
trained window width, so you can follow the strobe's drift with temperature without a full training.

Calibration and training run in cocotb against the model of the corner (below). The ``model`` bench trains the
RTL at every corner with lane 0's skew swept over one UI in eight steps, and the ``lane`` bench trains it once at
the lane's own skew (DQ 25 ps after RDQS) and runs the transistor lane on the codes that it found.

.. list-table::
   :header-rows: 1

   * - Figure (logic against the model)
     - tt
     - ss_0c
     - ss_105c
     - ff_0c
     - ff_105c
     - Limit
   * - Training, worst of the skew sweep (word clocks)
     - 1138
     - 1078
     - 1003
     - 1195
     - 1168
     - ≤ 2,000
   * - Delay code trained for the lane
     - 180
     - 54
     - 152
     - 135
     - 104
     -
   * - Slicers flagged by calibration (of 18)
     - 0
     - 0
     - 0
     - 0
     - 0
     -

The ``logic`` bench runs 16 named cases of ``zss_byte`` against the views of tt and ff_0c recorded in
``tests/cases`` (``make views``), a Yosys synthesis with ``check -assert`` and no latch, and a separate Icarus
reset test that counts unknown outputs. It gave 16 cases, 1 failing,
0 unknown outputs after reset and 38287 generic cells. The
failing case is ``calibration_converges``, kept as a listed miss. On the recorded tt view an offset of −95 mV lies
beyond the +81 mV that the trim can add, so that slicer is flagged at full scale as the rule requires, and with
3 mV rms of noise on 16 decisions a step four slicers at ±10 and ±23 mV end 1.1 to 1.3 trim steps from zero,
where the plan asks for one step. Every flag and every trim sign is right. A re-centring after a 25 ps move of
the strobe costs about 340 word clocks (logic case ``recentring``).

.. figure:: training_trace_tt.png

   Pass and fail of lane 0 against its delay code at tt with DQ 25 ps after RDQS, as the model view gives them
   for a trial, and the code that the logic trained on that view (model and logic, from the tt ``lane`` run of
   the CI run above). The plot does not record which codes the logic tried.

Model
-----

The model is a peak-distortion analysis on responses that ngspice simulates at the corner with every block as
transistors. The ``model`` and ``lane`` benches both simulate, at their own corner:

- the driver's rising and falling responses (``zss_ser4`` and ``zss_drv`` at the corner's leg count) into a fixed
  load of 150 fF in parallel with 50 Ω to VDD/2, fitted to a 40-bit PRBS7 run;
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
- the slicer's offset against trim code at magnitudes 0, 16 and 63 of each sign.

The write eye at the far-end pad is built from the victim's and the neighbours' responses over every pattern.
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
     - 508 / 0.870
     - 527 / 0.878
     - 500 / 0.866
     - 532 / 0.899
     - 524 / 0.886
     -
   * - Write eye at 1e-15 (mV / UI)
     - 480 / 0.830
     - 496 / 0.837
     - 469 / 0.829
     - 505 / 0.857
     - 496 / 0.844
     -
   * - Write timing margin at 1e-15 (UI)
     - 0.710
     - 0.717
     - 0.709
     - 0.737
     - 0.724
     - ≥ 0.35
   * - Read window at 1e-15, setup and hold out (UI)
     - 0.786
     - 0.786
     - 0.786
     - 0.787
     - 0.787
     -
   * - Read margin at 1e-15, trained at the corner (UI)
     - 0.385
     - 0.367
     - 0.374
     - 0.356
     - 0.382
     -
   * - Read margin, trained here and read at the other temperature (UI)
     - 
     - 0.150
     - 0.109
     - 0.162
     - 0.183
     -
   * - Strobe drift at the trained code (ps)
     - 
     - +29.7
     - -34.9
     - +29.0
     - -26.1
     -
   * - RDQS pad to sampling instant at code 0 (ps)
     - 311.4
     - 415.8
     - 434.3
     - 232.2
     - 249.5
     -
   * - Trim reach, added offset (mV)
     - -127 / +81
     - -118 / +99.5
     - -128 / +86
     - -117 / +77
     - -127 / +88
     -

A lane trained at one end of the temperature range and read at the other keeps a read margin of at most
0.18 UI at 1e-15, because the strobe's insertion delay moves and DQ has no matching delay. You
should re-centre after such a move (about 340 word clocks).

The read side is checked on transistors at ss_0c and ff_0c. A short deck sweeps a DQ step across the strobe in
1 ps steps at codes 0, 128 and 255 and finds where each slicer's decision changes. The model's sampling instant
lies within 0.020 UI of it at ss_0c and 0.020
UI at ff_0c (the project's own row, at most 0.05 UI).

.. figure:: write_bathtub_tt.png

   The model's write bathtub at the far-end pad at tt, counted down to 1e-3 and extrapolated in Q below it, with
   0.5 ps rms random jitter and 3 mV rms noise (model, from the edges of the tt ``lane`` run of the CI run
   above). These rates are estimates.

Correlation
-----------

The model is held against the transistors in three steps, as the IBIS-AMI correlation in "Predicting BER with
IBIS-AMI" (section "Correlation Strategy") builds them. The driver overlay is the rms difference between the
model's and the transistors' waveform of the driver alone into the fixed load for the same PRBS7 bits, as a
share of the swing. The channel overlay is the same rms difference at the far-end pad of the write lane, with
the model built from the victim's and both neighbours' responses on the lane's own bits. The eye errors compare
the model's noise-free eye built on the lane's bits with the transistor eye of the same run, as
|model − transistor| / transistor.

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
     - 2.95
     - 3.91
     - 4.39
     - 2.03
     - 2.14
     - ≤ 5
   * - Channel overlay (%)
     - 2.18
     - 2.99
     - 3.34
     - 1.53
     - 1.65
     - ≤ 5
   * - Write eye height error (%)
     - 0.01
     - 1.57
     - 2.29
     - 0.60
     - 0.83
     - ≤ 20
   * - Write eye width error (%)
     - 2.75
     - 5.66
     - 10.78
     - 1.79
     - 2.70
     - ≤ 20

The model's eye is up to 11 % wider than the transistor eye (ss_105c), because one pair of edge responses
cannot carry the serialiser's pattern-dependent delay of up to about ±3 ps.

Lane results
------------

The lane carries PRBS7 at 8 Gb/s through the transistor blocks, the pads and the 4 mm channel model, with both
neighbours switching uncorrelated PRBS7 (one aligned with the victim, one half a UI late). It runs on the codes
that the logic found on the model of the same corner: the delay code, both slicer trims and the Vref code. The
write lane sends 140 bits from ``zss_ser4`` and ``zss_drv`` and compares the bits that the memory die samples
half a UI after each WDQS crossing. The read lane sends PRBS7 from the memory die with DQ 0.2 UI (25 ps) later
than RDQS, and compares the bits of both ``zss_des2`` stages, taken in the order of their capture edges. Every
static control (codes, trims, Vref code, leg selects, ``oe``, ``cal``, ``en``) is driven from the output stage of
the kit's ``DFFHQNx1_ASAP7_75t_R``, and each of ``q0`` to ``q3`` loads that flop's D input. The decks run at a
4 ps maximum step (3 ps for the read deck), and a deck that ASAP7 stops on its time step is run again at 3 ps,
then 2 ps.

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
   * - Driver legs on (nearest 50 Ω)
     - 6
     - 8
     - 8
     - 5
     - 5
     -
   * - Write bits compared / errors
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - ≥ 127 / 0
   * - Write eye at the far-end pad (mV / UI)
     - 537 / 0.872
     - 553 / 0.848
     - 533 / 0.816
     - 579 / 0.896
     - 568 / 0.888
     - ≥ 250 / 0.60 at ss
   * - Read bits compared / errors
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - ≥ 127 / 0
   * - Setup / hold at the slicer inputs after training (ps)
     - 50.4 / 67.9
     - 43.2 / 76.4
     - 51.5 / 67.0
     - 52.3 / 63.4
     - 55.5 / 64.0
     -
   * - Read eye width at the controller pad (UI)
     - 0.968
     - 0.968
     - 0.968
     - 0.968
     - 0.968
     - ≥ 0.65 at ss (stretch)
   * - Energy, write bit plus read bit (pJ)
     - 0.172
     - 0.156
     - 0.157
     - 0.196
     - 0.195
     - ≤ 1.6 at tt
   * - Strobe delay change, flop drive against 100 Ω (ps)
     - -3.37
     - -0.98
     - +0.23
     - -2.74
     - -1.80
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
     - 0.1532
   * - Read bit: driver in high-Z, delay line, Vref, slicers, divider, 1:2 stages, strobe receiver at one ninth
     - 0.0191
   * - Clock buffers: charge into the serialisers' phase inputs from the supply, WDQS at one ninth
     - 0.00020
   * - Total
     - 0.1724

The serialisers' own phase buffers are inside ``zss_ser4`` and are counted in its supply. The clock-buffer line
counts the charge that the phase sources put into the serialisers' phase inputs at the supply voltage.

.. figure:: write_eye_tt.png

   Write eye at the memory die's pad at tt, from the tt ``lane`` run of the CI run above (schematic). Time 0 is
   the die's sampling instant, half a UI after the WDQS crossing.

CPU time
--------

Every bench prints its own CPU time (``cpu_s``, children included). The table gives them for the CI run above,
which took 26 minutes on 8 cores. The whole run must stay within 180 CPU-minutes (design review V1), so a CI
machine with two cores finishes inside its 120 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (s), all runs
     - Longest run (s)
   * - ``lane``
     - 5
     - 4340
     - 1046
   * - ``model``
     - 5
     - 1765
     - 520
   * - ``delayline``
     - 10
     - 3715
     - 391
   * - ``logic``
     - 1
     - 266
     - 266
   * - ``channel``
     - 1
     - 1
     - 1
   * - whole run
     -
     - 10085 (168 CPU-minutes)
     -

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
slice a bench run of its own, and joins them. It was run at tt with 1× wire loads on 2026-12-20 (schematic):
every step is positive, from 0.53 to 1.17 ps, and the range is 1.75 UI. Its table is recorded in
``tests/cases/delay_table_tt.csv`` and holds the model's construction of the strobe table from five codes. The
low bits' steps alternate between about 0.6 and 1.2 ps, because bit 0 adds 0.69 ps on the rising edge and
1.05 ps on the falling one, while every bit from 2 up adds about 0.86 ps a unit load. The sweep has not been run
at ss_105c and ff_0c or with doubled wire loads, so sign-off still judges the carry codes alone, as listed in
``signoff/pending``.

The strobe receiver delays 16 to 25 ps with at most 0.74 ps of duty-cycle error at every corner, and 27.7 ps at
ss_0c with doubled wire loads (limits 40 ps and 3 ps), from scratch runs with its nine line inputs as load.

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

The ``stage_timing`` bench clocks both slicers and both 1:2 stages from a bench 4 GHz strobe pair through 100 Ω,
with slicer inputs alternating between 10 mV and 350 mV of overdrive, and prints each slicer-to-stage margin
at the 50 % crossings (the stage's own setup and hold not subtracted). Figures are schematic, from scratch runs
of ``benches/stage_timing.py`` at the five corners on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Corner
     - R setup / hold (ps)
     - F setup / hold (ps)
     - Bits checked / wrong
     - Kick on vref (mV)
   * - tt
     - 89.5 / 138.8
     - 88.4 / 139.9
     - 50 / 0
     - 0.23
   * - ss_0c
     - 72.2 / 143.2
     - 71.0 / 144.4
     - 50 / 0
     - 0.14
   * - ss_105c
     - 74.6 / 144.9
     - 73.1 / 146.3
     - 50 / 0
     - 0.11
   * - ff_0c
     - 99.8 / 135.1
     - 98.8 / 136.0
     - 50 / 0
     - 0.39
   * - ff_105c
     - 99.1 / 136.1
     - 98.1 / 137.2
     - 50 / 0
     - 0.39

Every margin is above the plan's 25 ps. The slicer resolves 10 mV in 63 to 72 ps at ss_0c. Its trim step is at
most 3.5 mV (ss_105c), and its input pair keeps I/gm at 0.10 V at ss_0c. In the first scratch decks of
the slicer alone the trim moved the trip point by +126 mV and -80 mV at ss_0c. The model bench's trim decks
(table above, as added offset) give -118 and +99.5 mV at ss_0c and -127 and +81 mV at tt, so with ``tsign`` low
the plan's ±100 mV is missed by 0.5 mV at ss_0c and by more at tt and ff. The offset bench that holds the
specification's row is not built yet. ``zss_vref`` draws 18.5 to 30.6 µA and is within 0.01 mV of its tap at codes 0, 32 and 63.

Not yet reported
----------------

The latency, the sampler offset run with mismatch, the area, the logic's OpenROAD flow and the planted faults are
not built or measured yet, and neither is the movement of each margin when every wire load doubles (only the
delay line is run with doubled wire loads). Each is listed in ``signoff/pending``, as is the logic bench's
failing case.
