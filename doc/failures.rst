Design failures
===============

Each entry is a failure met while the slice was designed, with its cause and the fix. No behavioural stand-in
was used. Each block was designed alone against its own scratch benches, and the lane was closed on the
transistor blocks in this order: the write path (``zss_ser4``, ``zss_drv``) through the bench channel into the
memory die's pads, then the read side (``zss_dqsrx``, ``zss_dly``, ``zss_slicer``, ``zss_vref``, ``zss_div2``,
``zss_des2``) in one step.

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

Duty trim step at its carries
   With one-fin select gates on every bit of the serialiser's duty trim, the carries from 7 to 8 moved the
   even/odd split of WDQS by 0.83 ps (positive) and 0.87 ps (negative) at tt, against a mean step of 0.70 ps,
   because the lines of the larger bits were held by the same small gates. Each bit's NAND and inverter now has
   2^k fins, which brings the largest carry to 0.74 ps.

Duty trim range against the planned step
   A phase step of 0.25 ps gives at most 7.5 ps of split over the 15 codes of either sign, while the untrimmed
   split at the memory die's pad is 6.8 ps at tt with the bench's phases 3 ps out of quadrature. The straight
   and swapped searches also need room beyond it for the detector's offset, so the trim was kept at the
   smallest unit (one fin of each varactor), which gives 10.4 ps of range and a largest step of 0.74 ps at tt.

Detector offset beyond the duty trim
   Under its fixed mismatch draw the duty detector's comparator trips at +21.9 mV at tt, which is 8.2 ps of
   split at the detector's 2.67 mV/ps. The logic removes the offset in duty codes, so the trim must move the
   split from its untrimmed +6.8 ps to −8.2 ps for the swapped search, 15 ps in all, against the 10.4 ps that
   full scale gives. The swapped search found no code and the duty bench stopped there. The comparator has the
   slicer's calibration gate and trim, so the logic now trims it with ``dcdet_cal`` high before the searches,
   by the ZQ comparator's steps, and the detector's view holds the trim's tables. At tt the trim moves the trip
   point by about 4.5 mV a code, so up to one trim step, about 1.7 ps of split, is left after it.

Duty code one step past balance
   The searches' mean, floor((c_straight + c_swapped) / 2), is the first code past the crossing on each side,
   so it can lie nearly a whole code (0.61 ps at ff_0c, 0.83 ps at ss_0c) from zero split, and the residual
   offset left by the comparator trim moves both codes further. Against a limit of 1.0 ps that left no room.
   The logic now counts m − 1, m and m + 1 on 64 samples each way and keeps the code whose straight and
   swapped counts of ones differ least. That difference is zero at zero split whatever the residual offset,
   so the code kept is the one nearest balance, within the noise of the counts. In the duty bench the split at
   the kept code was 0.20 ps at tt, 0.58 ps at ss_0c, 0.10 ps at ss_105c, 0.43 ps at ff_0c and 0.58 ps at
   ff_105c. At ss_0c and ff_105c the view's zero lay 0.3 to 0.4 of a code from the better code, and the counts
   of 64 samples against the model's 3 mV of noise picked the code beside it, which the model puts at about one
   draw in five for such a place.

Strobe path
-----------

Switched capacitors at a carry
   The first delay line switched groups of unit capacitors through switches sized to each group. Each switch's
   own net carries the fixed wire load of every local net, which does not scale with the group's weight, so at
   the 127 to 128 carry 31 more switches turn off than on and the step goes backwards unless a unit is over
   9 fF. The units are now varactors on the stage nodes, which have no private net, so the weights stay exact
   at any wire load.

Lost strobe pulses
   Eight loaded stages, or P-only loads of 4 to 6 fins, lost the 125 ps strobe pulses at ss because a node's edge
   grew slower than about 60 ps. The line has 16 loaded stages with 3-fin units, P varactors on some stages and
   N varactors on the others.

Mixed varactors on one stage
   Bit 7 as P varactors and bits 4 to 6 as N varactors on the same stages gave a -0.14 ps step at 127 to 128 at
   ff_0c, because every stage swapped 8 units between the two kinds. Every stage now carries one kind only.

Rise and fall delays apart
   Alternating pairs of P-loaded and N-loaded stages gave 5.85 ps between rise and fall delay at tt. Stages 1 to
   7 and 16 carry P varactors and stages 8 to 15 N varactors, which gives 3.3 ps.

Operating point with varactors
   The operating point failed on the zero-biased varactors (NaN, then "timestep too small") even with
   ``rshunt=1e9`` at ss_0c. The delay-line bench starts its transient with ``uic``, and every deck that holds
   the line sets ``rshunt=1e9``.

Delay-line timing
   Timing each stage in short windows and adding the stages differed from whole-edge timing by 2 to 4 ps,
   because the line settles for about 0.5 ns after a code change, and a 0.33 ps alternation between strobe
   periods came from the divider's two states. The bench holds each code for seven strobe periods and takes the
   mean of the last two whole edges of each direction.

Strobe receiver
   A receiver with a NAND3 select was 51 to 56 ps slow at ss, and its NAND-NAND-inverter form parked ``out``
   high. The select is two NAND2 gates on an LVT path and ``out`` comes straight from the NAND, which gives 16 to
   25 ps.

