Double-tail slicer
==================

This page records a double-tail latch that was tried for ``zss_slicer`` beside the StrongARM of the page
"Slicer input pair and trim placement". The StrongARM left more of the evaluation phase at full trim on the
same conditions (26.8 against 21.3 ps at tap 29, ss_0c, 2× wires), so the double-tail latch is not kept, and
the figures below are those of the latch as it was tried. Its integrating stage is a 12-fin slvt NMOS pair on a
28-fin tail clocked by ``sample``, which discharges ``int_data`` and ``int_ref`` from vdd. Its regenerating
stage has a PMOS tail clocked by ``sampleb``, one inverter after ``sample``. Reset devices gated by the
integrating nodes hold both latch outputs low until those nodes have fallen, so the latch starts from their
difference. Each integrating node carries a binary trim bank of its own, and the sign picks the bank whose set
bits are tied to vdd, so the regenerating stage carries no trim load. Inverters with a threshold above vdd/2
isolate the latch outputs from a NAND output latch, which holds the bit through the precharge. The input
select, the own clock buffer with its first inverter as in ``zss_div2``, and the port list are those of the
StrongARM slicer before it.

Every plate of the trim banks has a DC path. A set bit's plate is tied to vdd by a switch sized at about
1.6 fins a fF. A clear bit's plate is tied to vdd by a smaller switch while ``sample`` is low and floats
while the slicer evaluates, in series with its own wire and switch load. Each capacitor is solved for its
step against that load (0.40 fF at ss with 2× wires). The switch sets a bit's weight as much as its
capacitor does, because a switch too small for its capacitor leaves the plate lagging the node.

Deck and figures
----------------

The attempts were judged on a deck of the slicer alone (schematic, ngspice, 2026-12-21), at ss_0c with 2×
wires, Vref at tap 29 (0.3193 V) and tap 41 (0.3826 V). The clock at ``clk`` had 20 ps edges (20 to 80 %)
and a high phase of 109 ps at vdd/2 in a 250 ps period. DQ was driven through 25 Ω with 150 fF and Vref
through 100 Ω with 120 fF. A trip point was found by three rounds of a grid of input levels, each level
tested once after a decision of each sign. The table gives these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - How it was found
   * - Reach
     - The trip point at trim +63 with DQ and Vref moved in opposite directions about the tap (the common
       mode of calibration). Trim 0 trips within 0.1 mV of zero there, and −63 mirrors +63.
   * - Latch time
     - The latest change of ``q`` (crossing vdd/2) after the clock's rising crossing, with DQ 1 mV beyond
       the trip point of either previous decision and the pattern 1100 repeated. At full trim, the input
       pair carries half of the reach's offset on each device (``delvtrand``) so that the trim is cancelled,
       and the trip point is then found with DQ moved alone.
   * - Margin
     - The least time from that change of ``q`` to the falling crossing of ``sample``.
   * - Step
     - The largest change of trip point at codes 0 to 1, 1 to 2 and 31 to 32, at calibration's common mode.

The times are read on the 2 ps grid of the run. ``sample`` fell 132 to 134 ps after the clock's rising
crossing in every run.

Attempts
--------

.. list-table:: Slicer alone, ss_0c, 2× wires, tap 29
   :header-rows: 1

   * - Attempt
     - Change
     - Reach (mV)
     - Latch time, margin at trim 0 (ps)
     - Latch time, margin at ±63 (ps)
   * - 1
     - 6-fin pair, 12-fin tail, 8-fin latch tail, 3-fin latch PMOS, 2-fin reset devices, 60 aF a code, one-fin
       plate switches
     - 44.5
     - 87.7, 43.0
     - 97.3, 33.3
   * - 2
     - as 1 with 150 aF a code, 8-fin pair, 16-fin tail
     - 50.3
     - 85.7, 45.0
     - 97.3, 33.3
   * - 3
     - as 2 with 4-fin reset devices, 4-fin latch tail, 2-fin latch PMOS, 8-fin precharge
     - about 90 (20 mV grid)
     - not run
     - not run
   * - 4
     - as 3 with 190 aF a code
     - 98.8
     - 101.3, 31.3
     - 138.7, −6.0
   * - 5
     - as 4 with 3-fin reset devices, 10-fin latch tail, 3-fin latch PMOS
     - 78.1
     - 89.7, 43.0
     - 113.3, 19.3
   * - 6
     - as 5 with 240 aF a code, 10-fin pair, 24-fin tail
     - 76.3
     - 87.7, 45.0
     - 103.3, 29.3
   * - 7
     - as 6 with plate switches scaled with their capacitors (set 1.6, clear 0.5 fins a fF)
     - 107.4
     - 89.7, 43.0
     - 117.3, 15.3
   * - 8
     - as 7 with 12-fin pair, 28-fin tail, 12-fin latch tail, 10-fin precharge
     - 104.1
     - 87.7, 45.0
     - 111.3, 21.3
   * - 9
     - as 8 with 250 aF a code
     - 105.6
     - 87.7, 45.0
     - 111.3, 21.3
   * - 10
     - as 9 with a 12-fin ``sample`` inverter and bit 0 solved for 200 aF
     - 104.4
     - 87.7, 47.0
     - 113.3, 21.3

In attempts 1 to 6 the top bits of the bank were tied to vdd through one- to three-fin switches, whose
resistance left the plates lagging the node, so the trim acted less, and less again when the latch fired
sooner. Attempt 7 sized the switches with their capacitors and recovered the reach. In attempts 2 to 9 the
trip points of the timing runs were found after decisions on ±150 mV, which left the slicer 2 to 5 mV
apart between the two previous decisions at full trim. Attempt 10 found them after decisions 10 mV either
side of the level tested, as the stage timing bench does with ±1 mV, and the two previous decisions then
agreed within 0.42 mV.

