Design failures
===============

Each entry is a failure met while the slice was designed, with its cause and the fix. The first lane was closed
with the bench models in place and the IP blocks brought in as transistors in this order: write path
(``zss_ser4``, ``zss_drv``), strobe path (``zss_dqsrx``, ``zss_dly``), sampler (``zss_slicer``, ``zss_vref``),
then ``zss_div2`` and ``zss_des2``.

Channel
-------

Loss with coupled neighbours
   The first line gave 2.58 dB at 4 GHz on the victim, against 2.51 dB on a single line, because the
   terminated neighbours take part of the victim's energy through the coupling. The DC resistance was lowered
   from 27 Ω to 26 Ω, which gives 2.50 dB on the victim.

Skin branches adding inductance
   Skin-effect branches with corners at 2 GHz added about 0.5 nH of internal inductance, 40 % of the line's L,
   so the line's delay and impedance moved. The corners were moved to 3 and 12 GHz and the share that the
   branches add at 4 GHz was taken out of the main series inductor.

Crosstalk below the plan's estimate
   The plan expected a far-end plateau of about 80 mV on the open victim from one switching neighbour. The
   channel model gives 28 mV at tt (39 mV peak). With a 50 Ω aggressor the lossless limit is Kb times vdd,
   56 mV, and a lossless copy of the model gives 44 mV, so the coupling is as specified and the plan's figure
   was high. The lower crosstalk only adds margin, so nothing was changed.

Write path
----------

Serialiser duty-cycle distortion
   The first serialiser had -5 ps of duty-cycle distortion at tt. The P stacks of the multiplexer were widened
   from 3 to 4 fins, which brings it within ±1.2 ps at every corner on a 1010 pattern.

Bench phases on a 10 ps grid
   The bench wrote PWL times with four significant digits, so every edge after 10 ns snapped to a 10 ps grid and
   ph90 and ph270 showed 6 to 11 ps of false jitter. PWL times are now written to 1 fs, and a unit test holds
   an edge late in a run.

Charge sharing in the multiplexer stacks
   The three-high multiplexer stacks share charge from a stale inner node into the output at each slot edge, which
   gives 8 to 14 ps of pattern jitter at the serialiser. The phase that opens each window was moved to the middle
   of its stack, which took tt from 8.0 to 7.2 ps. The rest remains and costs 0.04 to 0.11 UI of write eye; it
   is carried in the eye budget.

Pre-driver overlap
   Symmetric shared NAND and NOR gates let both output devices conduct for up to 5 ps. Two-fin series pairs
   removed the overlap but moved the far-end duty-cycle distortion at ss_105c to -6.6 ps. The leg NOR's series
   P was made 14 fins and the NAND's series N 8 fins, which gives -3.1 ps with break-before-make kept at every
   corner (2.5 to 11.6 ps).

Lossless line in the driver bench
   A driver bench with an ideal lossless T line stopped with a time step near 1e-24 s at PWL breakpoints, and
   ngspice printed only that the transient was aborted. The driver benches use the RLGC channel model, which
   runs cleanly. The run helper treats an aborted transient as a failed run.
