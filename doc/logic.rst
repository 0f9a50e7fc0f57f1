Logic of the byte
=================

``zss_byte`` is the logic of one byte of the slice: eight DQ lanes and the DBI lane. It takes 16-bit words at
500 MHz on ``wclk`` and sends each lane's word as four nibbles on ``ph180`` to the lane's ``zss_ser4``. On the read
side each lane gathers the four bits of its 1:2 stages on its own divided strobe ``rclk[i]``, and the nine lane
words cross into ``wclk`` through one word register at a trained capture phase. The same logic calibrates the
offsets of all 18 slicers, trains the strobe delay code of every lane, aligns the words and picks the capture
phase. On the write side it calibrates the driver's pull-up and pull-down codes against the ZQ resistor and
trims the serialisers' duty against the WDQS duty detector. Every sequence runs from a register write, and every
code it finds can be read and written over APB.

The RTL is in ``rtl/``, one module a file, and reads in Icarus (``-g2012``) and in Yosys through ``read_slang``.
What runs in a lane's strobe domain is built once a lane. What runs in the word clock and decides codes is one
engine for the byte, which keeps each lane's state in a register file indexed by lane and updates one lane a
clock. A lane's trial or count lasts 10 to 20 word clocks, so the lanes still run in parallel.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Module
     - Instances
     - Function
   * - ``zss_byte``
     - 1
     - The top: read and write paths, time-out, strobe idle, per-lane code multiplexers
   * - ``zss_regs``
     - 1
     - APB registers
   * - ``zss_train``
     - 1
     - Sequencer of calibration, recalibration after a Vref write, training and re-centring, with the
       time-out abort
   * - ``zss_search``
     - 1
     - Search engine: coarse sweep, fine edges, placement and re-centring of every lane
   * - ``zss_align``
     - 1
     - Word alignment and capture phase with one comparator bank serving one lane a clock
   * - ``zss_calib``
     - 1
     - Calibration engine: successive approximation of the slicer trims of every lane or of the lanes
       requested
   * - ``zss_wcal``
     - 1
     - ZQ calibration and duty trim: the comparators' synchronisers and trims, one decision counter, the
       searches and the duty pick
   * - ``zss_trial``
     - 9
     - PRBS7 checker of a lane in its strobe domain, for deskew trials and the PRBS7 check of read words
   * - ``zss_calcount``
     - 9
     - Decision counters of a lane's two slicers in its strobe domain (instance ``lane[i].ofscal``)
   * - ``zss_toggle_sync``
     - 36
     - Toggle synchroniser, two flops and an edge detector, for every request and answer of the trial checkers
       and the calibration counters
   * - ``zss_wr16to4``, ``zss_rd4to16``, ``zss_capture``, ``zss_dbi``, ``zss_prbs7``
     - 
     - The datapath, one instance a lane where it is per lane

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Dir
     - Bits
     - Use
   * - ``wclk``
     - in
     - 1
     - Word clock, 500 MHz. APB and the controller ports are on it.
   * - ``ph180``
     - in
     - 1
     - 2 GHz write phase from the same PLL; a ``wclk`` rising edge coincides with a ``ph180`` rising edge.
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low. Every output is known while it is low and after it.
   * - ``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata``
     - in
     - 1, 1, 1, 8, 32
     - APB requester side. ``pclk`` is ``wclk``.
   * - ``prdata``, ``pready``, ``pslverr``
     - out
     - 32, 1, 1
     - APB completer side. ``pready`` is always high. ``pslverr`` is set for an unmapped or misaligned address.
   * - ``wr_data``, ``wr_valid``
     - in
     - 128, 1
     - Write word, lane-major (``wr_data[16*lane + beat]``, beat 0 first on the line).
   * - ``rd_req``
     - in
     - 1
     - The controller's read command, one word a cycle. It is passed to the memory as ``mem_rd``.
   * - ``rd_data``, ``rd_valid``
     - out
     - 128, 1
     - Read word, lane-major, DBI removed.
   * - ``mem_rd``
     - out
     - 1
     - Read command to the memory, ``rd_req`` one cycle later.
   * - ``mem_train_rd``
     - out
     - 1
     - Training read to the memory. While it is high the memory sends PRBS7 on every lane, from its seed at the
       start of the burst.
   * - ``wr_nibble``
     - out
     - 36
     - Four bits a lane to ``zss_ser4`` ``d0`` to ``d3``, changing on ``ph180``.
   * - ``drv_up``, ``drv_down``
     - out
     - 7, 7
     - Pull-up and pull-down codes of every driver of the byte, in eighths of a leg (0 to 71). Bits 6 to 3 are
       the whole legs (0 to 8), which the driver decodes to a thermometer, and bits 2, 1 and 0 switch the 1/2,
       1/4 and 1/8 legs. Reset 48 (six legs).
   * - ``drv_oe``
     - out
     - 1
     - Driver output enable, high while written words leave, or when ``oe_force`` is set.
   * - ``wdqs_run``
     - out
     - 1
     - WDQS serialisers send 1010 and their drivers are on. High with ``drv_oe`` and with ``dcdet_en``.
   * - ``zq_en``
     - out
     - 1
     - ZQ replicas, divider and comparator on.
   * - ``zq_cal``
     - out
     - 1
     - ZQ comparator input tied to its reference, for its offset trim.
   * - ``zq_sel``
     - out
     - 1
     - 0: pull-up replica against the ZQ resistor. 1: pull-down replica against a pull-up replica.
   * - ``zq_up``, ``zq_down``
     - out
     - 7, 7
     - Replica codes, coded as ``drv_up`` and ``drv_down``.
   * - ``zq_trim``
     - out
     - 7
     - ZQ comparator trim, coded as the slicer trims.
   * - ``zq_cmp``
     - in
     - 1
     - ZQ comparator output, asynchronous (it decides on ``lclk``). Two flops on ``wclk`` take it.
   * - ``duty_code``
     - out
     - 5
     - Duty trim of the byte's serialisers: bit 4 is the negative sign, bits 3 to 0 the magnitude (-15 to
       15). A positive code lengthens the odd UIs. Reset 0.
   * - ``dcdet_en``, ``dcdet_swap``
     - out
     - 1, 1
     - Duty detector on, and its inputs swapped.
   * - ``dcdet_cal``
     - out
     - 1
     - Duty detector's comparator inputs tied together, for its offset trim.
   * - ``dcdet_trim``
     - out
     - 7
     - Duty detector's comparator trim, coded as ``zq_trim``.
   * - ``dcdet_q``
     - in
     - 1
     - Duty detector output, asynchronous (it decides on ``lclk``). Two flops on ``wclk`` take it.
   * - ``dly_code``
     - out
     - 72
     - Strobe delay code of each lane, 8 bits.
   * - ``trim_rise``, ``trim_fall``
     - out
     - 63, 63
     - Trim of each lane's two slicers, 7 bits: bit 6 is the negative sign, bits 5 to 0 the magnitude.
   * - ``vref_code``
     - out
     - 54
     - Vref tap of each lane, 6 bits.
   * - ``cal``
     - out
     - 1
     - Strobe receiver on ``lclk`` and every slicer input tied to its Vref.
   * - ``div_rst``
     - out
     - 1
     - Divider reset, high while no burst can be on the strobe.
   * - ``rclk``
     - in
     - 9
     - Each lane's read clock: ``zss_rdpath``'s ``rclk`` output, the divider's master output buffered in
       ``zss_div2``, which moves on the falling edge of the delayed strobe.
   * - ``rd_q``
     - in
     - 36
     - Four bits a lane from the 1:2 stages, ``q0`` earliest; ``q0`` and ``q2`` from slicer R, ``q1`` and
       ``q3`` from slicer F. Each bit goes into a register of its own on the rising ``rclk`` edge before any
       logic, because ``q3`` changes less than 70 ps ahead of that edge. The 4:16 gather and the calibration
       counters both take the bits from that register.