Attempt 10, and attempt 11 below (the slicer kept, which differs from it only in 255 aF a code), gave at
both ends of the range:

.. list-table:: Attempts 10 and 11, slicer alone, ss_0c, 2× wires
   :header-rows: 1

   * - Vref tap
     - Reach (mV)
     - Latch time, margin at trim 0 (ps)
     - Latch time, margin at +63 and −63 (ps)
     - Trip spread over the previous decision (mV)
   * - 29
     - 104.4 (10), 105.5 (11)
     - 87.7, 47.0 (both)
     - 111.3, 23.3 and 113.3, 21.3 (10); 113.3, 21.3 and 113.3, 21.3 (11)
     - 0.42 (both)
   * - 41
     - 135.0 (10), 136.5 (11)
     - 83.7, 51.0 (both)
     - 95.3, 39.3 and 99.3, 35.3 (both)
     - 0.21 (both)

Attempt 9 gave steps of 2.93, 1.81 and 1.65 mV at tap 29 and 3.51, 1.95 and 2.46 mV at tap 41 (codes 0 to 1,
1 to 2 and 31 to 32, ss_0c, 2× wires). The step from code 0 to 1 was the largest, so attempt 10 solves bit 0
for 0.8 of a code's capacitance.

Offset bench
------------

The later attempts ran the ``offset`` bench at ss_0c with 1× wires (``signoff sim signoff/zamstrobeslice.toml
offset --corner ss_0c --at wirex=1``, schematic, 2026-12-21). That bench holds Vref at tap 32 (0.3351 V).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Reach (mV)
     - Largest step (mV)
     - Trimmed offset, worst seed (mV)
   * - 11 (kept)
     - as 10 with 255 aF a code (bit 0 at 204 aF)
     - 127.73
     - 4.32 (code −1 to 0)
     - 3.50
   * - 12
     - as 11 with 260 aF a code, capacitors solved against 0.34 fF, set switches rounded up
       (1, 2, 3, 4, 8 and 14 fins)
     - stopped: the offset fell from 91.78 to 89.47 mV from code 31 to 32
     - 6.67 (code 1 to 2)
     -
   * - 13
     - as 12 with one set switch fin for each 0.39 fF (1, 2, 3, 6, 11 and 22 fins)
     - 131.64
     - 6.67 (code 1 to 2)
     - 3.50

Attempt 11 trims every seed to within 3.50 mV (untrimmed sigma 27.36 mV, worst seed 70.0 mV, no calibration
failure). Its added offsets were +3.93, +6.69, +88.66, +89.47 and +127.73 mV at codes 1, 2, 31, 32 and 63,
and −4.32, −7.08, −89.83, −90.64 and −129.30 mV at the negative codes. The step from code 31 to 32 is
0.81 mV, because at 1× wires the plates' load is smaller than the 0.40 fF that the capacitors are solved
against, which raises the low bits against bit 5. At ff, where the capacitors are 0.8 of their value, this
may reach a step backwards, which was not run.

Status
------

The best double-tail latch is attempt 11. Against the targets that its rows need, with the figures above:

.. list-table::
   :header-rows: 1

   * - Target
     - Attempt 11
     - Status
   * - Decision margin ≥ 25 ps at ss_0c, 2× wires, taps 29 and 41, trims 0 and ±63
     - 21.3 ps at tap 29 and ±63, 35.3 ps at tap 41, 47.0 ps at trim 0 (slicer alone)
     - missed by 3.7 ps at tap 29 with full trim; the row's 20 ps holds on this deck
   * - Reach ≥ 105 mV at tap 29, ss_0c
     - 105.5 mV with 2× wires (slicer alone); 127.73 mV at tap 32 with 1× wires (offset bench)
     - met with 2× wires; 1× at tap 29 not run
   * - Step ≤ 5 mV at the high end, every corner
     - 5.34 mV (code 0 to 1; 3.00 and 2.41 mV at 1 to 2 and 31 to 32) at ss_105c, tap 41, 1× wires, positive
       codes (slicer alone, reach 187.8 mV there); 4.32 mV at ss_0c, tap 32, 1× wires (offset bench)
     - missed by 0.34 mV at ss_105c (the row's 6 mV holds); ff_105c was not run
   * - Trip spread over the previous decision ≤ 0.5 mV
     - 0.42 mV (slicer alone, 0.2 mV grid)
     - met at ss_0c, 2× wires; other corners not run
   * - Every seed trimmed to within 12 mV
     - 3.50 mV (offset bench, ss_0c, 1× wires)
     - met

The largest step is still the one from code 0 to 1, although bit 0 is solved for 0.8 of a code, because
at 1× wires the plates' smaller load raises bit 0's weight. A smaller bit 0 would lower it.

The full-trim decision at the low end is where the design runs short. The trim reaches 105 mV at 0.32 V only
when the bank side carries several times the capacitance of the other, so with the trim cancelled that side
integrates much more slowly than at trim 0 (113 ps against 88 ps to the output latch's change). The
regenerating stage no longer carries the bank, which is why the design decides with 21 ps left where the
StrongARM slicer did not decide, but the integrating stage's time at full trim is set by the pair's current
into the bank.

These runs were not made, because the design was not kept: the ``stage_timing`` bench at ss_0c, the ``offset`` bench at
ss_0c with 2× wires and at ss_105c and ff_105c, the steps at ff_105c and of the negative codes at ss_105c,
and the decision at ss_105c with 2× wires and at ff_0c, ff_105c
and tt with 1× wires.
