Design review
=============

The plan was reviewed by reading, before any design work, against the specification and its locked limits. The
table keeps each fault that was shown with a concrete case, the fix taken into the plan, and the run or test that
covers it. A case whose part is not built yet names that part, and its row is listed in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A delay line of coarse stages with a fine span larger than a coarse step (3+4 bit split, 18.3 ps coarse
       step and 22 ps fine span at ff) steps back by 3.7 ps at seven carries.
     - Blocks rows
     - Every code adds one identical unit load, so the line cannot step back at a carry.
     - ``delayline`` bench over all 256 codes at five corners, with and without doubled wire loads.
       ``tests/test_measure.py`` plants a backward step in a code table.
   * - F2
     - A 1.2 UI range cannot hold a whole 0.65 UI passing window for 45 % of skew phases, so training centres
       on a clipped window, 14 to 20 ps off the eye centre.
     - Degrades margin
     - Range of at least 1.8 UI at ff.
     - ``delayline`` bench (range). Training with the skew swept is pending with the logic and model.
   * - F3
     - With "sign unchanged at the end code" as the failure test, every successful calibration sets
       ``cal_fail`` (+10 mV offset, 4 mV LSB ends at -8 mV with the output still 1).
     - Blocks rows
     - ``cal_fail`` only when the sign does not change even at full-scale magnitude.
     - Pending with ``zss_ofscal`` and its logic bench.
   * - F4
     - One divided clock for both 1:2 stages leaves slicer R's stage 1 ps of hold margin at ff_0c.
     - Blocks rows
     - The divider gives a second pair from its master latch, and each stage samples half a strobe period after
       its own slicer decides.
     - ``stage_timing`` bench at every corner (margins on both sides), and the read lane.
   * - F5
     - Deskew trials judged through an untrained word register split the passing window and land 33 ps off
       centre.
     - Degrades margin
     - A per-bit checker in the strobe domain judges trials, and the capture phase is trained last.
     - Pending with ``zss_train`` and the cocotb training run.
   * - F6
     - A read model that knows only the code table, not the insertion delay and aperture, samples 45 to 50 ps
       early at ss.
     - Blocks rows
     - Absolute RDQS-pad-to-sampling-instant delay per code, and DQ-pad-to-slicer delay, from the transistors
       at the same corner.
     - The lane measures the absolute strobe delay at five codes before it centres the strobe. The DQ step
       sweep against the model is pending with the model.
   * - F7
     - A strobe parked between bursts sets ``strobe_timeout`` during writes, and calibration at power-up has no
       slicer clock.
     - Degrades margin
     - The time-out runs only while a read, training read or calibration waits, and calibration clocks the
       slicers from the local clock through ``zss_dqsrx``.
     - ``zss_dqsrx`` has the ``cal`` and ``lclk`` ports. The logic cases are pending with the logic.
   * - F8
     - A 5-bit trim needs a 1.24:1 window of step sizes over corners while I/gm alone moves 1.38:1, so the first
       step at ff_105c is 12 to 17 mV.
     - Degrades margin
     - Sign and 6-bit magnitude, thermometer-weighted, input pair with I/gm of at least 0.1 V at ss_0c.
     - Pending with the ``offset`` bench.
   * - F9
     - Neighbours' waves reflected at their open far ends couple backward and double at the victim's open far
       end, about 16 % of swing.
     - Degrades margin
     - Crosstalk budget of 16 %, neighbours driven into open 150 fF ends, write eye run with one neighbour
       aligned and one shifted by 0.5 UI.
     - ``crosstalk`` bench (far-end plateau), and the write lane's neighbours.
   * - F10
     - Legs sized at tt spread to 62 to 67 Ω at ss, so the source reflection costs 74 to 95 mV of the eye.
     - Degrades margin
     - Legs sized for 50 Ω at ss_0c with all eight on, and the lane uses the leg count nearest 50 Ω at each
       corner.
     - The lane's driver-alone run at every corner (resistance at 20, 50 and 80 % of swing).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Word alignment is trained before the capture phase. If phase 0 loads the aligned word 20 ps before the
       word-clock edge, phases 1 to 3 load one to three 2 GHz cycles later, after newer bits have replaced bits
       0 to 3, so the user's words arrive shifted by 4p bits.
     - Blocks rows
     - ``zss_rd4to16`` keeps 28 bits of history in the strobe domain, so phase p loads p cycles later from taps
       4p bits older and the word is unchanged.
     - Pending with the logic: the read case at four strobe-to-word-clock offsets.
   * - R2
     - A coarse deskew sweep 48 ps apart at ss can step over a 38 ps failing gap between two passing windows;
       the fine search then centres on the data transition.
     - Blocks rows
     - Sweep every fourth code (at most 16 ps at ss) and refine both edges of one window, about 70 trials and
       1,250 word clocks.
     - Pending with ``zss_train``: training with the skew swept over 1 UI.
   * - R3
     - With no postamble, the last word of a read never reaches the word register, because every stage up to
       it is clocked by the strobe.
     - Blocks rows
     - The memory die keeps RDQS toggling for 12 strobe cycles after the last bit.
     - The bench memory die states the postamble. The single-word read case is pending with the logic.
   * - R4
     - Nothing sets the launch edge of the nibble given to the serialiser, so an RTL clocked from ph0 changes d0
       in the middle of its own window.
     - Blocks rows
     - The RTL launches the nibble from the rising edge of ph180, and the serialiser's setup and hold window
       becomes an output constraint of the flow.
     - The write lane launches the nibble 100 ps after ph180. The flow constraint is pending with the flow.
   * - R5
     - WDQS leaves edge-aligned with DQ and no write check samples with it, so a skewed or missing WDQS would go
       unseen.
     - Blocks rows
     - The memory die samples DQ 0.5 UI after each WDQS crossing, through a fixed delay of its own.
     - The write lane takes its sampling instants from the received WDQS_t/c crossings plus that delay.
   * - R6
     - The trim corrects an offset proportional to I/gm, which moves with the common mode; a Vref 60 mV above the
       calibration point leaves about 18 mV.
     - Degrades margin
     - A Vref write clears a calibration-valid flag, and calibration must run again before the next read or
       training.
     - Pending with ``zss_regs`` and ``zss_ofscal``.

Review of a change to the plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The plan's thermometer line needs a decoder of about 900 devices, which the lane cannot afford in a long
       transient. Switched groups instead fail at the 127 to 128 carry, because every switch net carries the
       same fixed wire load whatever the group's weight, so 31 more switch nets leave than join.
     - Blocks rows
     - Unit varactors with no private net. Bits 4 to 7 spread 2^k/16 units over each of 16 identical stages, and
       bits 0 to 3 put single units on separate stages of the same kind, so a code step adds one unit and a
       carry moves units only between stages of one kind. The line has 137 devices.
     - ``delayline`` bench on the codes around every carry at five corners and both wire loads; the sweep of
       all 256 codes is ``make delayline-full``.