Strobe delay longer than a strobe period
   The lane first took the first slicer clock edge after each RDQS pad edge as its delayed copy, so a line
   delay of 300 ps read as 50 ps and the lane centred on the wrong code. The lane now pairs the n-th clock edge
   with the n-th pad edge after the strobe leaves its parked state.

Full delay-line sweep
   The sweep of every code in eight decks was stopped twice by the bench's 20-minute limit, and in a third try
   three of the eight decks failed at once with the ASAP7 device models missing. The decks share one run folder,
   and each start rewrote the ngspice start-up file in place, so a deck that started during another's write read
   it empty and loaded no models. The start-up file is now replaced in one step, and the sweep runs as four
   slices of 65 to 67 codes, each a bench run of its own, joined by a tested merge that refuses a missing code.

Runts at the 127 to 128 carry
   A deck that steps the code across every carry while the strobe runs, each step at another phase of the
   strobe period, found pulses of 103.6 ps on the line's clocks at ss_0c, against about 121 ps between steps
   and the 109 ps evaluation phase that the slicer is sized for. All twelve runts followed steps between codes
   127 and 128. Each code bit came straight from a flop output, so bit 7, with 64 times the varactor load of
   bit 1, rose 28 ps after bits 0 to 6 fell, and for that time the units that the carry takes off each stage
   no longer matched those it puts on. Every bit now reaches its pmos varactors through two inverters sized to
   its load, and the complement for the nmos varactors is taken from that drive, so all the bits of a carry
   move together. The least pulse at ss_0c is now 116.9 ps, and the divider never slipped, before or after
   the change. With neighbouring steps 1 or 5 34ths of the period apart in phase the deck missed these runts
   at ss_0c, so they are now 11 34ths apart.

Logic
-----

False gap at code 0
   With the strobe 500 to 1500 ps after the word clock, training on the tt view put two lanes 0.15 UI off the
   eye centre. The first trial of a training read still held bits from before the burst reached the lane, so
   code 0 failed, the sweep took it for a gap below a whole window, and centred the code between code 4 and
   the real gap. The coarse sweep now runs code 0 twice and drops the first result, which costs 16 word clocks.

Trim sign
   The first model view gave both trim tables the same sign, so calibration drove five of nine lanes to full
   scale with ``cal_fail`` set, and the lane ran with a fall trim of 63. ``tsign`` high raises the slicer's trip
   point, which is the logic's negative code (bit 6 of its trim). The view, the lane's trim drive and the
   testbench now share that convention, and calibration on the model of every corner ends with no flag.

Read window without the slicer's setup and hold
   The read window at the slicer was the eye at the pad, 0.96 UI wide at tt, so the failing gap between two
   windows was 5 ps (six codes) and a coarse step of four codes could land on its edge. The window now leaves
   out the slicer's setup and hold, the same 15 ps that the write margin allows the die's receiver.

PRBS check during training
   With the PRBS check (CONTROL[3]) on during training, ``mem_train_rd`` stayed high through the trial stops, so
   the memory's stream never restarted from its seed while the alignment expected it to. At tt with lane 0 at
   -20 ps, training ended with ``train_done``, slip 7 on every lane and capture phase 0 (3 and 2 without the
   check), and every later read was shifted by bits. The check now pauses while any sequence runs and relocks
   after it, so every training read restarts the stream.

Old codes after a commit
   At the end of calibration the engine dropped ``busy`` on the edge that raised ``done``, and the trim registers
   took the new trims two word clocks later, so the slicers had their old trims for two word clocks. At the end
   of training and re-centring the delay codes, slips and capture phase showed their old values for one word
   clock while the postamble strobe still ran, where a code step can put a runt pulse on ``rclk``. Each commit is
   now decoded in the sequence's last clock, so the registers take the codes on the edge at which the sequence
   stops driving them.

``cal_due`` cleared by a failed calibration
   Every calibration commit cleared ``cal_due``, also one with ``cal_fail`` set. It now clears only when no
   slicer of the byte is flagged after the commit and no lane waits for its recalibration.

Trims left stale by a Vref write
   The trim's full scale follows the slicer's common mode (±102.9 mV at tap 32 and ±185.3 mV at tap 63 at
   ss_0c), so a slicer trimmed for 60 mV at tap 32 is about 48 mV off after a write of tap 63. A Vref write only
   set ``cal_due``, which no logic read. The write now sets a recalibration request of the lane's own, and the
   sequencer calibrates that lane in the next idle gap.

Recalibration in every idle gap
   A request that stays set until a calibration succeeds would recalibrate a slicer out of reach in every idle
   gap, each time holding the strobe receiver on ``lclk`` and losing a read burst on nine lanes, and a second
   Vref write during a recalibration would be lost when the first one succeeded. The request is cleared when the
   lane's calibration starts, so a failing one is tried once, and a write during the lane's recalibration stops it
   and leaves a new request. A count under way stops where the local clock stops and answers the next
   calibration, which then takes it for its own, so after a stop the receiver keeps ``lclk`` for 25 word clocks
   until every count has answered.

No UI in a byte routed to match
   With ``UI_CODES`` at its reset value 0, a lane without a whole window was placed half a UI from its gap with
   a UI measured only on a lane whose sweep held two gaps. With the nine lanes within 4 ps of one skew, no sweep
   holds two gaps where the first gap lies above the lowest (range - 1) UI of the codes, so no UI was measured
   and every lane failed with ``LANE_FAIL`` 0x1FF: 3 of 8 skews over one UI at tt in the ``model`` bench, 3 of 8
   at ff_0c on the recorded view. The benches had written the corner's own UI before every training and spread
   lanes 1 to 8 over 0.4 UI, so some lane always measured it. The search now takes a nominal 146 codes where no
   lane measured the UI, and every bench trains with ``UI_CODES`` at its reset value.

