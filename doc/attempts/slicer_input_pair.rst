Slicer input pair and trim placement
====================================

The slicer must decide with its inputs at a common mode of 0.32 to 0.38 V at every corner, with 20 ps of
its evaluation phase left after the output latch changes (5 ps more are kept in hand here), at full trim
of either sign and with doubled wire loads at ss. The same slicer must reach 105 mV of trim at the low
end of the range and keep every step at codes 0 to 1, 1 to 2 and 31 to 32 under 5 mV at the high end.

The slicer kept on this page is an NMOS slvt StrongARM with a 20-fin input pair and a fixed trim bank on
each integrating node. A bank is selected by a NAND of each bit with its side's sign, so no steering switch
sits on an integrating node. Every plate is tied to vdd through one fin while ``sample`` is low, so a clear
plate floats only during the evaluation and every plate has a DC path.

Deck
----

Each attempt below was judged on a deck of the slicer alone (ngspice, schematic, 2026-12-21), at ss_0c
with 2× wire loads unless a row says otherwise. The clock at ``clk`` has a 250 ps period, 20 ps edges and a
109 ps high phase. Vref is held at tap 29 (0.3193 V) and tap 41 (0.3826 V) of a 0.665 V supply, the ends
of the usable range. A halving loop of 11 decisions from an 80 mV step finds the trip point at the common
mode of calibration, with DQ and Vref moved in opposite directions about the tap. The trim's reach is the
smaller of the two signs at full scale. The steps are those of codes 0 to 1, 1 to 2 and 31 to 32 of either
sign, which the loop resolves to 0.16 mV.

For the decision, the input pair carries half of the full-trim offset on each device, as the stage timing
bench does. A second loop finds the trip point of that slicer with DQ moved alone, once after a decision
of 0 and once after a decision of 1 (each forced by 10 mV). The input then follows the pattern 0011 at
1 mV beyond the trip point of the previous decision. The latch time runs from the clock's rising edge at
half swing to ``q`` crossing vdd/2, and the margin from that crossing to the fall of ``sample``. The
tables give the least margin over the decisions that change ``q``. Every decision after the deck's first
took its bit unless a row says otherwise.

Results
-------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Tap 29: latch time / margin at ±63
     - Tap 41: latch time / margin at ±63
     - Reach at tap 29 / 41
   * - Baseline
     - the slicer before these attempts
     - no decision at either sign (trim 0: 132 to 140 ps, −9.4 ps)
     - 129 to 139 ps, −8.5 ps
     - none / 102.8 mV
   * - 1
     - fixed bank on each integrating node, NAND selects, plate ties; 8-fin pair, 40-fin tail,
       3-fin lvt regenerative NMOS, 110 aF steps
     - 115 to 126 ps, 5.1 ps
     - 90 to 101 ps, 30.1 ps
     - 94.6 / 127.9 mV
   * - 2
     - as 1 with slvt regenerative NMOS
     - 110 to 119 ps, 12.0 ps
     - 86 to 96 ps, 35.6 ps
     - 90.2 / 120.7 mV
   * - 3
     - 12-fin pair, 60-fin tail, 165 aF steps, 12-fin sample inverter, 8-fin precharge
     - 106 to 115 ps, 18.9 ps
     - not run
     - 105.4 mV / not run
   * - 3b
     - as 3 with 190 aF steps and a 4-fin and 3-fin regenerative pair
     - 110 to 125 ps, 9.2 ps, 3 of 8 bits wrong at −63
     - not run
     - 110.8 mV / not run
   * - 4
     - 16-fin pair, 80-fin tail, 210 aF steps, 16-fin sample inverter, 10-fin precharge,
       4-fin regenerative NMOS
     - 102 to 113 ps, 24.1 ps
     - not run
     - 112.5 mV / not run
   * - 4b
     - as 4 with a 64-fin tail, 200 aF steps, 12-fin sample inverter, 8-fin precharge, 3-fin
       regenerative NMOS
     - 100 to 113 ps, 20.8 ps, 3 of 8 bits wrong at −63
     - not run
     - 107.7 mV / not run
   * - 5
     - 20-fin pair, 100-fin tail, 250 aF steps, 20-fin sample inverter, 12-fin precharge,
       5-fin and 3-fin regenerative pair
     - 102 to 113 ps, 26.9 ps
     - 89 to 96 ps, 43.6 ps
     - 117.1 / 154.6 mV
   * - 6
     - as 5 with 230 aF steps, bit 0 at 195 aF, plates solved for 0.26 fF
     - 101 to 113 ps, 26.3 ps
     - 83 to 95 ps, 44.6 ps
     - 114.4 / 151.4 mV
   * - 7
     - as 6 with bits 4 and 5 built of two and four copies of bit 3, each on its own plate
     - not run
     - not run
     - 96.2 / 128.6 mV
   * - 8 (kept)
     - as 6 with 225 aF steps, bit 0 at 180 aF, plates solved for 0.30 fF
     - 101 to 113 ps, 26.8 ps
     - 83 to 95 ps, 44.8 ps
     - 114.0 / 150.7 mV

