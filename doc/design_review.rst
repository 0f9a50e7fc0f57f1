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
     - ``delayline`` bench (range). Logic case ``skew_sweep_ff_0c`` (skew swept over 1 UI at ff_0c), and the
       ``model`` bench's training sweep at every corner.
   * - F3
     - With "sign unchanged at the end code" as the failure test, every successful calibration sets
       ``cal_fail`` (+10 mV offset, 4 mV LSB ends at -8 mV with the output still 1).
     - Blocks rows
     - ``cal_fail`` only when the sign does not change even at full-scale magnitude.
     - Logic cases ``calibration_converges`` and ``calibration_fails``.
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
     - Logic cases ``skew_sweep_ff_0c`` and ``strobe_offsets`` (four strobe-to-word-clock offsets).
   * - F6
     - A read model that knows only the code table, not the insertion delay and aperture, samples 45 to 50 ps
       early at ss.
     - Blocks rows
     - Absolute RDQS-pad-to-sampling-instant delay per code, and DQ-pad-to-slicer delay, from the transistors
       at the same corner.
     - The model takes the absolute strobe timing at five codes and the aperture from the transistors at its
       corner. The ``model`` bench sweeps a DQ step across the strobe at codes 0, 128 and 255 at ss_0c and
       ff_0c (``strobe_model_error_ui``, at most 0.05 UI).
   * - F7
     - A strobe parked between bursts sets ``strobe_timeout`` during writes, and calibration at power-up has no
       slicer clock.
     - Degrades margin
     - The time-out runs only while a read, training read or calibration waits, and calibration clocks the
       slicers from the local clock through ``zss_dqsrx``.
     - ``zss_dqsrx`` has the ``cal`` and ``lclk`` ports. Logic cases ``writes_with_strobe_parked`` and
       ``stuck_strobe`` (also a strobe stopped mid-sweep).
   * - F8
     - A 5-bit trim needs a 1.24:1 window of step sizes over corners while I/gm alone moves 1.38:1, so the first
       step at ff_105c is 12 to 17 mV.
     - Degrades margin
     - Sign and 6-bit magnitude, thermometer-weighted, input pair with I/gm of at least 0.1 V at ss_0c.
     - The ``offset`` bench (``sampler_trim_step``, ``sampler_offset_trimmed``).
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
     - Logic cases ``read_order_and_alignment`` and ``strobe_offsets``.
   * - R2
     - A coarse deskew sweep 48 ps apart at ss can step over a 38 ps failing gap between two passing windows;
       the fine search then centres on the data transition.
     - Blocks rows
     - Sweep every fourth code (at most 16 ps at ss) and refine both edges of one window, about 70 trials and
       1,250 word clocks.
     - Logic case ``skew_sweep_ff_0c`` and ``training_clocks`` of the ``model`` bench.
   * - R3
     - With no postamble, the last word of a read never reaches the word register, because every stage up to
       it is clocked by the strobe.
     - Blocks rows
     - The memory die keeps RDQS toggling for 12 strobe cycles after the last bit.
     - Logic case ``single_read_idle_strobe``.
   * - R4
     - Nothing sets the launch edge of the nibble given to the serialiser, so an RTL clocked from ph0 changes d0
       in the middle of its own window.
     - Blocks rows
     - The RTL launches the nibble from the rising edge of ph180, and the serialiser's setup and hold window
       becomes an output constraint of the flow.
     - The write lane launches the nibble 100 ps after ph180. The flow's constraints hold the nibble to 5 to
       260 ps after the ph180 edge, and ``make flow`` times it at both corners (datasheet, Logic flow).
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
     - Amended by W5 below: a Vref write sets a calibration-due status instead. Logic case
       ``vref_write_then_read_during_cal``.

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

Review of the first lane
------------------------