Logic flow
----------

One window for all four read bits
   The first constraints gave every ``rd_q`` bit the window that all four share at the rclk edge, 66 ps before
   it to 17 ps after it. After clock-tree synthesis no flop could meet both sides, so the flow left 54 ps of
   hold and 115 ps of setup unmet. Each bit changes at its own time in the strobe period (q0 17 to 47 ps after
   the edge, q3 391 to 434 ps), and each bit now has its own input delays.

Read clock with no port
   The logic takes each lane's read bits on its own ``rclk``, but ``zss_rdpath`` kept the divider's master
   output inside the cell, so a byte built from the netlists had nothing to drive ``rclk``. The latency bench
   timed ``rd_q`` against that inner node, which drives only slicer R's 1:2 stage, so no run had the logic's
   clock input on it. The constraints' windows and the logic's hold of 27 and 29 ps that the datasheet gave
   were older than the stage's present clock buffers: on the unloaded node the bench gave a hold of 69.4,
   55.2 and 30.0 ps at ss_0c, ss_105c and ff_0c (``signoff sim`` of a6aa427). Two inverters in ``zss_div2``
   (two fins, then six) now drive ``rclk``, a port of ``zss_rdpath``, and the read decks load it with the
   routed byte's root buffer behind 3 fF. ``rclk`` comes 23 ps after the master output at ss_0c, so each bit
   changes that much earlier after it, and the constraints are retaken from the loaded port.

Last read bit through the phase multiplexer
   q3 went from its port through the tap multiplexer into the lane word, and missed setup by 97 ps at the slow
   corner. ``zss_rd4to16`` now takes the four bits into a register of their own before any logic, which moves
   every read one strobe period later.

Cross-lane path in training
   The UI in codes that a lane found from two gaps went through all nine searches into every lane's placement in
   one word clock, 2.2 ns at the slow corner. It is now registered, and placement waits one more word clock.

Error count at 2 GHz
   The training checkers in the strobe domain added each clock's wrong bits to a saturating 8-bit count in the
   same cycle, 790 ps at the slow corner against 500 ps. Counting them a clock later still left the prediction
   and the count of four bits in one cycle, 28 ps short after global routing. A checker now holds each clock's
   wrong bits and counts them a clock later, the trial window is one clock longer to keep every bit, and a
   trial checker counts to one only, since a trial only asks whether any bit was wrong.

Calibration counters at 2 GHz
   The offset counters of ``zss_ofscal`` missed a 500 ps period by 400 ps. They count only while ``cal`` is
   high, when rclk runs at 1 GHz, and the constraints give those paths two strobe periods.

Calibration counts of unregistered bits
   ``zss_calcount`` added ``rd_q`` into its counts without a register, although q3 changes less than 70 ps
   before the rclk edge, and the two-period exception, written from the strobe clocks, relaxed those input paths
   too. Before placement at the slow corner, q3 of lane 0 reached its count 819 ps after the edge, inside the
   982 ps that the exception allowed but not the 482 ps of one strobe period. The counts now take the bits from
   the gather's input register, and the exception starts at the strobe-domain flops, so each ``rd_q`` port is
   timed to its register in one strobe period (28 ps of slack for q3 there). The counted window moves one strobe
   period earlier, and its first decision still comes at least 2 ns after the trims change.

Nibble late at the slow corner
   The nibble left its flop 278 ps after the ph180 edge at the slow corner, against the serialiser's 260 ps,
   because the only flop with asynchronous reset in the library is slow. The nibble and its shift register are
   now reset synchronously by the serialiser's own reset, which still left 3 ps to find behind the output
   buffer, so the flow no longer buffers the byte's outputs.

DBI decisions in a chain
   The write word's DBI-AC decisions ran through the sixteen beats one after another between the controller's
   input and the word register, and missed the word clock by 53 ps after global routing at the slow corner.
   Each beat keeps, inverts or clears the decision of the beat before it, and these steps are now combined as
   a prefix in four levels.

Slack lost after the last repair
   The flow repairs timing last on global routes. With 5 ps of setup margin there, the routed and extracted byte
   missed setup by 2.5 ps at the slow corner, on lane 8's q3 input, where the input buffer drives a long wire
   to its register. The repair now keeps 20 ps of setup margin.

Shared search engine in one clock
   The first shared search engine read a lane's entry, selected by the registered lane number, ran it through
   two adder chains and the code selection and wrote the next code back, all in one word clock. In the routed
   flow it missed setup at the slow corner by 134 to 171 ps, with 165 endpoints under the repair margin. It is a
   true single-cycle path, so no exception applies. The engine now copies the lane's entry into a stage
   register in one clock and steps the lane from that copy in the next, which costs 51 to 66 word clocks of
   training.

Middle of an interval through two adders
   One shared adder for every middle of an interval put two ripple adders in series behind the register-file
   read, 120 ps short at the slow corner before placement. The middle is now the code moved by half the
   interval's width, and the span is written from the step's own width.

