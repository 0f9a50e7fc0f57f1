Trim residual at the bank's carries
===================================

The row ``sampler_offset_trimmed`` holds the worst offset of the fixed-seed mismatch run after the logic's own
calibration at 12 mV, and the plan at 6 mV. The design review (Z3) asks that the residual stay within half the
largest trim step plus 0.5 mV, and that the ``offset`` run print each slicer's code and its offsets at the codes
on both sides. The bench of d824c90 leaves 6.39 mV at ff_105c, where the largest step that ``sampler_trim_step``
measures (codes 0 to 2 and the carry from 31 to 32) is 4.32 mV.

Every figure below is schematic, from ``signoff sim -j 1 signoff/zamstrobeslice.toml offset --corner CORNER``
on 2026-12-22. The corner's run with ``wirex=2`` comes with each command.

Cause
-----

The calibration runs on a table of each slicer's offset against its trim, and the table followed the curve of
the slicer without mismatch through its trip points at codes 0, 1, 2, 16, 31, 32 and 63. Between codes 2 and 16
the curve had no point, so it spread the 60 mV between them evenly, about 4.3 mV a code. The bank's real steps
are larger at its carries. With the codes of every carry added to the slicer without mismatch (commit 7937b47), the steps at
the high end of the Vref range are:

.. list-table::
   :header-rows: 1

   * - Carry
     - ff_105c (mV)
     - ff_105c, 2× wires (mV)
     - ss_0c (mV)
     - ss_0c, 2× wires (mV)
   * - +1 to +2
     - 3.93
     - 3.15
     - 3.54
     - 2.76
   * - +3 to +4
     - 5.49
     - 5.10
     - 5.49
     - 5.10
   * - +7 to +8
     - 7.45
     - 8.23
     - 7.45
     - 8.23
   * - +15 to +16
     - 8.62
     - 10.57
     - 7.45
     - 10.18
   * - +31 to +32
     - 4.32
     - 7.84
     - 1.20
     - 5.49
   * - −15 to −16
     - 8.23
     - 10.57
     - 7.84
     - 10.57

The 6.39 mV came from seed 13, slicer F, in the run of d824c90 at ff_105c. Its untrimmed offset was −34 mV.
The first calibration chose +8, where the slicer measured +2.24 mV. The second table, scaled through that point,
put −2.89 mV at +7, so the second calibration chose +7, where the slicer measured −6.39 mV. The slicer's own step
from +7 to +8 is 8.63 mV. So the residual did not come from counts that end a code off, but from a table that
missed the step at the carry from 7 to 8.

The counts were checked on the bench's own tables in Icarus. Seed 13, slicer R at ss_0c has −0.57 mV at +9 and
+2.31 mV at +10, and the bench's calibration ended on +10. Its final table, copied onto all 36 slicers, ended on
+9 in 71 of 72 calibrations (calibration seeds 31 and 5). The search weighs the codes beside its result by counts
of 64 decisions with 3 mV rms of noise, so a code off now and then is the noise, not the counts' timing.

Bench change
------------

The ``offset`` bench now times each slicer on its transistors at the code that a calibration ended on and at
both codes beside it, which the search's last comparison weighs. The table then passes through every offset
measured so far, and the logic calibrates again. The bench stops when a calibration ends where all three codes
have been measured, or after four calibrations. Each slicer's line gives its trims in turn, its residual and its
offsets one code below and above. ``NEARER_BESIDE`` marks a slicer with a code beside it nearer zero by more
than 1 mV, twice the loops' resolution. The bench also prints ``trim_carry_step_max_mv`` (the slicer without
mismatch, all carries) and ``trimmed_step_max_mv`` (the largest step beside a final code of the mismatched
slicers), which no row holds.

Outcome
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Trimmed, worst (mV)
     - Largest step beside a final code (mV)
     - Calibrations
     - Nearer code beside
   * - d824c90, ff_105c (before)
     - 6.39
     - not measured
     - 2
     - not measured
   * - 7937b47, ff_105c
     - 3.25
     - 8.45
     - 3
     - 0
   * - 7937b47, ff_105c, 2× wires
     - 3.19
     - 9.57
     - 3
     - 1
   * - 41679c9, ss_0c
     - 3.51
     - 7.83
     - 3
     - 1
   * - 41679c9, ss_0c, 2× wires
     - 3.78
     - 10.23
     - 4
     - 0

The same four runs of 17e85d2 and of 505ee95 gave the same figures. Every run meets the plan's 6 mV. Each
run's worst residual lies within half the bank's largest step (``trim_carry_step_max_mv``) plus 0.5 mV. Except
at ff_105c with 2× wires, it does not lie within half the step that ``sampler_trim_step`` measures plus 0.5 mV
(4.32 mV at ff_105c gives 2.66 mV), because the worst residuals sit beside the larger carries.
Slicer by slicer, each residual lies within half the larger step beside it plus 0.5 mV, except seed 17, slicer F
at ff_105c with 2× wires, which the noise left on +1.95 mV beside −0.43 mV.

The steps at the carries from 7 to 8 and from 15 to 16 are above 6 mV at both corners, with 1× and 2× wires.
The row ``sampler_trim_step`` does not see them, because it measures codes 0 to 2 and 31 to 32 only. The weights
of bits 3 and 4 against bits 0 to 2 set those steps, and they are in ``zss_slicer``, which this attempt did not
change.