Registers
---------

Addresses are byte addresses of 32-bit registers. Bits not listed read as 0.

.. list-table::
   :header-rows: 1
   :widths: 12 14 10 64

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CONTROL
     - rw
     - [0] DBI enable, [1] ``oe_force``, [2] PRBS7 on every written DQ lane, [3] PRBS7 check of read words,
       paused while a sequence runs
   * - 0x04
     - COMMAND
     - w
     - [0] start calibration, [1] start training (calibration first), [2] start re-centring, [3] clear flags,
       [4] clear PRBS error counts, [5] start ZQ calibration, [6] start duty trim
   * - 0x08
     - STATUS
     - r
     - [0] ``cal_busy``, [1] ``train_busy``, [2] ``cal_due``, [3] ``read_during_cal``, [4] ``strobe_timeout``,
       [5] ``train_done``, [6] ``train_fail``, [7] any ``cal_fail``, [8] ``zq_busy``, [9] ``zq_fail``,
       [10] ``duty_busy``, [11] ``duty_fail``
   * - 0x0C
     - CAL_FAIL
     - r
     - [2i] slicer R of lane i, [2i+1] slicer F of lane i, from the lane's last calibration
   * - 0x10
     - DRIVE
     - rw
     - [6:0] pull-up code and [14:8] pull-down code of the drivers, reset 48 each; [22:16] ZQ comparator trim,
       read only
   * - 0x14
     - TIMEOUT
     - rw
     - [7:0] word clocks without strobe progress before ``strobe_timeout``, reset 64
   * - 0x18
     - UI_CODES
     - rw
     - [8:0] delay codes in one UI, reset 0, at which training finds the UI itself (section "Training").
       Leave it at 0.
   * - 0x1C
     - ALIGN
     - rw
     - [3:0] the memory's read latency in word clocks, reset 2; [11:8] word latency and [13:12] capture
       phase, both written by training
   * - 0x20
     - CLOCKS
     - r
     - [15:0] word clocks of the last training, from the start of calibration; [31:16] of the last re-centring
   * - 0x24
     - LANE_FAIL
     - r
     - [8:0] lanes that failed the last training or re-centring
   * - 0x28
     - DUTY
     - rw
     - [4:0] duty code, reset 0; read only: [13:8] lowest code of the straight search and [21:16] of the swapped
       search, 6-bit two's complement, and [30:24] the detector's comparator trim, from the last duty trim
   * - 0x40 + 4i
     - LANE\ *i*
     - rw
     - [7:0] delay code, [11:8] slip, [17:12] Vref code (reset 32), for lane i from 0 to 8. A write that
       changes the Vref code requests the lane's recalibration.
   * - 0x80 + 4i
     - TRIM\ *i*
     - rw
     - [6:0] trim of slicer R, [14:8] trim of slicer F; [23:16] trained window width in codes, read only
   * - 0xC0 + 4i
     - PRBS\ *i*
     - r
     - [7:0] PRBS7 errors of lane i since lock, saturating at 255