Calibration engine slower than its counts
   An engine that served one slicer a clock, lowest lane first, took 304 word clocks, because lanes 6 to 8
   waited behind the others for longer than a count takes to come back. It now takes both slicers of a lane in
   one visit and serves the lowest ready lane, in 192 word clocks.

Indexed slices of the lane registers
   Per-lane fields read and written as indexed slices of packed vectors (strides of 12, 7 or 3 bits) were
   synthesised as full shifters. They are now written as loops over the lanes.

Unknown words after reset
   With no reset on the capture's lane words, the gather's history and the DBI write word, the datapath unit
   tests read unknown words in the first clocks after reset. Those registers keep their reset, and only
   registers that are written before they are read go without one.

Comparator inputs left untimed
   The first constraints for ``zq_cmp`` and ``dcdet_q`` gave each port an input delay and a false path, since
   both enter through two-flop synchronisers. OpenSTA's check then counted the D pins of both first flops as
   unconstrained endpoints (``untimed`` = 2). The ports now have a maximum delay of 500 ps to the first flop and
   only their hold check is dropped, which gives ``untimed`` = 0.

Lane
----

Vref from zero
   In the first full sign-off run with trained codes, the ss_0c read lane counted 63 errors in 131 bits. Its
   operating point had failed at that corner and code, so the run started from zero, and the Vref ladder
   charged its decoupling capacitor for longer than the whole run, which left Vref near 0.1 V and every
   decision high. The read deck now starts Vref at its tap.

Vref under its tap after a start from zero
   With only Vref set at its tap, the read deck held Vref 2.4 to 4.9 mV under it at every sampling instant,
   because the ladder's other nodes and the slicers' input gates started at 0 V and took their charge from
   Vref's decoupling capacitor, which the 75 kΩ ladder refills with a 9 ns time constant. Every node of the
   ladder now starts at the operating point of a deck of the ladder alone, and the slicers' input gates and
   ``calb`` start at their levels.

Bits past the end of the sent data
   The first write and read runs counted one error each at the end of the run, because the comparison went on
   past the last bit that was sent. The write lane now compares only instants inside the sent data, and the
   memory die sends on past the end of the read run.

Sampler
-------

Slicer hysteresis
   The StrongARM outputs drove a NAND SR latch directly, so each node's load depended on the stored bit, which
   gave 16 mV of hysteresis at ff_105c. Inverter buffers and a NOR latch bring it under 1 mV.

Unequal input gates
   The data input went through the ``cal`` transmission gate and the Vref input did not, and the unequal kickback
   gave about 7.5 mV of offset at ss_0c. An always-on copy of the gate sits on the Vref side.

Varactor trim
   A varactor trim saturated at about ±45 to 70 mV at ss_0c, because its on/off capacitance ratio is only about
   2.6, and it tracked the ideal capacitors badly over corners. The trim uses switched capacitors.

Top-plate switches
   Switching the trim capacitors at their top plate put the 0.15 fF wire load of every switched node on the
   integrating node, so the smallest step was too coarse. The bottom plate is switched and each value is solved
   for its own plate load.

Sign pedestal
   One steering gate was driven straight from ``tsign`` and the other through an inverter, so codes +0 and -0
   sat 10 mV apart at ff_105c. Both polarities have equal buffers.

Slow precharge and dead codes
   A 2-fin precharge left the integrating nodes short of vdd with a large trim bank, and with 135 aF steps codes
   below -40 at ss_0c slowed evaluation so much that the latch did not decide within 125 ps. The precharge is 6
   fins, the steering switches 12 fins, and the steps 80 aF, so every code decides.

Trim measured with the common mode moving
   The trim decks moved DQ alone to find the trip point, so the common mode followed the trip point and the
   trim's curve bent: -127 and +81 mV at full scale at tt. Calibration sees the trim at the common mode of
   Vref, and a fixed-seed run showed it: a slicer 57 mV off at tt needed trim +24, where the curve said +33,
   and was left 13.7 mV off. The decks now move DQ and Vref about the Vref tap in opposite directions, which
   gave ±99 mV at tt with equal halves for the same capacitors.

Trim range at ss_0c
   At the common mode of calibration the 80 aF steps reached only ±90 mV at ss_0c, and 100 aF steps exactly
   ±100 mV. The capacitors were solved again for 110 aF steps on the same plate load. The slicer still decides
   at full scale of either sign at ss_0c, where 135 aF steps had not (see "Slow precharge and dead codes").

Vref lagging the offset loop
   The offset decks drove Vref through 1 kΩ and 100 fF, a 100 ps time constant, and the loop's next decision
   came 80 ps after each step, so Vref lagged and the trip points moved by up to 3 mV. Vref is driven through
   100 Ω in those decks.

Calibration within a step
   With 3 mV rms noise on each decision and a trim step of 2 to 3.5 mV, the majority of 16 decisions was wrong
   often enough near the trip point that calibration ended 1.1 to 1.3 steps from zero. With the last two bits
   on 64 decisions each, a slicer at +95 mV still ended at 1.2 steps, because bit 2 had been decided 0.3 mV
   from its boundary. Calibration now counts the result and the codes on either side of it again on 64
   decisions and keeps the code whose count lies nearest half.