The first lane was read as a designer would (netlists, benches and the waveforms of its ss_0c run) and run on a
fresh clone. A further reading took the plan's logic, model and training against the specification and the
lane's measured figures. Each case below names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The lane costs about 840 CPU-s a corner (3 CPU-s a bit). Its ss_0c write deck took 349 s for 140 bits with
       KLU, 338 s with Sparse, 345 s with trtol 7, 374 s with Gear and 275 s with a 4 ps maximum step, and a
       later CI machine may have 2 cores with a 120-minute limit.
     - Blocks CI
     - Lane decks at a 4 ps maximum step, the model's block decks within 4 CPU-minutes a corner, and every bench
       prints ``cpu_s``. The whole ``signoff run`` must stay within 180 CPU-minutes.
     - The datasheet's table of CPU time by bench, from the CI run.
   * - V2
     - The strobe's insertion delay at code 0 moves from 398 to 423 ps between ss_0c and ss_105c (227 to 244 ps
       at ff) and DQ has no matching delay, so a lane trained cold samples 17 to 25 ps off centre hot.
     - Degrades margin
     - A re-centring command in ``zss_train`` re-finds the window's edges around the present code. The model
       reports the read margin of a lane trained at one end of the temperature range and read at the other.
     - ``model`` bench at ss and ff (drift margins); logic cases of re-centring after a 25 ps move.
   * - V3
     - The read eye at the controller pad is 0.968 UI at every corner because the bench's 20 ps edges set it, so
       nothing shows where the trained strobe samples.
     - Degrades margin
     - The lane prints the setup and hold left at the slicer inputs after training, and the model prints its
       read margin at 1e-15.
     - ``lane`` bench at every corner (``read_setup_ps``, ``read_hold_ps``); ``model`` bench
       (``read_margin_ui``).
   * - V4
     - Codes, trims, the Vref code and the leg selects were driven from 100 Ω bench sources, while the product
       drives them from flops, and the varactor code lines take the strobe's kickback (c7 carries 16 × 24 fins).
       The 1:2 stages' outputs had no load but their wire.
     - Degrades margin
     - The lane drives the static controls through a kit standard cell and loads ``q0`` to ``q3`` with the
       input of the kit flop that ``zss_rd4to16`` uses.
     - ``lane`` bench (``v4_delay_change_ps``, the strobe delay at one code with the cell drive against the
       100 Ω drive).
   * - V5
     - The specification counts clock buffers in the energy, but the four 2 GHz phases came from bench sources,
       so the energy that charges the serialiser's phase inputs was not counted.
     - Understates a row
     - The energy of the clock buffers is counted in ``energy_pj``.
     - ``lane`` bench (``clock_energy_pj``) and the datasheet's energy table.
   * - V6
     - ``make lane`` on a fresh clone ran the tt lane for 8.4 minutes, printed nothing until the end, and then
       exited 1 because ``signoff sim`` found the lane's four model rows not measured.
     - Blocks the first command
     - The lane prints the model rows, and ``make lane`` shows the lane's log as it grows.
     - ``make lane`` on a fresh clone.
   * - W1
     - The model needs the strobe delay of every code at every corner in both benches, and all 256 codes cost
       about 120 CPU-minutes a corner.
     - Blocks CI
     - Five codes are simulated and the others are built from the line's unit-load structure.
     - A unit test holds the construction against the full sweep recorded at tt by ``make delayline-full``.
   * - W2
     - A 0.9 UI slicer window needs 1.9 UI of range to fit whole and the line has 1.61 UI at ff_0c, so for skews
       of about −0.11 to −0.22 UI at ff_105c no whole window lies in range.
     - Blocks rows
     - The code is placed half a UI (in codes) from the centre of the failing gap, on the side inside the range.
     - Logic case: the skew swept over 1 UI in eight or more steps at ff_0c, every bit within 0.05 UI of the
       model's eye centre.
   * - W3
     - Every fourth of 256 codes is 64 trials. With refinement, alignment, capture phase and calibration, training
       takes about 1,300 word clocks against the plan's 1,200, and a re-sweep would pass 2,000.
     - Degrades margin
     - The sweep stops once a failing gap and half a UI beyond it are seen, and a trial is one PRBS7 period plus
       the synchroniser.
     - ``training_clocks`` of the ``model`` bench at every corner, the worst of a skew sweep.
   * - W4
     - Trained at ss_0c at code 70 the window is codes 10 to 130. At 105 °C it lies at about −17 to 93, so
       re-centring finds no left edge and centres a clipped window 8 ps off.
     - Degrades margin
     - Re-centring keeps the trained window width and, with one edge out of range, places the code half that
       width from the edge that is found.
     - Logic case: re-centring with one edge pushed out of range.
   * - W5
     - If reads wait for calibration after a Vref write, the die still sends its burst at its fixed latency,
       calibration holds the shared receiver on ``lclk``, the burst is lost, and the toggle from ``lclk`` keeps
       the time-out quiet.
     - Blocks rows
     - A Vref write sets a calibration-due status that reads do not wait on. Calibration runs by command in an
       idle gap, and a read during calibration raises an error flag.
     - Logic case: a Vref write, then a read during calibration.