Training writes the delay codes, slips, word latency, capture phase and window widths only when it completes, and
calibration writes the trims only when all of its slicers finish. ZQ calibration and the duty trim write their
codes only when they succeed. A sequence hands its codes to the registers in
the clock in which it stops driving them, so the slicers, the delay lines and the read path never see the old
values between the two. A sequence that times out leaves every code as it was.

Calibration
-----------

With ``cal`` high the strobe receiver passes the local 2 GHz clock, so each lane's ``rclk`` runs at 1 GHz and each
slicer decides twice a ``rclk`` period with its input tied to its Vref. Each lane's ``zss_calcount`` counts the
ones of both slicers in its strobe domain after two settling periods and signals the end of the count through
a two-flop toggle synchroniser. It counts the bits that ``zss_rd4to16`` has taken into its input register, so
the paths from the flops of the strobe domain into the counts can have two strobe periods in the constraints
while every ``rd_q`` port keeps one. The counts hold still from that toggle until the lane's next request.

The calibration engine ``zss_calib`` holds the state of every slicer in a register file: sign, magnitude, the
best count of the final step and the fail bit, and the lane's step. It visits one lane a clock, the lowest lane
with a finished count, takes the majority of each of its two counts, updates both slicers of that lane, and
requests the lane's next count in the same clock. It sets the sign from the decision at zero trim and then tries
the magnitude bits from 5 to 0, keeping a bit while the decision keeps its first value. The sign and bits 5 to 2
take 16 decisions. Bits 1 and 0 are decided where the remaining offset is within a few steps of zero, and the
slicer's noise (3 mV rms in the model) is about one step there, so they take 64 decisions. A wrong majority still
leaves the code one step off now and then, so the codes one above the result, at it and one below it are counted
again on 64 decisions, and the slicer keeps the code whose count of ones lies nearest 32. ``cal_fail`` is set only
when the decision keeps its value even at full-scale magnitude (63), and the code then stays at full scale. The
slicers take the engine's trims while it runs, and the trim registers take them in the clock in which the engine
stops. A calibration of every lane takes about 190 word clocks.

Recalibration
-------------

The trim's offset changes with the slicer's common mode, so a trim found at one Vref tap does not hold at
another (a trim of 60 mV at tap 32 is about 48 mV off at tap 63 at ss_0c). A write that changes a lane's Vref
code therefore sets the lane's own recalibration request and ``cal_due``. The sequencer starts a calibration of
the requested lanes in the next idle gap and clears their requests as it starts. The other lanes' slicers keep
their trims. An idle gap is a clock in which no sequence runs, the strobe is parked (``div_rst`` high), no read
is on its way and the PRBS check is off. The recalibration holds the byte's strobe receiver on ``lclk``, so a
read before it ends is lost on all nine lanes and sets ``read_during_cal``. Reads never wait on ``cal_due``. A
recalibration of one lane takes about 170 word clocks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Lane's request
     - Effect
   * - A write changes the lane's Vref code
     - set
     - ``cal_due`` set
   * - A calibration of the lane starts (recalibration, COMMAND[0] or [1])
     - cleared
     - The lane's slicers take the engine's trims
   * - The calibration ends with no slicer of the byte flagged and no request left
     -
     - ``cal_due`` cleared
   * - The calibration fails
     -
     - ``cal_due`` and the lane's CAL_FAIL bits stay set, and the lane is not tried again
   * - A write changes the lane's Vref code during its recalibration
     - set
     - The recalibration stops, the lane keeps its old trims, and the next idle gap recalibrates it
   * - A write changes the lane's Vref code while another sequence runs
     - set
     - The sequence goes on, and the lane is recalibrated in the first idle gap after it
   * - A command arrives during a recalibration
     -
     - The command waits and starts when the recalibration ends

