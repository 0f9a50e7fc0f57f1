Cells of the byte logic
=======================

The specification's target for ``zss_byte`` is 20,000 cells after synthesis on the slow Liberty, and the
shared-engine logic of commit 2618097 came to 20,278 in the flattened synthesis of ``doc/area.py``. Each step
below was measured with that synthesis (``read_slang``, ``synth``, ``dfflibmap`` and ``abc`` on the kit's RVT
Liberty at the slow corner with the flow's dont-use list), on the whole byte flattened or on one module alone
where the table says so, on 2026-12-20. The final logic passes all 16 cases of the ``logic`` bench and the unit
tests, and the rows at 18965, 18219 and 18404 cells passed the ``logic`` bench as well. The logic ends at 18882
cells, under the specification's 20,000 but above the 18,500 that was aimed at to leave room for the flow.

Steps
-----

The byte was synthesised flattened after each group of changes.

.. list-table::
   :header-rows: 1
   :widths: 80 20

   * - Logic
     - Cells
   * - Shared engines, commit 2618097
     - 20278
   * - One toggle synchroniser module, a trial count of one bit, the majority of the calibration counts taken
       in the engine, the calibration engine on one slicer a clock
     - 20249
   * - The capture slip in four explicit shift steps, the re-centring flags in the bits of the coarse-sweep flags
     - 19644
   * - The calibration engine taking the lowest ready lane
     - 19498
   * - Both slicers a clock again, the APB read data as an AND-OR of the lanes, the clock counts of training and
       re-centring read from the sequencer's counter, the interval under halving as its upper end and a 3-bit
       width, ``low_result`` in the bit of ``prev_pass``
     - 19078
   * - One adder for the middles, one for the quarter-window and half-width codes, one subtraction for the
       comparisons with the present code
     - 18965
   * - No reset on the gather's history and word, the capture's lane words, the DBI write word and the
       alignment's expected words
     - 18219
   * - The middle of an interval found by moving the code half the width, the UI measured with its own adder
       again
     - 18404
   * - Reset restored on the capture's lane words, the gather's history and the DBI write word
     - 18962
   * - No reset on the trial and calibration counts and the search engine's marks, edges and interval
     - 18882

Single modules, synthesised alone the same way:

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Module
     - Logic
     - Cells
   * - ``zss_capture``
     - ``(pair << slip) >> 16``, then four explicit shift steps, then no reset on the lane words
     - 2690, 2326, 2123
   * - ``zss_search``
     - 2618097, then shared flags, the interval as a width, ``low_result`` shared, shared adders, the middle
       without an adder
     - 3711, 3593, 3376, 3363, 3203, 3281
   * - ``zss_regs``
     - Read data through a chain of multiplexers, then as an AND-OR
     - 2118, 2025

Yosys maps a register without reset to ``DFFHQx4``, which has a true output, and one with an asynchronous
reset to ``DFFASRHQNx1``, the kit's only flop with such a reset, whose output is inverted. A register that
loses its reset can therefore also lose an inverter a bit. The final byte holds 823 flops of the first kind and
2653 of the second.

Registers without reset
-----------------------

With no reset on the capture's lane words, the gather's history and word, the DBI write word and the
alignment's expected words, the byte came to 18219 cells and passed the ``logic`` bench, whose reset test reads
only the byte's outputs. Two unit tests of ``tb/test_datapath.py`` then failed: the DBI test reads the write
word one picosecond after reset is asserted, and the read-alignment test reads the capture's words after every
word clock from reset, so a slip that takes bits of an unloaded previous word, or a first gathered word with an
unloaded history, shows unknown bits. Those registers have their reset again. The gather's word, which the
capture takes only after its load toggle, stays without one.

Registers without reset save cells only where the inverter behind the flop cannot be folded into the logic it
drives. Synthesised alone, ``zss_rd4to16`` fell from 197 to 166 cells without a reset on its word, and
``zss_calcount`` from 130 to 113 without one on its count and ones, but the flattened byte fell by 80 cells for
those two, the trial count and the search fields together. These variants were measured on the flattened byte
and not kept:

.. list-table::
   :header-rows: 1
   :widths: 80 20

   * - Variant of the final logic
     - Cells
   * - Final logic
     - 18882
   * - Search flags without reset as well
     - 18886
   * - One adder for every middle again, with the span written directly
     - 18912
   * - Calibration engine on one slicer a clock, lowest lane first
     - 18941

Synthesised alone, the calibration engine without a reset on its final-step fields came to 1961 cells against
1965, and a gather that stages the word at count 0 and needs only 12 bits of history to 168 against 166.

Timing of the shared adder
--------------------------

With one adder for every middle, the middle of an interval took the interval's lower end, itself the upper end
less the 3-bit width, so two ripple adders followed the register-file read in series. The stock flow's
synthesis, timed by OpenSTA at the slow corner before placement and repair, left the 27 span registers up to
120 ps short of the 2 ns word clock, the only word-clock endpoints short of it. The middle is now the code
moved by half the width towards the far end, and the span is written from that width directly. The same
check then gave 50.7 ps of slack on the word clock at commit 709543f. At commit acd62a2 the worst register path
on the word clock has 30.4 ps (the search engine's codes), and the worst word-clock endpoint is the ``div_rst``
output at -348.1 ps, whose fanout to the gathers' resets is still unbuffered at that point. The replicated logic
of commit c9c7edf gave -1274.7 ps on the same check, also on ``div_rst``, and its routed flow at commit a34d684,
with the same RTL, met every timing row (attempt record "Routed flow in the sign-off budget"). The change cost
185 cells.

Calibration one slicer a clock
------------------------------

Visiting one slicer a clock instead of both slicers of a lane halves the successive-approximation logic but
reads the state through an 18-way selection instead of two 9-way ones. With the round-robin visit order the
engine fell from 2180 to 2134 cells, and calibration grew from 192 to 234 word clocks (case
``calibration_converges``), because nine lanes then take 18 clocks a round, longer than the round trip of a
coarse count (ten strobe periods at 1 GHz, five word clocks, and the two synchronisers).
With the lowest lane first it came to 1915 cells and 304 word clocks. Both slicers a clock with the lowest lane
first gave 1965 cells and 192 word clocks, so that version was kept: 50 cells did not pay for 112 word clocks
of every training.

Shared checkers and fewer resets
--------------------------------

The routed flow's cost follows its wire and pins, so the byte was made smaller again on 2026-12-21, measured
with the same flattened synthesis of ``doc/area.py``. The logic of commit aeedf19, with the registered search
read and one lowest-request encoder shared by two engines, came to 18922 cells.

.. list-table::
   :header-rows: 1
   :widths: 80 20

   * - Logic
     - Cells
   * - Commit aeedf19
     - 18922
   * - The PRBS7 check of read words on the lanes' trial checkers, in place of nine 16-bit checkers on the word
       register: each lane's wrong bits are summed over a word in its ``zss_rd4to16``, loaded with the word and
       added on the word clock (commit 11412f5)
     - 18237
   * - No reset on the calibration engine's slicer codes and final-step fields (commit 94ee320)
     - 18297
   * - No reset on the trial checkers' PRBS7 state, which every trial and every check clears first
       (commit 0184dd2)
     - 18133
   * - The count of wrong bits registered in the trial checker and the error sum sampled a clock before it is
       added, for timing at the slow corner (commit bb90e93)
     - 18250
   * - Merged with the sequencing fixes of the fourth design review: per-lane recalibration requests and
       trim commits, codes handed over in the sequence's last clock, registered calibration counts
       (commit b0260d5)
     - 18491
   * - The DBI encoder deciding on the ungated data and on the idle word, with the write valid selecting at
       its register, for timing at the slow corner (commit f94dda2)
     - 18934

Each row passed all 16 cases of the ``logic`` bench with no unknown output after reset. The nine word checkers
cost 2079 cells with the hierarchy kept, and the error sums that replace them cost 1112 (the sum in each
gather, the count on the word clock and the restart in each trial checker), which is why the flattened byte
fell by 685 cells and not by the checkers' whole size. A register that loses its reset maps to ``DFFHQx4``
and gains the inverter that the inverted output of ``DFFASRHQNx1`` had saved, so the calibration engine grew by
60 cells. It still pays in the routed block, because each flop with an asynchronous reset brings a tie cell for
its set input.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Logic
     - Cells
     - Flops with reset
     - Flops without
   * - Commit aeedf19
     - 18922
     - 2658
     - 886
   * - Read-word check on the trial checkers
     - 18237
     - 2623
     - 976
   * - Calibration fields without reset
     - 18297
     - 2353
     - 1246
   * - Trial checkers without reset
     - 18133
     - 2218
     - 1381
   * - Error sums registered
     - 18250
     - 2219
     - 1453

Counted on the RTL instead (Yosys ``read_slang``, ``proc``, ``flatten`` and ``opt`` on the whole byte), the
flop bits with an asynchronous reset fell from 2695 to 2220, and those without rose from 838 to 1414. With
``proc`` alone, as in the attempt record "Routed flow in the sign-off budget", the counts are 2696 and 838
against 2365 and 1270, because the trial checkers' reset is then still a reset input tied inactive.

The last two rows passed all 22 cases of the ``logic`` bench. The byte ends at 18934 cells, above the 16,800
that the plan aims at, although its routed flow met its rows in 163 CPU-minutes inside the sign-off run
(attempt record "Routed flow in the sign-off budget", attempt 14). The DBI write
word and the capture's words keep their reset, because two unit tests of ``tb/test_datapath.py`` read them
before their first load (section "Registers without reset" above).

ABC's area script
-----------------

The stock flow picks ABC's area script with ``ABC_AREA=1`` (``synth_preamble.tcl`` then passes
``abc_area.script`` to ``abc`` instead of ``abc_speed.script``). On the logic of commit 11412f5 the flow's own
synthesis (``flow.py constraints``, one thread) gave 20,899 cells and 2,996 µm² with the speed script and
22,225 cells and 3,047 µm² with the area script, of which 1,828 and 1,489 are buffers. The area script maps
more inverters (3,515 against 2,151), so it makes the byte larger, and the flow keeps the speed script.
