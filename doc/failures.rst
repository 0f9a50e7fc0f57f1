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