A failed recalibration is tried once, not in every idle gap, because each try costs a read burst on every lane.
You can see it in ``cal_due`` and CAL_FAIL and start a calibration yourself. When a recalibration stops on a Vref
write, the receiver keeps ``lclk`` for another 25 word clocks until every count under way has answered, because
a count stops with the clock and would otherwise answer the next calibration.

Training
--------

Training runs the calibration first, then the steps below with ``mem_train_rd`` high. A trial sets a lane's
code, restarts the lane's PRBS7 checker (``zss_trial``) in its own strobe domain four ``rclk`` periods later,
and passes when 36 ``rclk`` periods (one PRBS7 period after relock) show no error. The pass bit crosses to
``wclk`` with a toggle through two flops, and that toggle is also the proof that the strobe runs. A trial costs
about 15 word clocks.

The PRBS check of read words (CONTROL[3]) is paused while any sequence runs, so every training read restarts the
memory's PRBS7 from its seed whatever the check mode is. When the sequence ends, the check waits for the
restarted stream to reach the word register, relocks and counts from zero.

The search engine ``zss_search`` keeps each lane's mode, code, two coarse marks or edges, the interval under
halving and a few flags in its register file. The interval is at most four codes wide, so it is kept as its upper
end and a 3-bit width, and re-centring keeps its flags in bits that only the coarse sweep uses. It takes the lowest
lane whose trial has ended (or that is ready to be placed) in one clock, copies the lane's entry, its trial result
and its present code and width into a stage register in the next, and steps the lane from that copy in the third,
where it also toggles the lane's trial request. The copy keeps the read of the register file and the arithmetic of
a step in separate clocks; without it the path from the lane number through both back into the register file missed
setup at the slow corner. A lane is not taken again while it is being read or stepped, but the engine takes, reads
and steps three different lanes at once, so every lane runs its own trials and no lane waits for another. The
middle of an interval or of a re-centring step is found by moving the code by half the width, without a full adder,
and one adder gives every code that lies a quarter window from the present code or half the trained width from an
edge.

1. Coarse sweep. Every lane tests every fourth code from 0. Code 0 is tried twice and its first result dropped,
   because the first trial of a training read can still hold bits from before the burst reached the lane. The
   sweep stops once a failing code, a passing window and a failing code show a whole window. Otherwise it runs to
   code 252, so that a lane whose sweep holds two gaps measures the UI as the codes between them. Where
   ``UI_CODES`` is written, the sweep also stops half a UI beyond the first gap.
2. Fine edges. Two trials on each of the two edges find them code by code.
3. Placement. A whole window puts the code at its centre. Otherwise the code goes half a UI above the centre of
   the gap, or below it where that lies beyond code 255. The UI is ``UI_CODES`` where it is written, else the one
   measured on the lowest lane whose sweep held two gaps, else 146 codes (parameter ``NOMINAL_UI_CODES`` of
   ``zss_search``). The window width kept for re-centring is the whole window's width, or one UI less the gap.
4. Word alignment. The burst is stopped and restarted from the PRBS seed, so the words have a known start.
   The alignment engine ``zss_align`` looks at one lane a word clock, in turn, so each lane is seen every nine
   word clocks. It compares the lane's word with the expected PRBS words of the last seven word clocks from
   ``read latency + 3``: the word's first seven bits are a PRBS7 state that must be one of theirs, and its
   other nine bits must follow from them. A lane that matches at the same latency on two visits keeps its
   slip. Any other look moves the lane to its next slip, which reaches the word register before the next
   visit. A wrong slip cannot match, because it would need a latency seven or more word clocks away.
5. Capture phase. Each phase from 0 to 3 is tried with the slips found. After the phase has settled, the engine
   looks at every lane twice, and the phase passes when every lane finds its word both times at lane 0's
   latency. The chosen phase is in the middle of the passing phases, or, when all four pass, two phases after
   the step in latency, so that the lane words change far from the ``wclk`` edge.

