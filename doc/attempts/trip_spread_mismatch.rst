Trip spread with clock-buffer mismatch
======================================

The row ``slicer_trip_spread`` holds the largest difference of a slicer's trip point between the divider's two
states and the two previous decisions at 1 mV, and the plan at 0.5 mV. The ``stage_timing`` bench measured
0.8 mV at ss_0c without mismatch. The design review (Z4) asks for the spread with the fixed mismatch seeds on the
clock buffers too, and for the matched buffers to be sized until the spread is at most 0.5 mV.

Deck
----

The study script ``benches/trip_spread.py`` (commit 4d296ee, ``make trip-spread``) drove the decision schedule of the stage timing bench as it stood before its rebuild, so it was removed when that bench was rebuilt. The rebuilt ``stage_timing`` bench puts the fixed-seed draws on every clock buffer of its own decks, so the row now holds the spread with buffer mismatch. The script took the corner from the
``header.spice`` of a signoff run folder and the schematics from ``spice/``. Each deck holds one case: both
slicers, ``zss_div2`` and both ``zss_des2`` stages, with the clocks from an ideal strobe at 48 % duty through a
copy of the delay line's output inverters (2 and 4 fins, rvt), and Vref from an ideal source at the tap. Each
slicer's input follows the decision schedule of ``stage_timing``, whose forcing decisions set the previous
decision and whose parity sets the divider's state, and the bench checks both at every test. The stage test is
left out.

The mismatch draws 15 mV sigma thresholds (``delvtrand``) on the four clock-buffer devices of each slicer
(``Nclkinvn``, ``Nclkinvp``, ``Nsamplen``, ``Nsamplep``) and the eight of the divider (``Nclkinvn`` to
``Nclkbp``), from NumPy's generator seeded with (7300, seed, 0) for slicer R, (7300, seed, 1) for slicer F
and (7300, seed, 2) for the divider. Seed 0 has no mismatch. Every other device is as drawn.

A slicer at full-scale trim takes the threshold shift on its input pair that cancels the trim's offset at
calibration's common mode, as in ``stage_timing``, from a bench-clock deck of the slicer without mismatch. A
second bench-clock deck, with DQ moved alone, gives the start of each case's loops. Each combination's loop has
six tests from 0.8 mV, so it ends within 0.025 mV of its trip point and the spreads fall on steps of 0.05 mV.

Outcome
-------

The run of 4a73302 (``python3 benches/trip_spread.py build/final_offset/spec/offset/ss_0c
build/final_offset/spec/offset/ff_105c``, schematic, 1324 s, 2548 CPU-s) held seeds 0, 1 and 2. The spread and
the least decision margin of both slicers are:

.. list-table::
   :header-rows: 1

   * - Corner, tap, trim
     - Spread, seed 0 (mV)
     - Spread, seeds 1 and 2 (mV)
     - Decision margin, seed 0 (ps)
     - Decision margin, seeds 1 and 2 (ps)
   * - ss_0c, 29, 0
     - 0.05
     - 0.05
     - 70.0
     - 67.5
   * - ss_0c, 29, +63
     - 0.05
     - 0.05
     - 39.5
     - 40.8
   * - ss_0c, 29, −63
     - 0.15
     - 0.15
     - 38.5
     - 37.9
   * - ss_0c, 41, 0
     - 0.15
     - 0.15
     - 77.4
     - 76.7
   * - ss_0c, 41, +63
     - 0.10
     - 0.10
     - 58.2
     - 54.2
   * - ss_0c, 41, −63
     - 0.10
     - 0.10
     - 55.8
     - 56.1
   * - ff_105c, 23, 0
     - 0.10
     - 0.10
     - 91.9
     - 92.0
   * - ff_105c, 23, +63
     - 0.05
     - 0.05
     - 79.7
     - 80.3
   * - ff_105c, 23, −63
     - 0.05
     - 0.05
     - 80.5
     - 79.6
   * - ff_105c, 34, 0
     - 0.10
     - 0.10
     - 93.0
     - 93.6
   * - ff_105c, 34, +63
     - 0.10
     - 0.05
     - 85.7
     - 84.4
   * - ff_105c, 34, −63
     - 0.10
     - 0.10
     - 86.3
     - 85.9

An earlier run of cef9852 at trim 0 with seeds 1 to 4 and four tests a combination (0.2 mV steps) gave 0.2 mV
with and without mismatch at both corners. In the run of 4a73302 the previous decision moves a trip point by
up to 0.15 mV and the divider's state by 0.05 mV at most, with or without the mismatch, and the mismatch moves
the least decision margin of a case by at most 4 ps.

So in this deck the clock buffers' mismatch does not move the spread, and no buffer was resized. The 0.8 mV that
``stage_timing`` measures at ss_0c must come from what this deck leaves out: the Vref ladder that both slicers
share, and the receiver and delay line that drive the clocks. The spread with the mismatch seeds on the clock
buffers should be taken from ``stage_timing`` once it carries them, and the Vref ladder is the next place to
look for the 0.8 mV.