Trim range with small capacitors
   At ss_0c with rscale and cscale at 0.8, a crossing outside the locked corners, the trim reaches 94.5 mV,
   because the trim capacitors shrink while the transistor capacitance of the integrating nodes does not. The
   offset after trim still holds there (2.4 mV), so the capacitors were kept and the miss is listed in the
   datasheet.

Operating points of the read stages
   Decks holding both 1:2 stages and the divider failed their operating point at ss_0c on the floating nodes of
   the single-phase flops, which now have keepers. A slicer evaluating at time 0 with its input near 0 V still
   failed at ss_0c and ff_105c, because its data-side integrating node floats. The stage-timing deck with the
   strobe receiver and a delay line at code 255 has no operating point at ss_0c at all (the varactors stall
   gmin stepping after about 5 CPU-minutes), so it starts from zero with the Vref ladder, the slicers' input
   gates and the static controls set.

Trim bank left short of vdd
   At ss_0c with the trim at full scale the bank recharged only through the steering switches and was about
   75 mV under vdd when the clock rose after a 120 ps precharge. The trip point then moved with the length of
   the precharge, so slicer F, clocked by the complement of the memory's 48 % strobe, trusted a trip point
   found on a longer phase and never changed its decision at ±1 mV. The bank and its dummy now have their own
   six-fin precharge devices, which also raised the reach with doubled wire loads from 77 to 87.5 mV.

Larger trim capacitors
   Steps of 145 and 190 aF, meant to reach 100 mV with doubled wire loads, slowed the integrating nodes so
   much that at ss_0c with doubled wire loads the slicer no longer decided within a 125 ps clock phase, at
   every trim. With the trim at full scale and 1× wires, 190 aF steps left 20.1 ps of raw setup to the 1:2
   stage at Vref tap 40. The steps are back at 110 aF (see the attempts record on the trim reach).

Capture at the divider's edge
   With the memory's 48 % strobe and the trim at full scale, slicer R settles 20 to 25 ps before its stage's
   clock edge at Vref tap 36 and ss_0c. Each 1:2 stage now takes its bits through four inverters, about 45 ps
   after the divider's edge, which the stage's 150 ps or more of hold allows.

Slicer too slow at full trim with doubled wires
   With every wire load doubled, Vref at tap 36 and the trim at +63, slicer R took 7 of 8 bits wrongly at
   ±1 mV in the ``stage_timing`` bench at ss_0c, and 7 of 9 at ss_105c. At ss_0c both slicers' outputs
   changed 118 to 147 ps after their clock edges, even with 3 to 6 mV at the input, and at ss_105c slicer R
   took 119 ps with 9.4 mV. That is later than the 122 ps high phase of the clock. A
   decision that is not made before precharge is lost, and the output latch keeps the previous bit. The
   integrating node that carries the bank at full scale (7.7 fF before cscale) is the slow one. Moving the 1:2 stages' capture later can't help,
   because the bit is lost in the slicer. The fix needs a faster slicer at low common mode with the bank at
   full scale and is open, so the specification's ``stage_margin_wire2x`` is not met.