A measured UI spans the codes between the centres of one lane's two gaps, so placement from it follows the
line's own step over that UI. No lane measures it where every lane's first gap lies above the lowest (range - 1)
UI of the codes, which happens in a byte routed to match, whose lanes share one skew, at every corner whose
range is under two UI. The nominal 146 codes is the UI at tt and lies within 14 codes of the UI at ss_0c, ff_0c
and ff_105c, so it moves the trained point by at most 7 codes there. The ``model`` bench trains such a byte at
every corner (rows ``training_matched_failures``, ``training_matched_clocks`` and ``read_margin_matched``).

Re-centring
-----------

Re-centring corrects the drift of the strobe's insertion delay with temperature without a full training. It
starts a quarter of the trained window inside each side of the present code, so a drift of up to a quarter
window (about 28 ps) still starts in the same window. It steps by four codes outward while trials pass, or
inward while they fail, then finds the edge code by code. With both edges found the code goes to their centre.
Where one edge has left the code range, the code goes half the trained width from the edge that was found. A
lane that finds neither edge keeps its code and is flagged in LANE_FAIL. After a 25 ps move at ss_0c re-centring
takes 371 word clocks (case ``recentring``).

ZQ calibration
--------------

``zss_zq`` holds replicas of the driver's pull-up and pull-down at 1/8 width, a divider to VDD/2 and a
comparator with the slicer's trim. COMMAND[5] starts the calibration, which takes every decision as the
majority of 16 synchronised comparator samples, after the code under test has settled for 4 word clocks
(parameters ``WINDOW`` and ``ZQ_SETTLE`` of ``zss_wcal``). It runs three searches:

1. Comparator trim, with ``zq_en`` and ``zq_cal`` high. The first decision waits 64 word clocks
   (``START_SETTLE``), because the block's VDD/2 divider settles with a 10 ns time constant after ``zq_en``
   rises. The sign comes from the decision at zero trim and the
   magnitude bits 5 to 0 by successive approximation, as in the slicer calibration. A decision of 1 means a
   positive offset, so the trim is set negative. Bits 1 and 0 are decided within a few steps of the trip point,
   where the comparator's noise is about a step, so they take 64 samples (``FINE_WINDOW``). A wrong majority
   there still leaves the result a step off now and then, so the code above the result and then the result are
   counted on 64 samples each, and the trim keeps the code whose count lies nearer half. The two counts go into
   one sum: with a negative trim a sum above 64 keeps the code above, and with a positive trim a sum below 64.
2. Pull-up, with ``zq_sel`` low. The pull-up replica drives the ZQ pad against the 400 ohm resistor. Its code
   rises a whole leg at a time from 0 until the decision is 1 (pad above VDD/2), then an eighth at a time from
   the last whole leg under that code. The result is the lowest code whose decision is 1, always approached from
   the weaker side.
3. Pull-down, with ``zq_sel`` high and ``zq_up`` held at the pull-up result. The pull-down replica is searched
   in the same way against the calibrated pull-up replica, and the result is the lowest code whose decision is
   0 (node below VDD/2).

DRIVE takes both codes, and so do ``drv_up`` and ``drv_down``, in the clock in which the sequence stops. A
search that reaches code 71 without a flip, or a comparator whose decision keeps its sign at full-scale trim,
ends the calibration at once with ``zq_fail`` set and the driver codes unchanged. The comparator trim found
stays on ``zq_trim`` and in DRIVE[22:16]. The trim takes one count of 80 word clocks, 4 of 20 and 4 of 68
(432 word clocks), and each search at most 17 counts of 20, so a calibration lasts at most 1113 word clocks. In
the logic bench it took 941 word clocks from the command to idle at tt and 841 at ff_0c.

Duty trim
---------

The duty detector ``zss_dcdet`` filters WDQS_t and WDQS_c at the pads and compares the two. Its filter is slow
(two poles of about 10 ns, or one of 40 ns or more), so every code settles for 64 word clocks before its 16
samples are counted (parameter ``DUTY_SETTLE``). COMMAND[6] starts the trim. ``dcdet_en`` and ``wdqs_run`` are
high while it runs, so WDQS toggles even with nothing written.

A positive duty code lengthens the odd UIs, so the even/odd split falls as the code rises. With the inputs
straight the detector decides 1 below the transition and 0 above it, and with ``dcdet_swap`` high the other way
round. The swap sits between the filter and the comparator, so it needs no settling. The trim runs three steps:

1. Comparator trim, with ``dcdet_en`` and ``dcdet_cal`` high. The comparator's inputs are tied together inside
   it, and its trim is found by the same steps and counts as the ZQ comparator's, on ``dcdet_trim``. The
   comparator's offset with mismatch (about 20 mV) is as large as the split of the whole code range, so
   without this step one of the two searches below can fail to flip.
2. Searches. The trim searches the lowest code deciding 0 with the inputs straight (c_straight) and then the
   lowest code deciding 1 with them swapped (c_swapped), each by successive approximation in 5 decisions over
   -15 to 15. The residual offset moves the two codes by the same amount in opposite directions, so their mean
   m = floor((c_straight + c_swapped) / 2) lies within a code or so of balance.