Third review: the built slice
-----------------------------

The built slice was read block by block, with short decks of its own at ss_0c, ss_105c and ff_0c, the lane logs
of a CI run at every corner, a synthesis of the logic with its hierarchy kept, and the flow on a reduced byte.
The plan was then amended, and the amendment was read once more against the specification, the locked limits
and the built slice's figures (Y1 to Y5). Cases whose part is not built yet name that part, and their rows are
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - ``zss_byte`` is about 42,000 cells, 20,288 of them in nine copies of the window search. Its routed flow
       costs 241 CPU-minutes and runs outside ``signoff run``, so the six flow rows are never judged in CI. A
       two-lane byte of 10,636 cells still took 86 to 94 CPU-minutes.
     - Blocks rows
     - One shared search engine, one alignment comparator bank and one interleaved calibration engine, each
       with its lanes' state in a register file. The flow is a bench of the run.
     - Cells and flops by part in the datasheet. The ``flow`` bench of ``signoff run`` meets all six flow rows,
       in 163 CPU-minutes inside the CI run of 0db2acc (67.2 minutes on 8 cores), attempts record "Routed flow
       in the sign-off budget".
   * - X2
     - At ss_0c with the trim at ±63 and 1 to 3 mV at the slicer, its output settles 119 to 135 ps after the
       clock, which leaves 22 to 34 ps to the 1:2 stage's capture. ``stage_timing`` ties every trim to 0, clocks
       from ideal pulses, and no row uses it.
     - Degrades margin
     - Each 1:2 stage captures through four inverters, about 45 ps after the divider's edge, and the trim bank
       has its own precharge.
     - Rows ``stage_margin`` at every corner and ``stage_margin_wire2x`` at the slow corners. The second is not
       met yet: with doubled wire loads slicer R decides 118 ps or more after its clock at tap 36 and full trim.
       Eight attempts are recorded in "Slicer decision with doubled wire loads".
   * - X3
     - At ss_0c the slicer never decides at Vref taps 0, 8 and 12, and only at ±30 mV at tap 16, though the
       datasheet offered 0.25 to 0.75 VDD.
     - Degrades margin
     - The datasheet states the usable range, taps 36 to 63, at whose ends ``stage_margin`` is measured. It does
       not yet include VDD/2 (tap 32, every lane's reset value): there slicer R at ss_0c took 1 of 8 bits
       wrongly at full trim. A slicer with fixed trim banks decided there but lost ``stage_margin`` at three
       corners (attempts record "Slicer decision with doubled wire loads"), so this case stays open.
     - ``stage_margin`` at both ends of the stated range.
   * - X4
     - No row judges the read side. The read margin, the margin after a temperature swing (0.095 UI at ss_105c
       before re-centring) and the stage timing are printed or not run, and the read eye width reads 0.968 UI
       everywhere because the memory's edges set it.
     - Degrades margin
     - Rows on the read margin, after re-centring and with supply noise, and on the stage margin.
     - ``read_margin`` and ``stage_margin`` in the run. ``read_margin_recentred`` and
       ``read_margin_supply_noise`` are not built yet (the model's re-centred read and the supply model).
   * - X5
     - The lane's leg count is chosen by the bench from a driver run at each corner. The product has only
       ``LEGS``, reset to six legs, which give 61 to 70 Ω at ss, and no impedance calibration.
     - Degrades margin
     - ``zss_zq`` replica and comparator, and a ZQ sequence in the logic whose codes the lane uses.
     - Row ``driver_impedance_cal`` (``zq`` bench) in the run. The ``model`` and ``lane`` benches run the
       logic's ZQ calibration on their own block runs and use its codes, and the ``latency`` bench the reset
       codes. Logic cases ``zq_converges`` and ``zq_out_of_reach``.
   * - X6
     - The bench's write phases are in exact quadrature and RDQS_t/c are exact complements at 50 %, so neither
       the serialiser's even/odd split nor the falling slicer's offset from the memory's strobe is exercised.
       The strobe path alone splits the rising and falling instants by −5 to +6 ps.
     - Degrades margin
     - Phases 3 ps out of quadrature and RDQS at 48 % with 3 ps of t/c skew in the benches, and a duty trim on
       the write side.
     - The ``stage_timing`` bench drives the strobe receiver from the memory's strobe model. Every bench that
       drives the serialiser carries the phase error, and rows ``write_duty_trimmed`` and
       ``write_duty_trim_range`` (``duty`` bench) are in the run, with the lane on the logic's duty code. Not
       built yet for the lane and the model's read blocks (RDQS at 48 %).
   * - X7
     - At ss_0c, 10 mV less supply delays the slicer clocks by 11.4 ps at code 0 and 15.8 ps at code 255 (4.5 to
       7.7 ps at ff_0c). DQ has no matching delay, and every deck runs from an ideal supply.
     - Degrades margin
     - A shorter insertion delay and a filtered strobe supply, with the supply model in the benches.
     - Not built yet (supply model and the strobe path's fix, row ``read_margin_supply_noise``).
   * - X8
     - The model's noise-free write eye is wider than the transistor PRBS7 eye at ss_0c (0.878 against
       0.848 UI) and ss_105c (0.866 against 0.816 UI), though a peak-distortion eye is a worst case.
     - Degrades margin (of the model)
     - Four edge-response pairs, one for each of the serialiser's bit positions.
     - The model fits a pair for each bit position and each run of one to four or more equal bits before the
       change, because the positions alone left the eye 9 % too wide at ss_105c (attempts record "Write edges
       by bit position"). Row ``model_width_agreement`` in the run (at most 4.04 %, ss_105c, in the CI run of
       7efa0b3), and ``tests/test_model_serial.py`` holds the model's eye against a recorded ss_105c transistor
       eye at duty code 0. With the logic's duty code the model's eye on the lane's bits is still 0.008 to
       0.032 UI wider than the transistor eye, so this case is not closed.
   * - X9
     - The lane's read deck starts from zero and Vref settles with a 9 ns time constant, so it sits 2.4 to
       4.9 mV under its tap at every sampling instant.
     - Bench flaw
     - Every node of the Vref ladder and the slicers' input gates start at the operating point of the ladder
       alone, and a bench switch holds Vref at its tap until 0.1 ns before the first strobe edge.
     - The ``lane`` bench prints ``read_vref_first_mv``, Vref's distance from its tap at the first sampling
       instant: −0.25 to −0.60 mV at every corner in the CI run of 9f3c5e9 (−0.53 mV at ff_0c, where the
       switch also lets the deck find its operating point).
   * - X10
     - With every wire load doubled the trim reach falls to ±77 mV at ss_0c, and the model's driver overlay (6.4
       to 7.5 %), channel overlay (5.3 %) and width error (23.6 % at ss_105c) pass their limits.
     - Degrades margin
     - A trim reach of at least 100 mV with doubled wire loads, and the model's four bit positions.
     - Row ``sampler_trim_range_wire2x``. ``make wire2x`` has not been run since the model's bit positions were
       built, so the doubled-wire model figures in the wire-load record are those of the earlier model.
   * - Y1
     - A 2 Ω and 1.6 nF strobe-supply filter passes a 10 MHz tone at 0.98, and after a parked strobe its drop
       builds with τ = 3.2 ns, so the first word is sampled 6.6 ps early.
     - Blocks rows
     - The bench's tones are the die and package band (50, 150 and 500 MHz), the insertion delay is shortened,
       and the first bit after a parked strobe is sampled within 2 ps of a running strobe.
     - Not built yet (supply model, row ``read_margin_supply_noise``).
   * - Y2
     - One comparator bit per whole leg cannot pick the nearer count (−16 % at ff, +16 % at tt), and the
       pull-down is never calibrated.
     - Blocks rows
     - Fractional legs of 1/2, 1/4 and 1/8, separate pull-up and pull-down codes, a one-sided search, its own
       VDD/2 divider, and the pull-down calibrated against the calibrated pull-up.
     - Row ``driver_impedance_cal`` (``zq`` bench). The step into five legs is 2.48 % on both sides at tt,
       ss_0c and ff_0c (``python3 -m zss.driver``). Logic case ``zq_out_of_reach``.
   * - Y3
     - Moving ph90 and ph270 by s moves the even/odd split by 2s, so a 1 ps step alone leaves ±1.0 ps, and a
       comparator trim step and the filter's ripple add about 2 ps more.
     - Blocks rows
     - A phase step of at most 0.25 ps with a 4-bit magnitude, the mean of the straight and swapped searches in
       duty codes, and two poles or τ ≥ 40 ns.
     - Rows ``write_duty_trimmed`` and ``write_duty_trim_range`` (``duty`` bench). The step is one-fin units,
       0.30 ps of phase at ff_0c and 0.41 ps at ss_0c, over the 0.25 ps aimed at, because a smaller step would not
       reach the untrimmed split at ff with four bits. The detector's comparator is trimmed first, and the logic
       keeps the code nearest balance among the mean's neighbours. Logic cases ``duty_converges`` and
       ``duty_never_flips``.
   * - Y4
     - The trim bank that meets ±100 mV at 1× wires gives +76.4 / −78.6 mV with 2× wires. Restoring it takes
       about 17 % more capacitance on the integrating nodes, where the stage margin was 22 ps.
     - Blocks rows
     - Not met yet. Steps of 145 and 190 aF left the slicer without a decision inside its phase with doubled
       wire loads, so the steps stay at 110 aF, and the bank's own precharge raises the reach with doubled wire
       loads from 77 to 87.5 mV. A bank fixed on each integrating node with an 8-fin input pair reached 105.5 mV
       and met ``stage_margin_wire2x``, but lost ``stage_margin`` at ss_105c and ff_105c with 1× wires, so it
       is not kept.
     - Rows ``sampler_trim_range_wire2x`` and ``stage_margin_wire2x``.
   * - Y5
     - With RDQS at 48 % the high phase of the strobe is 120 ps, so slicer R's stage loses 5 ps, and the line's
       rise/fall split and the receiver's duty error can add to it.
     - Degrades margin
     - The 1:2 stages capture about 45 ps after the divider's edge, through four inverters, so the stage clocked
       in the strobe's shorter phase keeps its setup.
     - ``stage_margin``, whose strobe comes from the memory's strobe model through the receiver and a delay
       line.

Fourth review: the compact byte and the read side at the slicers
----------------------------------------------------------------

The slice was read again after the compact byte: the read side's netlists and the stage timing bench, with the
bench's own product deck run with probes at ff_105c, ss_0c and ss_0c with doubled wire loads, and the byte's
RTL, constraints and flow record, with review cases run in the logic bench. Kickback on Vref and DQ and an
incomplete precharge were measured and are not the cause of S1 to S3. The amended plan was then read once more
against the specification, the locked limits and these figures (U1 to U4).

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The divider loads the delay line's outputs differently in its two states, so the slicer clocks' edges
       alternate by about 1.4 ps, and the capacitive trim's offset follows the edge at about 1 mV a ps. At
       ff_105c, tap 63 and trim +63 slicer F's trip point differs by 0.75 mV between the divider's states.
     - Blocks rows
     - A clock buffer for each slicer and a matched one for the divider. The stage timing bench finds the trip
       points for each divider state and previous decision.
     - Row ``slicer_trip_spread`` (the ``stage_timing`` bench finds four trip points a slicer on the product's
       clocks). At ss_0c the spread was 0.6 mV with 1× wires, and 0.4 mV at ff_105c (``signoff sim``,
       schematic, 2026-12-21).
   * - S2
     - Every lane runs at its reset tap 32, the eye's centre, outside the stated range of taps 36 to 63. At
       ss_0c, tap 32 and trim +63 slicer R's output latch changes 125 to 132 ps after its clock against a
       117 ps high phase, so it takes 1 of 8 bits wrongly.
     - Blocks rows
     - The usable range contains 0.32 to 0.38 V at the corner's supply, and the stage rows are held at both of
       its ends.
     - Rows ``stage_margin``, ``stage_margin_wire2x`` and ``slicer_decision_margin`` at taps 29 and 41 (ss),
       26 and 37 (tt) and 23 and 34 (ff). Every lane still resets to tap 32, inside the range at every supply.
   * - S3
     - At ss_0c, tap 36 and trim +63 the slicer decides 106 to 115 ps into a 117 ps phase, about 2 ps to
       spare, while the stage margin reads 33.8 ps, because a decision after the phase is erased by the
       precharge.
     - Degrades margin
     - The bench drives 1 mV beyond the worst trip point, referenced to the Vref tap, and prints the decision
       margin.
     - Rows ``slicer_decision_margin`` and ``slicer_decision_margin_wire2x``. At ss_0c with doubled wire loads
       the slicer decides 35 ps or more before its evaluation phase ends (``signoff sim``, schematic,
       2026-12-21).
   * - S4
     - The trim's gain follows the common mode (full scale ±102.9 mV at tap 32 and ±185.3 mV at tap 63 at
       ss_0c), and a Vref write only set ``cal_due``, so a slicer trimmed at tap 32 is about 48 mV off after a
       write of tap 63.
     - Degrades margin
     - A Vref write sets the lane's own recalibration request, and the sequencer calibrates the lane in the next
       idle gap.
     - Logic case ``vref_write_recalibrates_lane``, which failed on the RTL before the fix (no calibration
       started and lane 3's trims stayed at 0).
   * - S5
     - The plates of clear trim bits and the held-off bank have no DC path and drift in the benches.
     - Degrades margin
     - Every capacitor plate has a DC path.
     - Every plate of the trim banks is tied to vdd while the slicer precharges, so a clear plate floats only
       while it evaluates. Read in ``zss_slicer``, and run in the ``offset`` and ``stage_timing`` benches.
   * - T1
     - With the PRBS check on during training the memory's stream never restarts from its seed, so training
       ends with slips 7 and phase 0 on every lane and every later read is bit-shifted.
     - Blocks rows
     - Training reads restart the memory's PRBS whatever the check mode is.
     - Logic case ``train_with_prbs_check``, which failed on the RTL before the fix (slips 7 and phase 0 on
       every lane, and the reads after training shifted).
   * - T2
     - ``zss_calcount`` added the slicer bit unregistered, and the calibration multicycle relaxed those input
       paths on the 2 GHz input delays while ``rclk`` runs at 1 GHz.
     - Degrades margin
     - The counters count registered bits, and the multicycle covers only paths between flops.
     - Row ``flow_constraints`` and the flow's slacks. On the constraint check's synthesis at the slow
       corner, ``rd_q[3]`` now reaches only the gather's input register, within one 500 ps strobe period
       (27.7 ps of slack), where it reached lane 0's offset counter under the two-period exception before
       the fix. No logic case, because a zero-delay simulation cannot show it.
   * - T3
     - At the end of calibration the trims showed their old register values for two word clocks.
     - Degrades margin
     - A sequence hands its codes to the registers in the clock in which it stops driving them.
     - Logic case ``codes_handed_over`` (calibration commit, and the calibration inside training), which
       failed on the RTL before the fix.
   * - T4
     - At the end of training or re-centring the delay codes, slips and capture phase showed old values for one
       word clock while the postamble strobe runs, so a code step can put a runt pulse on ``rclk``.
     - Blocks rows
     - As T3. A code step down while the strobe runs shortens the pulses in flight to less than the 109 ps
       evaluation phase, so the bits sampled while a code step passes through the line are not valid.
     - Logic case ``codes_handed_over`` (training and re-centring commits), which failed on the RTL before
       the fix. The ``delayline`` bench's carry deck steps the code across every carry while the strobe runs
       and counts runts on the line's, slicers' and divider's clocks and the divider's slips. It found
       twelve runts at the 127 to 128 carry at ss_0c on the line without code buffers, and none since on
       its own sequence, whose large steps all go up.
   * - T5
     - ``cal_due`` was cleared by a calibration that failed.
     - Cosmetic
     - It is cleared only by a calibration that succeeds.
     - Logic case ``failed_calibration_keeps_cal_due``, which failed on the RTL before the fix.
   * - U1
     - The full-trim decision times fit t = a + k/(Vcm − V0) with V0 = 0.23 to 0.25 V at ss_0c, which leaves
       no decision at tap 24, yet no eye centre at 0.665 V lies below tap 31.5.
     - Blocks rows
     - The usable range is set in volts (0.32 to 0.38 V at every corner), and the slicer is sized at ss_0c
       with doubled wire loads at 0.32 V on a 109 ps phase.
     - Rows ``slicer_decision_margin`` and ``stage_margin`` at both ends of the range, with the 20-fin input pair
       and a fixed trim bank on each integrating node.
   * - U2
     - The trim's full scale is about 0.504 × (Vcm − 0.131 V) at ss_0c, so a reach held at tap 32 is 0.79 of
       itself at tap 24, and a 6 mV step there is 7.2 mV at tap 40.
     - Degrades margin
     - The reach is held at the low end of the range, the step at the high end, and the offset run trims at
       the high end.
     - ``sampler_trim_range`` and ``sampler_trim_range_wire2x`` at the low end, ``sampler_trim_step`` and
       ``sampler_offset_trimmed`` at the high end (``offset`` bench).
   * - U3
     - With ``cal_due`` as the recalibration request, a slicer out of reach recalibrates in every idle gap and
       loses any read burst on nine lanes, and a second Vref write during a recalibration is lost.
     - Degrades margin
     - A per-lane request set by the write and cleared when the lane's calibration starts. A write during it
       aborts it and requests another, and ``cal_due`` stays the status flag.
     - Logic cases ``failed_recalibration_tried_once`` and ``second_vref_write_recalibrates``, which both
       failed on the RTL before the fix.
   * - U4
     - Sharing the read-word checkers gives about 16,800 cells, removing resets removes routed tie cells rather
       than synthesised ones, and a command bench stops at 30 minutes unless it sets ``minutes``.
     - Degrades margin
     - Targets of 16,800 cells after synthesis and 170 CPU-minutes of flow, and a run of at most 90 minutes
       (70 aimed at). The flow bench starts first with every core and its own ``minutes`` limit.
     - The ``flow`` bench of ``signoff run`` with the six flow rows, started first with every core and a
       110-minute limit. Cells by step in the attempts record "Cells of the byte logic", the flow's runs in
       "Routed flow in the sign-off budget", and the CPU time by bench and by flow stage in the datasheet's
       section "CPU time".

Fifth review: the run's cost, the write calibration and the slicer at the eye's centre
--------------------------------------------------------------------------------------

The slice was run whole on a fresh clone on a machine shared with other decks, and the run's cost was read
bench by bench against the plan's budget. The read side was checked at ss_0c near the eye's centre and with the
supplies crossed, with decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - The run took 97 minutes and 711 CPU-minutes uncontended (plan 70 minutes and 450 CPU-minutes, limit 90
       minutes), 288 of them in stage timing against 60. Shared with other decks it took 200 minutes, and the
       offset run at ss_0c with doubled wire loads was voided by its time-out.
     - Blocks rows
     - Stage timing runs its cases on small decks of the slicers, the divider and the 1:2 stages, driven by the
       delay line's node recorded earlier in the same run, with one case a corner checked on the whole read
       path. No bench run is longer than 20 minutes uncontended except the routed flow, and each ``minutes`` is
       at least twice the run's uncontended wall.
     - The CI run named in the README, with the CPU time and wall of every bench in the datasheet's section
       "CPU time". Stage timing still costs more than its 60 CPU-minutes (attempts record "Stage timing cost",
       attempt 6), and its small decks agree with the whole deck within 0.05 to 0.45 mV (attempts record
       "Stage deck agreement").
   * - Z2
     - The model phase cost 700 to 1,260 CPU-s in each of ten model and lane runs, 350 of them in two write
       decks of 508 bits.
     - Degrades margin
     - The write edges are fitted on a 172-bit pattern that holds every bit position, run class and direction
       twice (64 bits cannot, because the 32 changes alone take 80 bits of runs), drawn towards each
       direction's mean response. The driver alone is simulated only in lane runs.
     - ``model_phase_cpu_s`` of every model and lane run. ``tests/test_model_serial.py`` holds the short fit
       within 2 % of the 508-bit fit of the recorded ss_105c case and counts the pattern's coverage.
   * - Z3
     - The trimmed offset was 6.39 mV at ff_105c against a 5.5 mV step.
     - Degrades margin
     - The calibration's tables had no point between codes 2 and 16, where the bank steps by up to 8.62 mV at
       the carries 7 to 8 and 15 to 16. The bench now times each slicer at its final code and both codes beside
       it and calibrates again. The carries above 6 mV stay in the bank and no row holds them.
     - ``sampler_offset_trimmed`` (``offset`` bench, which prints each slicer's codes and the offsets beside
       them). Attempts record "Trim residual at the bank's carries".
   * - Z4
     - The trip spread was 0.8 mV at ss_0c against 1 mV, and clock-buffer mismatch was not in it.
     - Degrades margin
     - Every clock-buffer device of the slicers and the divider carries a fixed-seed draw in the stage timing
       bench. A study of the buffers alone found no spread from their mismatch, so no buffer was resized.
     - ``slicer_trip_spread`` at every corner. Attempts record "Trip spread with clock-buffer mismatch".
   * - Z5
     - Fixes were landed on runs that had failed or had not run whole.
     - Blocks rows
     - The work is closed only on a whole ``.ci/run`` of a fresh clone that passed.
     - The run named in the README.
   * - Z6
     - Nine lanes at one skew, ``UI_CODES`` at reset: no lane measured the UI, so training failed at 3 of 8
       skews at tt.
     - Blocks rows
     - A nominal 146-code UI where none is measured.
     - The ``model`` bench's matched rows.
   * - Z7
     - ``zss_rdpath`` had no ``rclk`` output, and ``rd_q`` was timed against the unloaded master node.
     - Blocks rows
     - A buffered ``rclk`` port, loaded in the read decks as the routed logic loads it; constraints retaken.
     - ``rd_q_change_window``, ``rclk_routed_load``.