Steering switches on the integrating nodes
   With one trim bank steered to either integrating node through 12-fin switches, each node carried four such
   switches and the bank's net, and at ss_0c with doubled wire loads the side with the full bank did not
   decide within its 120 ps phase. A bank fixed on each node, its plates selected by a NAND of bit and sign,
   latched 19 ps sooner at trim 0 and reached further (attempts record "Slicer decision with doubled wire
   loads"). That slicer is not kept, see below.

Full bank beyond a four-fin input pair
   With the banks fixed on the nodes, a 4-fin and then a 6-fin input pair could not discharge the node that
   carries the full bank within the phase at Vref tap 32 (ss_0c, doubled wire loads). An 8-fin pair decides
   in 92 to 97 ps there.

Floating rail under the unselected bank
   Feeding each bank's plate switches from one rail that the sign ties to vdd, to save the NAND gates, left the
   unselected bank's set plates on a floating rail, which loaded the other node and cost a third of the reach.
   Each plate keeps its own gate.

Trim step at code 0
   The fixed banks put the largest step at 5.89 mV at ss_105c, 0.11 mV under the limit, because the offset per
   code is largest near code 0. Bit 0 solved for 99 aF instead of 110 aF gives 5.50 mV.

Trip points that move with the product clock
   With the fixed banks the full-trim trip points on the product's strobe clocks lay 8 to more than 35 mV from
   those on the bench clock at ss_105c, and at tap 63 with full trim the slicer stopped following ±1 mV at
   ss_105c, ff_0c and ff_105c (slicer F changed its decision between strobe periods at an unchanged input).
   The cause was not isolated, so the slice keeps the steered bank, whose ``stage_margin`` holds at every
   corner, and ``stage_margin_wire2x`` stays unmet.

Trim residual at the bank's carries
   The offset run left 6.39 mV at ff_105c against a 5.5 mV step, in seed 13's slicer F. The calibration's tables
   followed the slicer without mismatch at codes 0, 1, 2, 16, 31, 32 and 63 only and assumed about 4.3 mV a code
   between 2 and 16, while the bank steps by 7.45 mV from 7 to 8 and 8.62 mV from 15 to 16 there. So the logic
   ended on +7 (−6.39 mV) where +8 gives +2.24 mV. The bench now times each slicer at its final code and at both
   codes beside it and calibrates again on tables through every offset timed. The worst residual is 3.25 mV at
   ff_105c and 3.78 mV at ss_0c with doubled wire loads.

Offset run past its time-out
   The offset run at ss_0c with doubled wire loads did not end within its 40 minutes on a machine shared with
   other decks. Uncontended it took 475 s, because groups of up to 36 slicers ran in one deck, whose cost grows
   faster than its size, while the second worker stood idle. Decks now hold at most 12 slicers, shared over
   both workers, and a run takes 222 to 342 s uncontended.

Stage decks started out of start-up
   On the small stage decks at ff_105c with doubled wire loads, slicer F's combination loop ran out of its
   reach, because the first test decided 0 with DQ 1.3 mV above the trip point. The first decisions of a run
   come out of its start-up. Two forcing decisions now come before the opening loop.

Vref ladder falling in the whole deck
   With the ladder in the whole read-path deck and its source equivalent in the small decks, every check loop
   at ff_105c ran out of its 0.15 mV reach below the small deck's trip points. The ladder's Vref fell 0.35 mV
   after the bench's hold let go and 0.7 mV more over 8 ns, in either deck. Every deck of the bench now takes
   the ladder's source equivalent.

Recorded strobe not yet periodic
   At ss_0c with doubled wire loads the stage bench stopped on its own check that the recorded clock had
   settled to the strobe period, because the line settled only after about 2 ns. The recording now runs eight
   periods and checks the falling edges as well.

Whole and small stage decks apart at tt
   At tt the whole-deck check stopped with slicer R's trip points more than 0.35 mV below the small deck's and
   slicer F's above, although the clocks agreed within 0.11 ps. The cause is not traced. The check now reaches
   0.75 mV and prints the difference (0.45 mV at tt and ff_0c).

Benches
-------

First decision of the offset loop
   With doubled wire loads and larger trim capacitors, every slicer of the offset bench's nominal deck kept
   its first decision, so each loop ran monotonically back to its start and the bench printed the distance
   between the starts (100 mV) as the trim's reach. The loop now decides once before its first step.

Word found twice in the latency run
   The latency bench looked for each read word's 16 bits in every nibble that the lane took after the burst,
   and with eight strobe offsets a later word or training pattern held the same 16 bits. The search now stops
   4 ns after the burst's first bit.

Aperture beyond the sweep with doubled wire loads
   With every wire load doubled at ss_0c the slicer took its bit more than 22 ps after its clock, outside the
   sampling-instant sweep, and the lane bench stopped. The sweep now reaches 30 ps.

Crossings from a start at zero
   At ss_0c and 0.735 V the strobe deck at the other temperature had no operating point and ran from zero. On
   the way to their parked levels the RDQS pad crossed one more time than the clocks, so every later pad edge
   was paired with the wrong clock edge. The strobe timing ignores crossings before half a strobe period ahead of
   the die's first edge.

Vref low through the stage timing run
   At ff_0c with Vref at tap 63 and the trim at +63, slicer R stopped following its ±1 mV input. The product
   deck starts from zero, and the blocks pulled Vref 7.7 mV under its tap within 300 ps. The ladder brought it
   back by only 0.1 to 0.6 mV a strobe period, so the common mode rose by about 4.6 mV while the loop searched
   and held. The trip point of a slicer at full trim moves by about 0.6 mV for each millivolt of common mode
   there, so the trip point that the loop had found had moved by more than 1 mV when the pattern started. With
   Vref held by an ideal source the same slicer followed its ±1 mV input. A bench switch now holds Vref at its
   tap until the bench loops are enabled (0.3 ns), after which it stays within 1.6 mV of the tap.

Two flops judged as one
   At tt the stage timing's fine replay of stage F's hold took a wrong bit at its first shift, which the
   coarse replay had passed. Consecutive tests of a replay alternate between the stage's two flops, whose
   margins differed by 9 ps or more at tt, so the pass and fail sequence was not monotonic and the margin
   reported was in part the stronger flop's. Every shift is now replayed on both flops, and the margin is the last pass of
   the flop that fails first. The fine sweep also starts 4 ps under the coarse pass.

Trip point beyond the product loop's reach
   At ff_105c with Vref at tap 63 and the trim at −63, slicer F decided 1 at every step of its product loop,
   which ran out 17.7 mV from its start, and the slicer still decided 1 with its input 20.8 mV under Vref. On
   the product's clocks the trip points of slicers at full trim there lay 9 to more than 18 mV from the points
   found on the bench clock, against a loop reach of about 18 mV. The loop's first step is now 16 mV, and a slicer whose loop
   ends at its reach is reported as such.

Read deck at ff_0c sampling with Vref low
   At ff_0c the lane's read deck found no operating point and ran again from zero, and Vref was 4.2 mV
   under its tap at the first sampling instant, although every node of the ladder started at its operating
   point: the blocks pulled the ladder's output down as they started, and it recovers with a 9 ns time
   constant. A bench switch now holds Vref at its tap through 10 ohm until 0.1 ns before the first strobe
   edge. With it the deck also found its operating point, and Vref was 0.53 mV under its tap.

Stage timing decks stopping on their time step
   At ff_0c every product deck of ``stage_timing`` stopped with "timestep too small" at 4 ps, four of the six
   again at 3 ps, and the run spent about 430 of its 1,640 CPU-s on decks that stopped. The cause was not
   isolated. A deck of the strobe path alone (lines, receiver, line inputs, one delay line) stopped 0.45 ns in,
   and ran through with 5 ohm between the receiver and the delay line, but the whole deck with that resistor
   still stopped at the same instant, and decks with the slicers, the divider or the stages taken out stopped
   at another instant or not within the 2.2 ns that they ran. Capacitance on the static controls moved the
   stop and did not remove it, and Gear integration stopped sooner. The product and replay decks now start at
   the read deck's step (3 ps, and 2 ps at ff_0c), and none stopped in the CI run of 3cba632.

PRBS7 error sums too slow at the slow corner
   When the read-word check moved onto the trial checkers, each lane's count of wrong bits and its sum into the
   gather's tally ran in one 500 ps strobe period, and the word clock added the lane's sum to its count inside the
   600 ps bound of the lane words. In the routed byte of commit 0184dd2 the first path lacked 102 to 150 ps and
   the second 71 ps at the slow corner, and an OpenSTA check of the synthesis before placement had already shown
   both. The trial checker now registers its count of wrong bits, and the word clock samples the lane's sum a
   clock before adding it, so the same check gives both paths positive slack.

DBI encoder behind the write valid
   The byte gated the write word with ``wr_valid`` before the DBI encoder, so the valid input, 400 ps into the
   word clock and fanned out to all 128 bits through a buffer tree, started the toggle counts and the chain of
   decisions. In the routed byte of the CI run of b0260d5 that path missed setup at the slow corner by 24.1 ps
   (``dbi.wr_word[13]``), and the 40 worst paths of the word clock were all in the encoder. The encoder now
   decides on the ungated data and on the idle word (all zeros, whose decision depends only on the last beat
   sent), and the valid bit selects between them at the register. Before placement the same path now has
   305 ps of slack at the slow corner.

A periodic word found twice by the latency bench
   At ss_0c the latency bench stopped because lane 2's read word 0x8888, whose bits repeat every nibble, was
   found at two places one nibble apart in the burst's span, after a nibble of zeros. Every lane of a burst
   trains alike and takes its word at the same rclk edge, so a lane whose word is found twice now takes the
   place within 250 ps of the lanes that find theirs once. A burst with no such lane still fails.

No decision at the low end of the usable Vref range
   The slicer had a 4-fin slvt NMOS pair and one trim bank steered onto an integrating node through 12-fin
   switches, with an identical bank held off on the other node. With Vref at tap 29 (0.319 V) at ss_0c and the
   trim at full scale, slicer R took 8 of 8 bits wrongly against its 1 mV input, and with doubled wire loads
   the trip loop found no trip point (``stage_timing``, schematic, 2026-12-21). The pair carries little current
   at 0.32 V, and the bank and its switches made the loaded node integrate at about half the speed of the other.
   The slicer now has a 20-fin pair on a 100-fin tail, a fixed bank on each integrating node selected by a NAND
   of each bit and the side's sign, and slvt regenerative NMOS. The same case then decided 35 ps or more before
   the end of its evaluation phase with doubled wire loads.

Trip points inside the simulator's tolerance
   With the rebuilt stage timing bench, slicer R at ff_0c (tap 34, trim −63) took 2 of 8 bits wrongly at 1 mV
   beyond its worst trip point, and at tt (tap 37, trim +63) a combination's loop ran out of reach while its trip
   point crept 1.5 mV over 10 ns. The same decks with ``reltol=1e-4`` put the ff_0c trip points 1.25 mV lower,
   took every bit, and held the tt trip points within 0.2 mV of each other. At ngspice's default tolerance of
   1e-3 a node of 0.38 V is resolved to a few tenths of a millivolt a step, which is the size of the effect the
   bench measures. The bench's trip and product decks now run at 1e-4, which costs about 1.4 times the CPU time.

Opening loop out of reach on the falling slicer
   In the CI run of ca33a5d the stage timing bench stopped at ss_105c with doubled wire loads, because slicer F's
   opening loop decided 1 at every test and ended at its reach, 7.9 mV from the trip point that the bench
   clock's deck had found. With the tighter tolerance, slicer F's trip points at full trim lay 2.6 to more than 7.9 mV from the
   bench clock's there (tap 29, trim −63: −15.7 mV against −8.8 mV), while slicer R's lay within 1.3 mV. Slicer F
   takes its clock from ``clkb``, whose edges are not those of the bench clock, and the trim's offset follows the
   edge. The opening loop now starts with an 8 mV step and reaches 15.8 mV.

Strobe pair at a 4 ps step
   The duty bench's strobe pair gave an even/odd split of 6.40 ps at code 0 and 9.70 ps of positive range at
   tt with a 4 ps maximum step, against 6.78 ps and 10.57 ps at 2 ps. A run with twice the settling and 1.5
   times the measured periods at 2 ps agreed with the shorter one within 0.01 ps, so the error was the step.
   The pair decks run at 2 ps.

Detector trip points from its comparator alone
   To save the whole detector's bisection decks, the duty bench first took the detector's trip points from its
   comparator alone, with the same mismatch draw and its inputs at the pads' common mode. The whole detector
   trips 4.1 to 4.5 mV below its comparator alone at tt (21.81 against 26.12 mV untrimmed) and 5 to 6 mV below at
   the logic's trims, which the check at the logic's trim caught. The clocked comparator's kickback averages into
   the filter's 50 kΩ and 250 fF, so the detector's DC trip point is not the comparator's. The trip points at
   trims 0, ±4 and ±16 now come from whole detectors and the comparator alone gives only the trim's shape beyond
   them. With whole detectors at 0 and ±16 alone, the view was 1.0 mV off at the logic's trim at ss_105c,
   because the binary bank is not smooth between them. The slicers' offset deck holds ``tsign`` high at trim 0,
   where the logic's trim 0 has it low. Each select is a NAND of its bit and the side's sign, so at magnitude 0
   no plate moves with the sign, but the two have not been compared in a run.

Comparator twice in the duty bench's netlist
   The bench's netlist holds ``zss_slicer`` once as a cell of its own and once brought along by ``zss_dcdet``,
   and the mismatch copy of the comparator stopped on two definitions. The bench now takes one copy where the
   definitions are the same, and stops where they differ.

Model
-----

Write edges that superposition could not carry
   The model's peak-distortion write eye at ss_105c was 0.859 UI against the lane's transistor eye of 0.784 UI,
   although a worst case over every pattern must not be wider, and on the lane's own bits it was 11.2 % wider.
   One pair of edge responses, fitted to 40 bits of
   PRBS7, held neither the serialiser's four bit positions nor the delay that grows with the run of equal bits
   before a change (about 5 ps more after four or more bits than superposed edges give, in the driver-alone
   run). The model now fits a pair for each bit position and each run class (one to four or more bits) to four
   periods of PRBS7, each response from a UI before its change, and every eye is the worst of the positions.
   The model's eye is then 0.771 UI at ss_105c, and the width error 4.1 %.

Short write pattern with a light pull
   With a 172-bit write pattern and a pull of 0.01 towards each direction's mean response, the lane at ss_105c
   stopped on the far end's response, 42 mV off at its lead end against a 38 mV limit, and at ss_0c the same
   happened with a pull of 0.3. The pattern barely constrains the UI before each change. That UI is now held
   with a weight of 3, and the fit settles at tt, ss_0c and ss_105c.

ZQ calibration
--------------

Carry step of the fractional legs
   With each fractional leg exactly a half, a quarter and an eighth of a whole leg, the pull-up's step from
   code 39 to 40 (4 7/8 to 5 legs) measured 2.503 % at tt, over the plan's 2.5 %, because the 1/8 leg's 12
   fins for 12.5 leave its share a little short at the carry. Both 1/8 legs were made 0.8 % strong (20 Ω less
   in series), so the carry, a whole leg less the three fractional ones, falls under 2.5 %.

Larger shared inverters slowed the edges
   Thirteen-fin ``up`` and ``dn`` inverters, sized for the 11 % of load that the fractional legs add, made the
   pad's edges 0.7 ps slower at tt instead of faster, because the two-fin series gates before them then drive
   more. The inverters stay at 12 fins, which costs 0.2 ps.

Divider switches at mid supply
   Transmission gates between the divider's two resistors, which keep the halves symmetric, left VDD/2 up to
   6 mV low with two-fin lvt gates at ss_0c (2 mV with four fins), because at half supply both devices of a gate
   are weak and their resistance depends on which side is higher. A 16-fin P switch at the top and a 12-fin N
   switch at the bottom of 40 kΩ halves hold it within 0.5 mV at every corner.

Operating points of the ZQ block
   One operating point of ``zss_zq`` took about 600 Newton iterations with gmin stepping (1.2 CPU-s), and DC
   sweeps over the codes fell back to gmin stepping at nearly every code, so 2 instances over 72 codes took
   100 CPU-s and the 72 × 72 node table would have taken hours. Transients of the block ran at about 8 CPU-s
   an instance over the codes. The view is now taken on the replicas' output legs, copied out of the block's
   netlist with their gates on the rails, in one DC sweep of 10 CPU-s. The whole block is solved at the codes
   nearest the balance and the two agree within 0.01 mV at tt, ss_0c and ff_105c.

Comparator trim tables from three magnitudes
   With the comparator's trim simulated at magnitudes 0, 16 and 63 of each sign, the view put the offset at
   trim +6 3.5 mV away from the simulated one at tt, because at VDD/2 the trim adds about 4.3 mV a code at
   small codes and 2.3 mV a code on average. The tables now come from magnitudes 0, 4, 12 and 63. The binary
   bank does not follow a smooth curve between them (at tt it adds 3.3 mV a code from 4 to 6 and 4.1 mV a
   code from 6 to 12), so the view is still 1.7 to 2.9 mV from the simulated offset at the trims that the
   logic picks, and the bench prints the simulated residual.

Trim lines shared by the comparators of one deck
   The offset deck first held the trim lines of its seven comparators from two shared flop outputs, as the
   slicers' deck does. The untrimmed trip point came out 1 mV lower than with the comparator alone (26.61
   against 27.59 mV at tt). Each comparator now has its own lines from 100 Ω bench sources, and the deck gives
   the lone comparator's trip point.

Current of the stopped ZQ comparator
   The ``zq`` bench printed 15,000 to 26,000 nA with ``en`` low, because the operating point found the stopped
   comparator's output latch balanced, with 12.75 µA through each side at ff_0c. With its clock stopped both of
   the latch's states and its balance point solve the circuit. ``cmp`` is now pulled low while ``en`` is low,
   and the divider's bottom switch stays on so ``mid`` rests at vss. The block draws 15.6 nA at ss_0c to
   2.04 µA at ff_105c.