3. Pick. The codes m, m - 1 and m + 1 (at most 15) are counted in turn, each on 64 samples with the inputs
   straight after the code has settled and then on 64 samples with them swapped. The trim keeps the code whose
   two counts of ones differ least, and m on a tie. The two counts are equal where the split is zero whatever
   the residual offset, so the pick lands on the code nearest balance rather than on the first code past it.

A comparator whose decision keeps its sign at full-scale trim, or a search whose decision never changes over
the range (code -15 already decides the target, or code 15 still does not), ends the trim at once with
``duty_fail`` set and ``duty_code`` as it was. The trim found stays on ``dcdet_trim`` either way. DUTY shows the
detector's trim and the codes of both searches of the last trim. A search that never reached its target shows
16, one that found it already at code -15 shows -15, and both show -15 after a failed comparator trim. A trim
that succeeds always takes 432 word clocks for the comparator, 10 decisions of 80 for the searches and 3 pairs
of counts of 128 and 68 for the pick, and ends 1826 word clocks after the command in the logic bench.

PRBS7 check
-----------

With CONTROL[3] set, ``mem_train_rd`` is high and the memory sends PRBS7 on every lane. Once the burst has
reached the word register, ``word latency + 4`` word clocks after the bit is set, every lane's trial checker
restarts in its strobe domain, locks on the next seven bits and then counts the wrong bits of each ``rclk``
period. The lane's ``zss_rd4to16`` sums them over a word and loads the sum with the word, so the sum crosses into
``wclk`` at the trained capture phase just as the word does. PRBS\ *i* adds the sum one clock after every load
of the word register and stops at 255. The counts read 0 while the check is off, and COMMAND[4] clears them. The
check pauses while a sequence runs, because every trial restarts the checkers, so the counts start again from 0
after it.

Reads, writes and the strobe
----------------------------

A read command goes to the memory one cycle after ``rd_req``, and ``rd_valid`` rises with the word at the trained
word latency (ALIGN[11:8]) plus one cycle. A word is used only when every lane's load toggle has advanced since
the last one. If the word is late, the read waits for it, and the time-out counts.

``div_rst`` is released on a read or training command and set again 16 word clocks after the last one. The 4:16
counts restart with it, so every burst has the same word boundaries. Their reset is released while the strobe is
parked, which takes no synchroniser. The word and error sum of each ``zss_rd4to16``, the expected words of
``zss_align``, the counts of ``zss_trial`` and ``zss_calcount``, the slicer codes and final-step fields of
``zss_calib`` and the marks, edges, interval and stage register of ``zss_search`` have no reset, so they read as
unknown in simulation until their first load. None is used before it has been loaded: a lane word and its error
sum wait for the load toggle and the PRBS7 check, an expected word for its valid bit, a count for its request, a
slicer code for the start of a calibration, a final-step field for the step that writes it, a search entry for the
first step of its deskew or re-centring, and the stage register for the step that follows its read. The logic
relies on the following memory timing:

- RDQS toggles for 12 strobe cycles before the first bit of a burst and 12 after its last bit, and is parked low
  otherwise. ``zss_capture`` loads a lane word two loads after the toggle that it has synchronised, so a
  single-word burst needs two loads before its data and one after it.
- The first bit of a burst starts on a rising RDQS crossing, and the read latency is at least two word clocks,
  so the preamble starts after ``div_rst`` is released.
- A read burst and its postamble end within 16 word clocks of the command.

The time-out counter runs only while a calibration, a training trial or a read waits for the strobe, and it
clears on every answer. When it reaches TIMEOUT it sets ``strobe_timeout``, aborts what waited and leaves
every code as it was. A read command during a calibration or recalibration cannot get its burst, because the
receiver takes ``lclk``. It is dropped, and ``read_during_cal`` is set.

Testbench
---------

The testbench in ``tb/`` runs ``zss_byte`` in cocotb on Icarus. Its analog side (``tb/analog.py``) is built
from a model view. It models the slicer decisions in calibration from trim code, offset and seeded noise, and
the sampled bit from delay code, skew and the view's read eye (a seeded random bit outside it). It also models
each lane's ``rclk`` as the divided strobe delayed by its code, ``rd_q`` as the four samples of the last ``rclk``
period, and the memory with its bursts, pre- and postamble and PRBS7 training reads. The ``logic`` bench reads
the views of tt and ff_0c recorded in ``tests/cases`` by ``make views`` (``tb/record_view.py`` copies the view of
a fresh ``model`` run and names its source). A corner with no recorded view falls back to one built from the
first lane's datasheet figures (``tb/analog.py``, ``synthetic_view``).