The largest step of each attempt that was run for it:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_0c, 2× wires, tap 41
     - ss_0c, 1× wires, tap 41
     - ss_105c, 1× wires, tap 41
     - ff_105c, 1× wires, tap 34
   * - 5
     - 7.05 mV (31 to 32)
     - 5.91 mV (0 to 1)
     - not run
     - not run
   * - 6
     - 6.07 mV (31 to 32)
     - not run
     - 5.25 mV (0 to 1)
     - 4.92 mV (31 to 32)
   * - 7
     - 4.59 mV (31 to 32)
     - not run
     - 5.41 mV (31 to 32)
     - not run
   * - 8 (kept)
     - 5.58 mV (31 to 32)
     - 5.58 mV (0 to 1)
     - 5.25 mV (0 to 1)
     - 4.27 mV (31 to 32)

A PMOS input pair was not built. At ss_0c with 0.3 V across it, one fin of ``pmos_slvt`` carries 5.8 µA
with its gate at 0.32 V and 2.8 µA at 0.38 V, against 13.0 and 22.2 µA for one fin of ``nmos_slvt`` with
its source at vss. Its current is least at the high end of the range, where it would need four to five times
the NMOS pair's fins. A complementary pair at the same gate capacitance carries about as much as the NMOS
pair at 0.32 V and less at 0.38 V, and needs a second latch, so the NMOS pair was scaled instead.

Scaling the pair is what made the slicer fast enough. The fixed wire loads and the regenerative and
precharge devices form a part of each integrating node that does not grow with the pair, so a larger pair
with a bank scaled to it decides sooner at the same reach. The input capacitance of ``din`` grows less than
the pair, because the pad gate and its wire stay. Measured with the clock low at ss_0c with 2× wires, it
was 0.66 fF for the baseline and 0.98 fF for attempt 5.

Where the step is set
---------------------

Each clear bit leaves its capacitor in series with its plate node, whose wire load doubles with 2× wires.
The small bits lose more of their step to that load than bit 5 does, so the carry from 31 to 32 grows with
the wire load, while with 1× wires the step from 0 to 1 is the largest, because the offset per code is
largest about code 0. Solving the plates for a larger load lowers the first and raises the second.
Attempt 7 made bits 4 and 5 of bit 3's cells, which removed most of the carry error with 2× wires but added
the clear cells' series load to both integrating nodes and lost 18 mV of reach.

The kept slicer
---------------

Attempt 8 was then run on the same deck at the other corners, each at its own ends of the usable range.
The margin is the least over both taps and the three trims. The trip point moved by at most 0.16 mV with the
previous decision in every case.

.. list-table::
   :header-rows: 1

   * - Corner and wires
     - Taps
     - Least margin
     - Reach at the low / high tap
     - Largest step at the high tap
   * - ss_0c, 2×
     - 29, 41
     - 26.8 ps (tap 29, −63)
     - 114.0 / 150.7 mV
     - 5.58 mV
   * - ss_0c, 1×
     - 29, 41
     - not run
     - 134.3 / 176.1 mV
     - 5.58 mV
   * - ss_105c, 2×
     - 29, 41
     - 35.3 ps (tap 29, −63)
     - 133.0 / 165.6 mV
     - not run
   * - ss_105c, 1×
     - 29, 41
     - not run
     - 157.1 / 195.0 mV
     - 5.25 mV
   * - ff_0c, 1×
     - 23, 34
     - 73.7 ps
     - 121.3 / 162.2 mV
     - not run
   * - ff_105c, 1×
     - 23, 34
     - 75.5 ps
     - 140.2 / 175.1 mV
     - 4.27 mV
   * - tt, 1×
     - 26, 37
     - 61.0 ps
     - 136.9 / 178.1 mV
     - not run

The ``offset`` bench (``signoff sim signoff/zamstrobeslice.toml offset --corner ss_0c``, schematic,
2026-12-21, one wire setting a run) still places Vref at tap 32:

.. list-table::
   :header-rows: 1

   * - Figure
     - 1× wires
     - 2× wires
   * - ``trim_range_mv``
     - 143.75
     - 122.66
   * - ``trim_step_max_mv``
     - 5.10
     - 4.32
   * - ``untrimmed_sigma_mv``
     - 21.71
     - 21.30
   * - ``trimmed_max_mv``
     - 5.20
     - 4.72
   * - ``cal_fail_slicers``
     - 0
     - 0

The ``stage_timing`` bench as it was before its rebuild (``signoff sim signoff/zamstrobeslice.toml stage_timing
--corner ss_0c --at wirex=2``, schematic, 2026-12-21) stopped at tap 41 with the trim at −63, where slicer R took 3 of 8 bits
wrongly at ±1 mV about the trip point that its product loop found (−17.1 mV). At −18.1 mV it decided 0 after a
decision of 1 and 1 after a decision of 0, so on the product's clocks its trip point moves by more than 1 mV
from one period to the next. Vref moved by under 0.02 mV a period in that run. Because the pattern 0011
alternates with the divider's state, the run can't tell the previous decision from the divider's state.
On the slicer-alone deck the same case moved by 0.16 mV at most. A likely cause is the one of the fourth
review's S1: the full trim's offset follows the clock edge, and the 2-fin first inverter now drives a 20-fin
second inverter, so its output edge follows the edge at ``clk`` more closely than before. This was not tested.
The cases that the run finished took every bit:

.. list-table::
   :header-rows: 1

   * - Case
     - Slicer R: trip point, setup / hold window
     - Slicer F: trip point, setup / hold window
   * - Tap 29, trim 0
     - +0.77 mV, 84.3 / 175.5 ps
     - +0.30 mV, 86.2 / 144.8 ps
   * - Tap 29, +63
     - +5.25 mV, 56.8 / 201.2 ps
     - +5.81 mV, 70.0 / 180.7 ps
   * - Tap 29, −63
     - −7.33 mV, 35.6 / 188.4 ps
     - −9.34 mV, 64.5 / 185.5 ps
   * - Tap 41, trim 0
     - +0.88 mV, 73.3 / 149.4 ps
     - +0.32 mV, 94.2 / 136.5 ps
   * - Tap 41, +63
     - +11.30 mV, 75.4 / 184.3 ps
     - +12.50 mV, 79.3 / 155.9 ps

The bench printed no ``margin_ps``, because it stopped before its replay.

On the slicer-alone deck, every target on the decision, the reach and the trip point's dependence on the previous decision is met
by attempt 8. The step is not. At the high tap it is 5.58 mV at ss_0c (the carry with 2× wires and the first
code with 1× wires) and 5.25 mV at ss_105c with 1× wires, under the row's 6 mV but above the 5 mV aimed at.
The offset runs at ss_105c and ff_105c were not run on this deck.

Bench figures at ss_0c
----------------------

The same slicer was then run on the rebuilt ``stage_timing`` bench, which finds four trip points a slicer
(divider state and previous decision) on the product's clocks and drives DQ 1 mV beyond the worst of them,
and on the ``offset`` bench with the reach at tap 29 and the step at tap 41 (``signoff sim``, schematic,
2026-12-21). There, the case that stopped the old bench (tap 41, trim −63) has four trip points within
0.2 mV of each other, and every decision of every case took its bit. The figures before are those of the
slicer before these attempts, with its own clock buffer, on the same benches.

.. list-table::
   :header-rows: 1

   * - Figure at ss_0c
     - Before, 1× / 2× wires
     - Attempt 8, 1× / 2× wires
   * - ``margin_ps``
     - none: slicer R took 8 of 8 bits wrongly at tap 29 and −63 / the trip loop found no trip point
     - 55.9 / 54.5 ps
   * - ``decision_margin_ps``
     - none / none
     - 46.3 / 35.3 ps
   * - ``trip_spread_mv``
     - none / none
     - 0.6 / 0.3 mV
   * - ``trim_range_mv`` at tap 29
     - 98.5 / 100.4 mV
     - 133.6 / 113.3 mV
   * - ``trim_step_max_mv`` at tap 41
     - 4.32 / 5.49 mV
     - 5.50 / 5.49 mV
   * - ``trimmed_max_mv`` at tap 41
     - 5.36 / 4.48 mV
     - 3.50 / 5.58 mV

The 2× stage figures of attempt 8 come from the bench's first rebuilt schedule (an opening loop of four tests
from 2 mV), and the 1× figures from the schedule kept (six tests from 4 mV, the combinations in turn). The
slicer before these attempts without its own clock buffer stopped the same way at tap 29 with 1× wires.

