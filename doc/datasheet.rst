zamstrobeslice datasheet
========================

zamstrobeslice is the controller-side PHY slice of an HBM-style memory interface. It carries one DQ bit at
8 Gb/s (UI = 125 ps) with the byte's strobes over a 4 mm interposer line, single-ended and unterminated, on the
ASAP7 kit at 0.70 V ±5 % from 0 to 105 °C. Each DQ bit has its own strobe delay line, so the read strobe is
deskewed bit by bit. Every figure below is marked with its source: schematic (ngspice on the SPICE subcircuits
of ``spice/`` with estimated wire loads) or bench model. No figure comes from an extracted layout, and no
figure comes from the model yet, because the model is not written.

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

Strobe delay code
-----------------

The delay from the RDQS pad to the slicer clock is long (about 300 ps at tt with code 0), so the line delays by
more than a strobe period. The code that centres the slicers on the DQ eye is found from the absolute delay
at five codes (0, 64, 128, 192, 255), measured from the RDQS pad crossing to the rising slicer clock with the
strobe path loaded as in the lane. The lane picks the least code whose delay is half a UI plus the bench skew
plus a whole number of UI. This centring stands in for the logic's training, which is not written yet.

Lane results
------------

The lane carries PRBS7 at 8 Gb/s through the transistor blocks, the pads and the 4 mm channel model, with both
neighbours switching uncorrelated PRBS7 (one aligned with the victim, one half a UI late). The write lane sends
140 bits from ``zss_ser4`` and ``zss_drv`` and compares the bits that the memory die samples half a UI after
each WDQS crossing. The read lane sends PRBS7 from the memory die with DQ 0.2 UI later than RDQS, and compares
the bits of both ``zss_des2`` stages, taken in the order of their capture edges. The bits compared are counted
in the table. A short run proves no low error rate, and ngspice's devices are silent in transient, so the
counts say only that these bits were carried without error.

All figures are schematic, from ``signoff sim signoff/zamstrobeslice.toml lane --corner
tt,ss_0c,ss_105c,ff_0c,ff_105c`` run on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Figure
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
   * - Driver resistance, 20 to 80 % (Ω)
     - 51.1 to 53.8
     - 45.9 to 49.2
     - 47.5 to 52.3
     - 49.0 to 50.5
     - 50.7 to 52.7
     - 42.5 to 57.5
   * - Write bits compared / errors
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - 135 / 0
     - ≥ 127 / 0
   * - Write eye height at the far-end pad (mV)
     - 538
     - 554
     - 534
     - 579
     - 569
     - ≥ 250 at ss
   * - Write eye width at the far-end pad (UI)
     - 0.872
     - 0.848
     - 0.816
     - 0.904
     - 0.888
     - ≥ 0.60 at ss
   * - Strobe delay code used
     - 41
     - 70
     - 38
     - 141
     - 108
     -
   * - Read bits compared / errors
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - 131 / 0
     - ≥ 127 / 0
   * - Read eye width at the controller pad (UI)
     - 0.968
     - 0.968
     - 0.968
     - 0.968
     - 0.968
     - ≥ 0.65 at ss (stretch)
   * - Energy, write bit plus read bit (pJ)
     - 0.169
     - 0.156
     - 0.155
     - 0.196
     - 0.195
     - ≤ 1.6 at tt
   * - CPU time of the lane (s)
     - 865
     - 842
     - 829
     - 826
     - 868
     -

The write eye is measured on the far-end pad waveform with every bit labelled by the bit sent. Its width is the
longest run of phases at which every one lies above half of vmem and every zero below, and its height is the
largest opening inside that run. The read eye is the same measurement on the controller's DQ pad. Energy is
integrated from each block's own supply over the compared bits: the DQ serialiser and driver, the read path of
one bit, the DQ driver in high-Z on reads, and the WDQS serialisers and drivers and the strobe receiver at one
ninth. At tt a write bit costs 0.153 pJ, most of it the charge of the line and pads, and a read bit 0.016 pJ.

.. figure:: write_eye_tt.png

   Write eye at the memory die's pad at tt, from the run above (schematic). Time 0 is the die's sampling
   instant, half a UI after the WDQS crossing.

The lane's CPU time is about 14 CPU-minutes a corner, above the plan's 10 CPU-minutes. The whole sign-off run
took 18 minutes on 8 cores, inside the 30-minute aim, because the write and read runs go side by side.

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
strobe pulses at ss and raises the rise-fall difference above 5 ps. The sweep of all 256 codes is
``make delayline-full`` (eight decks side by side, about 120 CPU-minutes a corner at ss). It was run at tt on
2026-12-19 twice and finished neither time: with two decks it passed the bench's 20-minute limit, and with eight
decks for each wire load (16 on 8 cores, beside other runs) it was stopped to free the machine. No result of
all 256 codes exists yet. Sign-off judges only the carry codes, which is listed in ``signoff/pending``.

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
most 3.5 mV (ss_105c), and its input pair keeps I/gm at 0.10 V at ss_0c. The trim reaches +126 mV and -80 mV at
ss_0c, so the plan's ±100 mV range is missed by about 20 mV on the negative side, because the data device drops
into weak inversion at large negative codes. These come from scratch decks of the slicer alone at the five
corners. ``zss_vref`` draws 18.5 to 30.6 µA and is within 0.01 mV of its tap at codes 0, 32 and 63.

Not yet reported
----------------

The model, the logic and its training, the latency, the sampler offset run with mismatch and the area are not
built or measured yet, and neither is the movement of each margin when every wire load doubles (only the delay
line is run with doubled wire loads). Each is listed in ``signoff/pending``.