The write side (``tb/writecal.py``) is built from the ``zq`` and ``duty`` sections of a write calibration view.
The ZQ model decides from the pad voltage at the pull-up code, or the node voltage at both replica codes,
against the reference, plus the comparator's offset, its trim and seeded noise. The duty model filters the
detector's straight and swapped inputs at the present code through two equal poles each, takes one of them as
``dcdet_swap`` asks (0 while ``dcdet_cal`` is high) and adds the comparator's offset, its trim and noise. Each drives its
comparator output once a word clock. A write calibration view is a JSON object with ``generator``, ``corner``
and at least one of the sections below, voltages in mV. The logic bench builds its sections from ideal leg
resistances (``synthetic_zq``) and a linear split (``synthetic_duty``) in ``tb/analog.py``.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Section
     - Field
     - Meaning
   * - ``zq``
     - ``resistor_ohm``, ``mid_mv``
     - ZQ resistor and the divider's reference
   * - ``zq``
     - ``up_pad_mv``
     - 72 pad voltages, pull-up replica at code k against the resistor
   * - ``zq``
     - ``down_node_mv``
     - 72 lists of 72 node voltages, pull-up replica code i against pull-down replica code j
   * - ``zq``
     - ``offset_mv``, ``trim_mv``, ``trim_neg_mv``, ``noise_mv``
     - Untrimmed comparator offset, offset added by trim magnitudes 0 to 63 of either sign, rms noise. The
       decision is 1 when the input less ``mid_mv`` plus offset, trim and noise is above 0, and the input is
       ``mid_mv`` while ``zq_cal`` is high.
   * - ``duty``
     - ``codes``, ``straight_mv``, ``swapped_mv``
     - Codes -15 to 15 and the detector's input at each code, inputs straight and swapped
   * - ``duty``
     - ``offset_mv``, ``trim_mv``, ``trim_neg_mv``, ``noise_mv``
     - Untrimmed comparator offset, offset added by trim magnitudes 0 to 63 of either sign, rms noise. The
       decision is 1 when the input plus offset, trim and noise is above 0, and the input is 0 while
       ``dcdet_cal`` is high.
   * - ``duty``
     - ``tau_ns``
     - Time constant of each of the filter's two equal poles

The commands below run the testbench.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``python3 tb/logic_bench.py [tests/cases/view_<corner>.json ...]``
     - Bench ``logic``: the Yosys check, the Icarus reset test and every named case. It prints
       ``synth_cells``, ``failures``, ``cases``, ``reset_unknown_outputs``, ``cpu_s`` and the failing cases.
   * - ``python3 tb/train_on_model.py --view VIEW.json --out RESULT.json [--skew-ps S | --sweep N] [--matched]``
     - Calibrates and trains the byte against one view, with lane 0's skew given or swept over one UI, and
       writes the codes of every run. Lanes 1 to 8 lie ±0.2 UI from lane 0, or within 2 ps of it with
       ``--matched``. ``UI_CODES`` stays at its reset value.
   * - ``python3 tb/writecal_on_model.py --view VIEW.json --out RESULT.json [--seed N] [--build DIR]``
     - Runs the ZQ calibration and then the duty trim, as far as the view holds their sections, and writes
       the codes, flags and word clocks of each.
   * - ``python3 -m pytest tests/test_tb_analog.py tests/test_tb_writecal.py``
     - Unit tests of the analog side and of the write side.

Results
-------

