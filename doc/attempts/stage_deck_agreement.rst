Stage deck agreement
====================

The ``stage_timing`` bench finds its trip points and runs its stage test on small decks: the delay line's
output stage, both slicers, the divider and both 1:2 stages, driven at the delay line's last inner node
(``n17``) by a recording from a short run of the whole read path at the same corner. Every small deck's
figures are only as good as its agreement with the whole read path, so each bench run takes one case
(the low end of the Vref range, trim +63) through the whole read path again, with each combination's
halving loop started at the small deck's trip point (four tests, steps from 0.4 mV, reach 0.75 mV),
followed by the same stage test. The bench prints the largest difference of the eight trip points
(``whole_trip_error_mv``) and of the two slicers' decision margins (``whole_decision_error_ps``). The
plan asks for 0.2 mV and 1 ps. The loops end within 0.05 mV of their trip points, so a difference
reads in steps of 0.05 mV to 0.1 mV.

Recorded agreement
------------------

Each run is ``signoff sim signoff/zamstrobeslice.toml stage_timing --corner CORNER`` on the schematic,
with ``-j 1`` and ``--at wirex=1`` or ``--at wirex=2`` where the table says so. The runs before f7419a7 checked
with three tests from 0.2 mV (reach 0.35 mV).

.. list-table::
   :header-rows: 1

   * - Commit
     - Corner
     - Wires
     - Trip points (mV)
     - Decision margin (ps)
   * - ef0c751
     - ff_105c
     - 1×
     - 0.150
     - 0.08
   * - ef0c751
     - ss_0c
     - 1×
     - 0.250
     - 0.36
   * - 8941101
     - ss_0c
     - 2×
     - 0.150
     - 0.30
   * - f7419a7
     - tt
     - 1×
     - 0.450
     - 0.49
   * - f7419a7
     - ss_105c
     - 2×
     - 0.150
     - 0.22
   * - f7419a7
     - ss_105c
     - 1×
     - 0.050
     - 0.58
   * - 5744a5b
     - ff_0c
     - 1×
     - 0.450
     - 0.39

At ss_0c with 1× wires the trip points missed the plan's 0.2 mV. Slicer R's four agreed within 0.05 mV,
while three of slicer F's lay 0.25 mV lower on the whole read path (for example +6.774 mV against
+7.024 mV, divider 1 after a 0). The small deck's buffered clocks came 0.03 to 0.13 ps after the whole
deck's there, as at ff_105c. At about 1 mV a picosecond of clock edge at full trim (the design review,
S1) that explains at most half of the difference, and the rest was not traced. A shorter step than 2 ps
in the small decks is the next thing to try, at more CPU time; it was not run.

At tt (commit 97a1390, whose check reached 0.35 mV) the bench stopped on its check: on the whole read
path slicer R's four trip points lay 0.25 mV to more than 0.35 mV below the small deck's (tap 26, trim
+63), and slicer F's 0.25 mV to more than 0.35 mV above. The buffered clocks of the two decks agreed
within 0.11 ps at every edge, and Vref comes from the same source in both, so the difference, opposite
for the two slicers, was not traced. The check now reaches 0.75 mV, so that the bench prints it: at tt
(f7419a7) slicer R's trip points lay 0.25 to 0.35 mV below the small deck's and slicer F's 0.25 to
0.45 mV above, so the small decks do not meet the plan's 0.2 mV at tt. At ff_0c the difference was 0.45 mV as well.

What did not agree
------------------

A PWL source puts a time-step breakpoint at each of its points, and the recording needs a point every
few picoseconds on each edge. A small deck made by hand from the old bench's ss_0c deck (d824c90), driven
through such a source, took 149 CPU-s over 4.1 ns against 82 CPU-s for the whole read path. A behavioural
source with a ``pwl(time, ...)`` expression has no breakpoints: on the ff_105c deck with 2× wires of
4c8f345, 6 ns took 14.5 CPU-s against 34.7 CPU-s through the PWL source. At the read deck's 3 ps maximum
step the slicers' buffered clocks (``sample``) came 0.16 to 0.34 ps later on average than in the whole
read path, and at 2 ps 0.05 to 0.13 ps (ff_105c, tap 23, trim +63, 9 ns of decks of 8c100f9 with the
recording written as ef0c751 writes it, run with ``ngspice -b``). The small decks run at 2 ps. In the
bench run of ef0c751 at ff_105c the same edges came 0.06 to 0.12 ps late. The first behavioural source (8c100f9) also wrote its times to six
significant digits, which rounds each point to 0.1 ps at 10 ns; its trip spread at ff_105c read 0.7 mV
(tap 23, trim +63, slicer R), where ef0c751, with exact times and the 2 ps step, reads 0.2 mV.

With the ladder ``zss_vref`` in the whole deck and the ladder's source equivalent in the small decks
(commit 8c100f9, ff_105c), every one of the eight check loops ran out of its 0.15 mV reach below the
small deck's trip points. Vref in the whole deck fell 0.35 mV within 0.2 ns of the hold's release at
0.3 ns and a further 0.7 mV by 8 ns, still falling 0.016 mV/ns at the end. The same small deck with the
ladder in place of its source equivalent, run with ``ngspice -b``, followed the whole deck's Vref within
0.01 mV, and the whole deck with the source equivalent held Vref within 0.05 mV of the small deck's. The
fall is the ladder's, in either deck, and it moves the stage test's drive against trip points found
earlier in the run. Every deck of the bench now takes the ladder as its unloaded tap voltage behind its
output resistance (28.2 kΩ at tap 23 and 43.2 kΩ at tap 34 at ff_105c, from two operating points of
``zss_vref``) and its decoupling capacitors. The level the ladder settles at under the slicers' kickback
is not measured by the bench.