The logic figures are on the model. The logic bench's cases, its generic cell count, the ZQ and duty trim clocks
and the flattened and per-part cell counts on the slow Liberty were taken with the ZQ calibration and duty trim
in the RTL (commit 1b0ce7b), the bench against the recorded views of tt and ff_0c, on 2026-12-22. The logic
bench's cases, the generic and per-part cell counts and the duty trim clocks were taken again with the
detector's comparator trim and the pick in the duty trim (commit 70761b2, same day), and the flattened count was
not. The ZQ and duty trim clocks were taken once more after the first comparator count of each trim was made to
wait 64 word clocks for the ZQ block's divider (the logic bench on the commit that added ``START_SETTLE``). The calibration, recalibration and re-centring clocks come from the ``logic`` bench's command on commit b414881 and
were the same in that run. The training clocks and trained points come from the ``model`` bench of the CI run
of bd0ce7c on 2026-12-23, with ``UI_CODES`` at its reset value. The other figures below were taken on commit
7c3ea0d. The cell counts come from
Yosys on the kit's slow-corner Liberty: the flattened synthesis and the per-part synthesis of ``doc/area.py``,
and the stock flow's own synthesis (``make synth`` with ``flow/config.mk``). The slack comes from OpenSTA on that
synthesis's netlist with the slow Liberty and ``flow/zss_byte.sdc``, before placement. Those were run on
2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Result
   * - Logic bench: cases, failures, unknown outputs after reset
     - 26, 0, 0
   * - Synthesis (Yosys generic cells, no latch)
     - 17941, against 17784 without the detector trim and the pick of the duty trim, 17067 without the ZQ
       calibration and duty trim and 41944 for the replicated logic
   * - Cells after synthesis on the slow Liberty, flattened (``doc/area.py``)
     - 19637, against 18934 without the ZQ calibration and duty trim and 38615 for the replicated logic
   * - Cells after the stock flow's synthesis (``synth_stat.txt``)
     - 21672, 1832 of them buffers, which the floorplan removes (``REMOVE_ABC_BUFFERS``); 41680 for the
       replicated logic
   * - Worst word-clock setup slack from flop to flop, slow corner, before placement
     - +408 ps, on the DBI write word; +434 ps in ``zss_search``, +916 ps in ``zss_calib`` and +1022 ps in
       ``zss_align``
   * - Calibration of all 18 slicers
     - 192 word clocks from the command to idle, as the logic bench counts them
   * - Recalibration of one lane after a Vref write (case ``vref_write_recalibrates_lane``)
     - 172 word clocks with ``cal`` high
   * - Re-centring after a 25 ps move at ss_0c (case ``recentring``)
     - 371 word clocks
   * - Training clocks, worst of eight skews of lane 0 over one UI, lanes 1 to 8 spread over ±0.2 UI
     - tt 1488, ss_0c 1497, ss_105c 1497, ff_0c 1477, ff_105c 1486
   * - Trained point against the eye centre, every lane and skew of those sweeps
     - within 0.027 UI (ss_105c)
   * - Training clocks, worst of eight skews over one UI with the nine lanes within 4 ps of each other
     - tt 1488, ss_0c 1497, ss_105c 1497, ff_0c 1489, ff_105c 1488, no run failed
   * - Trained point against the eye centre, every lane and skew of those sweeps
     - within 0.047 UI (ss_0c and ff_0c), least read margin at 1e-15 0.322 UI (ff_0c)
   * - Time-out with no strobe
     - after 64 word clocks of waiting, codes unchanged
   * - ZQ calibration, command to idle (case ``zq_converges``)
     - 941 word clocks at tt (codes 47 and 44), 841 at ff_0c (41 and 39); at most 1113 by construction
   * - ZQ calibration with a 40 ohm resistor, or with a comparator offset of -200 mV (case ``zq_out_of_reach``)
     - ``zq_fail`` after 761 or 306 word clocks, driver codes unchanged
   * - Duty trim, command to idle (cases ``duty_converges``, ``duty_never_flips``)
     - 1826 word clocks when it succeeds; ``duty_fail`` after 306 with a 150 mV detector offset and after 1241
       with the split's zero beyond the code range, duty code unchanged

The table below gives the cells and flops of each part with the hierarchy kept (``doc/area.py --parts``), which
sums to 21366 cells and 3890 flops. Without the detector trim and the pick of the duty trim it summed to 21097
and 3858, and without the ZQ calibration and duty trim to 20324 and 3774. ``zss_prbs7`` counts the write
generator alone, since each trial checker's PRBS7 checker counts with ``zss_trial``. The replicated logic came to 42067 cells and 5381 flops the same way, 23822 cells of them in its training sequencer.

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 14

   * - Part
     - Instances
     - Cells
     - Flops
   * - ``zss_search``
     - 1
     - 3273
     - 547
   * - ``zss_regs``
     - 1
     - 2456
     - 419
   * - ``zss_capture``
     - 1
     - 2343
     - 316
   * - ``zss_byte``
     - 1
     - 1990
     - 314
   * - ``zss_rd4to16``
     - 9
     - 1854
     - 513
   * - ``zss_calib``
     - 1
     - 1845
     - 348
   * - ``zss_trial``
     - 9
     - 1467
     - 351
   * - ``zss_dbi``
     - 1
     - 1420
     - 144
   * - ``zss_align``
     - 1
     - 1371
     - 204
   * - ``zss_calcount``
     - 9
     - 900
     - 207
   * - ``zss_wcal``
     - 1
     - 844
     - 101
   * - ``zss_train``
     - 1
     - 677
     - 133
   * - ``zss_wr16to4``
     - 9
     - 441
     - 162
   * - ``zss_prbs7``
     - 1
     - 231
     - 23
   * - ``zss_toggle_sync``
     - 36
     - 216
     - 108
   * - ``zss_lowest``
     - 2
     - 38
     - 0

The steps that brought the count down, and the one that was measured and dropped, are in the attempt record
"Cells of the byte logic".
