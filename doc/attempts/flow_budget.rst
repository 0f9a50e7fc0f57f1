Routed flow in the sign-off budget
==================================

The six flow rows (worst setup and hold slack at the slow and the fast corner, the derate and the detailed-route
violations) are judged on the routed byte. The whole ``signoff run`` must stay within 180 CPU-minutes, so that a
CI machine with two cores finishes inside its 120 minutes. The benches took 133 to 140 CPU-minutes in the CI
runs before the flow was built, and the ``constraints`` bench and the four planted faults add about 15 more, so
the routed flow would have to fit in about 25 CPU-minutes. Each attempt below ran the stock ORFS flow for ASAP7
on ``zss_byte`` (about 41,000 cells after synthesis, 5,100 of them flops) on the 8-core design machine,
2026-12-20. The CPU times are user plus system time from the flow's own stage logs.

Attempt 1: stock placement settings
-----------------------------------

Timing- and routability-driven global placement, timing repair at the floorplan on wire-load models, and the
flow's reports after every stage. The run was stopped after detailed placement to change the constraints.

.. list-table::
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 129
   * - Floorplan, with timing repair
     - 107
   * - Global placement (both passes) and pin placement
     - 552
   * - Resizing and detailed placement
     - 239
   * - Up to detailed placement
     - 1027 (17 CPU-minutes)

Attempt 2: placement without timing or routability
--------------------------------------------------

Global placement neither timing- nor routability-driven, the synthesis buffers removed at the floorplan
instead of a timing repair there, and no per-stage reports (``flow/config.mk``). Placement fell to a third, but
the routers' pin access dominates. The global router runs pin access on every unique cell and every group of
abutting cells (280 and 29,192 here), and the detailed router runs it again. The run was stopped in the
detailed router's first iteration, after 4.7 minutes of it on 8 threads, with 11.4 GB in use.

.. list-table::
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 140
   * - Floorplan, global and detailed placement
     - 373
   * - Clock-tree synthesis with timing repair
     - 196
   * - Global routing with timing repair (pin access 975 s of it)
     - 1601
   * - Detailed routing: pin access again
     - 1076
   * - Detailed routing: 60 % of the first iteration
     - about 2200 (4.7 minutes at 7.8 threads busy)
   * - Up to that point
     - about 5585 (93 CPU-minutes)

Attempt 3: the whole flow
-------------------------

The settings of attempt 2 with the final logic and constraints, run to the end by ``make flow`` while a CI run
shared the machine. Detailed routing took six iterations, from 11,003 violations after the first to none, and
used up to 11.4 GB. The routed byte met every flow row but one: the setup slack at the slow corner was -2.5 ps,
on lane 8's q3 input, because the flow's last timing repair ran before detailed routing with 5 ps of margin.

.. list-table::
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 165
   * - Floorplan, global and detailed placement
     - 378
   * - Clock-tree synthesis with timing repair
     - 97
   * - Global routing with timing repair
     - 1447
   * - Detailed routing
     - 12674
   * - Fill, extraction and the flow's final report
     - 168
   * - Whole flow
     - 14929 (249 CPU-minutes, 64 minutes on 8 cores)

Recorded run
------------

With 20 ps of setup margin at the last repair and every other setting of attempt 3, ``make flow`` on commit
a34d684 met all six rows: setup slack 17.3 ps and hold slack 36.9 ps at the slow corner, 46.0 ps and 11.0 ps at
the fast corner, a 5 % derate and no route violation. It took 241 CPU-minutes, 55 minutes on 8 cores with a CI
run beside it for half of that time.

Result
------

The routed flow needs about ten times the 25 CPU-minutes that the budget leaves, and the two pin-access passes
alone take more than that. It runs as ``make flow``, and its figures are recorded in the datasheet's section
"Logic flow". The six rows stay in ``signoff/pending`` while the flow is outside the sign-off run.

Settings measured on a four-lane byte
-------------------------------------

The plan's budgets (section Budgets) give the routed flow at most 150 CPU-minutes inside a CI run of at most
60 minutes on 8 cores, for a byte of at most 20,000 cells after synthesis. The flow's settings were measured on
a stand-in of that size before the compact logic was ready: the ``zss_byte`` of commit c9c7edf with the lane
blocks and the training engines of lanes 0 to 3 only, its ports unchanged (17,227 cells after synthesis, 1,987
of them flops with asynchronous reset). The stand-in was built in a scratch copy of the project and is not
kept. Each run below is one ``python3 flow/flow.py`` with ``NUM_CORES=4`` on the 8-core design machine, which
other work shared at a load of 5 to 8, 2026-12-20. The CPU times are user plus system time from the stage
logs, and the whole run's figure is the script's ``cpu_s``, which adds its own timing and constraint check.

Attempt 4: the recorded run's settings
--------------------------------------

The settings of the recorded run: 45 % utilisation, placement density 0.60, the kit's global-route layer
adjustment of 0.25, timing repair after the global router's pin access, and a second pin access by the detailed
router. Both pin-access passes took 705 and 652 CPU-s for 257 unique instance patterns and 12,758 groups of
abutting cells. The detailed router needed four iterations (4,616, 485, 323 and 0 violations), of which the
first two cost 2,271 and 2,357 CPU-s. Every flow row was met.

Attempt 5: spread placement, fewer masters, one pin access
----------------------------------------------------------

Four changes together, all in ``flow/config.mk``:

* 35 % utilisation and placement density 0.45, with 40 % of every routing layer's tracks reserved in global
  routing (``flow/fastroute.tcl``).
* Nine masters added to the kit's ``DONT_USE_CELLS``, each a gate with another drive strength that timing can
  use (AND3x2, AND5x2, AO21x2, NAND2x2, NOR2x2, OR3x2, XOR2x1, XNOR2x1 and BUFx3). Synthesis gave 17,216
  cells, and the unique instance patterns fell from 257 to 239.
* The timing repair on global routes runs before the global router's pin access instead of after it
  (``flow/grt_repair.tcl``), and the detailed router reuses that pin access (``-no_pin_access``). The repair
  found 80 setup endpoints under the 20 ps margin and left none.
* No supply-drop analysis in the final report.

The global router's pin access took 541 CPU-s and the detailed router's none. The larger die made the first
detailed-route iteration dearer (2,545 CPU-s, 76.0 mm of wire against 67.7 mm) but left fewer violations, so
the later iterations were cheaper (3,843, 367, 161 and 0 violations). Every flow row was met, and the whole run
took 14 % less CPU time.

Attempt 6: fewer masters and one pin access at the recorded floorplan
---------------------------------------------------------------------

The settings of attempt 5 with the floorplan of attempt 4 (45 % utilisation, density 0.60 and the kit's layer
adjustment), to separate the two. The run was stopped in the detailed router's second iteration to free the
machine for the compact byte. The nine banned masters alone barely moved the pin access (240 unique instance
patterns, 692 CPU-s against 705), so the saving of attempt 5 there came from the spread placement. The first
detailed-route iteration cost 2,368 CPU-s and left 4,213 violations on 67.8 mm of wire, between attempts 4
and 5.

.. list-table:: Stand-in byte, CPU time by stage (s)
   :header-rows: 1

   * - Stage
     - Attempt 4
     - Attempt 5
     - Attempt 6
   * - Synthesis
     - 97
     - 99
     - 106
   * - Floorplan
     - 46
     - 43
     - 46
   * - Global and detailed placement
     - 156
     - 138
     - 155
   * - Clock-tree synthesis with timing repair
     - 71
     - 62
     - 65
   * - Global routing, its timing repair and pin access
     - 838 (pin access 705)
     - 659 (pin access 541)
     - 823 (pin access 692)
   * - Detailed routing
     - 7187 (pin access 652)
     - 6207 (no pin access)
     - stopped
   * - Detailed-route iterations
     - 2271, 2357, 1302, 496
     - 2545, 2386, 927, 237
     - 2368, then stopped
   * - Fill and final report with extraction
     - 113
     - 86
     -
   * - Whole run (``cpu_s``)
     - 8571 (143 CPU-minutes)
     - 7372 (123 CPU-minutes)
     -
   * - Wall time on 4 threads
     - 44.0 minutes
     - 39.7 minutes
     -

.. list-table:: Stand-in byte, routed figures
   :header-rows: 1

   * - Figure
     - Attempt 4
     - Attempt 5
   * - Cells (fill and tap cells left out)
     - 18,800
     - 18,856
   * - Die
     - 5577 µm² (74.7 µm square)
     - 7076 µm² (84.1 µm square)
   * - Setup slack, slow and fast corner (ns)
     - 0.0302, 0.0501
     - 0.0312, 0.0502
   * - Hold slack, slow and fast corner (ns)
     - 0.0316, 0.0104
     - 0.0357, 0.0123
   * - Derate, early and late
     - 5 %
     - 5 %
   * - Detailed-route violations
     - 0
     - 0

The first three detailed-route iterations each rework the whole die, so their cost follows the wires and pins
rather than the violations, and the spread placement pays for its longer wires in the first iteration. The
clear gains were the one pin access (650 CPU-s) and the cheaper later iterations of the spread placement. The
settings of attempt 5 were kept for the compact byte.

Attempt 7: the compact byte
---------------------------

The compact logic of commit 5727796, with one search engine, one alignment comparator bank and one
calibration engine shared by the nine lanes, went through the settings of attempt 5 with ``NUM_CORES=6``.
Other work loaded the machine to 20 to 27 runnable processes during the routing, so the CPU times are
inflated by the contention. The flow's synthesis gave 21,848 cells, 1,822 of them buffers that are removed at
the floorplan. The constraint check left no port or pin untimed, and with the planted fault
``sdc_lane_count`` it left 8.

The byte misses the setup row at the slow corner. The search engine visits one lane a word clock: it reads the
lane's entry as an AND-OR over the nine lanes, selected by the registered lane number, and writes the next code
back in the same clock. At the slow corner that path, from ``train.search.visit_lane`` through the read, two
adder chains and the code selection to ``train.search.codes``, still had a slack of -134 ps after the repair
after the clock trees and -171.5 ps after the repair on global routes, with 165 endpoints under the 20 ps
margin. Neither the placement nor the margins of the flow can recover that much, and the path is a true
single-cycle path, so no exception applies. The engine must register its read, or hold each visit for two word
clocks, before the flow can meet the row. The failing repairs also cost 1,066 CPU-s at the clock trees and
about 1,100 CPU-s on global routes, against 62 and 60 CPU-s on the stand-in.

.. list-table:: Compact byte, CPU time by stage (s)
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 113
   * - Floorplan
     - 47
   * - Global and detailed placement
     - 141
   * - Clock-tree synthesis with timing repair
     - 1066
   * - Global routing, its timing repair and pin access (992 s for 288 patterns and 17,829 groups)
     - 2163
   * - Detailed routing, first iteration (4,956 violations on 109.7 mm of wire)
     - 3897
   * - Detailed routing, second iteration (277 violations)
     - 4089
   * - Up to that point
     - about 11,550 (192 CPU-minutes, 74 minutes on 6 threads)

The run was stopped there, 74 minutes after its start, so its slacks were never read on extracted wires and
its route violations were not counted to the end. The repair figures above come from the flow's own logs.

Attempt 8: the compact byte with the registered search read
-----------------------------------------------------------

The logic of commit 4f52953, whose search engine registers its read, went through the settings of attempt 5
with ``NUM_CORES=8`` (``python3 flow/flow.py``, 2026-12-21). A second worker's ngspice runs shared the machine,
at a load of 8 to 10. Every flow row was met: setup slack 0.0206 ns at the slow corner and 0.0456 ns at the
fast corner, hold slack 0.0347 and 0.0071 ns, a 5 % derate and no route violation. The run took 11,601 CPU-s
(193 CPU-minutes) and 40 minutes, so the rows hold but the flow is 43 CPU-minutes over its budget.

The detailed router cost 9,852 CPU-s, 85 % of the run, in four iterations (4,690, 371, 155 and 0 violations on
106.0 mm of wire with 219,331 vias) of 3,816, 4,270, 1,283 and 330 CPU-s. The global router's pin access took
895 CPU-s for 271 unique instance patterns and 17,713 groups. The routed block holds 24,330 cells on a die of
9,591 µm². Besides the logic's own cells, the floorplan adds 2,669 tie cells, one for the unused set input of
each flop with asynchronous reset, and 1,217 tap and end-cap cells, and placement adds 1,227 buffers.

.. list-table:: Compact byte with the registered search read, CPU time by stage (s)
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 112
   * - Floorplan
     - 50
   * - Global and detailed placement
     - 208
   * - Clock-tree synthesis with timing repair
     - 75
   * - Global routing, its timing repair and pin access
     - 1,104
   * - Detailed routing
     - 9,852
   * - Fill and final report with extraction
     - 114
   * - Whole run (``cpu_s``)
     - 11,601 (193 CPU-minutes, 40 minutes on 8 threads)

Attempt 9: a denser placement
-----------------------------

The logic of commit 184f6ae (attempt 8's with one lowest-request encoder shared by two engines) at 45 %
utilisation and a placement density of 0.55, with the router's threads told to sleep rather than spin while
they wait (``OMP_WAIT_POLICY=PASSIVE``), ``NUM_CORES=8``, 2026-12-21. The same second worker loaded the machine
to 10 or 11. The core area fell from 8,793 to 6,804 µm², but the global router's pin access took 1,119 CPU-s (16,749
groups) and the first detailed-route iteration 4,163 CPU-s, leaving 5,333 violations, against 895 CPU-s and
3,816 CPU-s with 4,690 violations in attempt 8. The run was stopped in the second iteration, at 8,927 CPU-s in
all, because it could no longer come in under the budget. Neither setting was kept.

Attempt 10: four threads
------------------------

The logic and settings of commit 8ebb196 (those of attempt 9's logic with attempt 8's floorplan) with
``NUM_CORES=4``, to learn whether the eight threads of attempt 8 cost CPU time of their own, 2026-12-21. The
machine was otherwise idle but for the end of one ``make lane``. The run was stopped after the detailed router's
first iteration, because that iteration alone decided the question. Up to and with global routing the stage logs
give 1,510 CPU-s, of which the global router's pin access took 838 CPU-s for 268 unique instance patterns. The
first detailed-route iteration took 3,768 CPU-s (16.5 minutes) and left 4,833 violations, against 3,816 CPU-s and
4,690 violations on eight threads in attempt 8. The thread count is not what puts the flow over its budget.

Attempt 11: shared checkers and fewer resets
--------------------------------------------

The logic of commit 0184dd2, attempt 8's byte with the PRBS7 check of read words on the trial checkers and without
reset on the calibration engine's codes and final-step fields and on the trial checkers' state (attempt record
"Cells of the byte logic"), went through the settings of attempt 5 unchanged, with ABC's speed script. It ran
as the ``flow`` bench of the sign-off run (``signoff sim signoff/zamstrobeslice.toml flow --corner tt``) with
``NUM_CORES=6`` on 2026-12-21, from 14:07 to 14:40 UTC. Another worker's simulations shared the machine, and the
load stayed between 2.5 and 7.2. The run took 8,937 CPU-s (149 CPU-minutes) and 33 minutes, within the
170 CPU-minutes of the budget. Five flow rows were met, but the setup row at the slow corner was missed.

.. list-table:: Flow rows of attempt 11
   :header-rows: 1

   * - Row
     - Result
   * - Setup slack, slow corner
     - -0.1497 ns (missed)
   * - Setup slack, fast corner
     - 0.0561 ns
   * - Hold slack, slow corner
     - 0.0377 ns
   * - Hold slack, fast corner
     - 0.0094 ns
   * - Derate
     - 5 %
   * - Route violations
     - 0

The flow's synthesis gave 21,122 cells, 1,830 of them buffers, against 21,672 for attempt 8's logic
(``synth_stat.txt``). The floorplan removed 1,853 buffers and added 2,229 tie cells, one for the set input of
each flop with asynchronous reset, against 2,669 in attempt 8, and 1,200 tap and end-cap cells. Placement and
repair added 1,089 buffers. The routed block holds 23,367 cells besides the tap and end-cap cells, against 24,330:
21,138 logic cells (3,599 flops and 1,697 buffers among them) and the 2,229 tie cells. The die is 9,315 µm².

The detailed router took 7,555 CPU-s in four iterations (4,689, 358, 146 and 0 violations) of 3,083, 3,024,
1,105 and 240 CPU-s. The first left 99.1 mm of wire with 215,202 vias, and the routed block ends with 98.5 mm
and 209,270 vias, against 106.0 mm and 219,331 in attempt 8. The global router's pin access took 671 CPU-s for
254 unique instance patterns and 16,721 groups.

.. list-table:: Shared checkers and fewer resets, CPU time by stage (s)
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 67
   * - Floorplan
     - 43
   * - Global and detailed placement
     - 203
   * - Clock-tree synthesis with timing repair
     - 82
   * - Global routing, its timing repair and pin access
     - 849
   * - Detailed routing
     - 7,555
   * - Fill and final report with extraction
     - 75
   * - Whole run (``cpu_s``)
     - 8,937 (149 CPU-minutes, 33 minutes on 6 threads)

The missed row comes from the new error sums. In every lane the path from the trial checker's wrong bits
through their count and the gather's 5-bit sum to ``gather.tally`` had -101.9 to -149.7 ps at the slow corner in
its 500 ps, and the path from ``gather.word_errors`` through the word clock's 9-bit sum to ``prbs_errors`` had
-71.1 ps under the 600 ps bound of the lane words. The stock flow's synthesis of the same logic, timed by OpenSTA
at the slow corner before placement, already gave -70 to -91 ps and -21 ps on those paths. Commit bb90e93
registers the count of wrong bits in the trial checker and samples the sum on the word clock before adding it.
The same check on its synthesis gives every strobe clock a worst slack of +20.7 ps, on the input register that
takes ``rd_q``, and the lane-word bound a worst slack of +160.5 ps, on the capture's word. That logic has
18,250 cells after the flattened synthesis and 21,434 after the flow's. It has not been routed, so the flow's rows
stay those of commit 0184dd2.

Attempt 12: the flow inside the sign-off run
--------------------------------------------

The logic of commit b0260d5, attempt 11's with the registered error sums and the sequencing fixes of the fourth
design review (recalibration request, hand-over of codes, registered calibration counts), went through
attempt 5's settings as the ``flow`` bench of the whole ``.ci/run`` on a fresh clone, with every core (8
threads), 2026-12-21 from 15:00 UTC. The benches shared the machine, and the load sampled every 30 s rose to
38. The flow ended after 73 minutes with 11,702 CPU-s (195 CPU-minutes), last of the run, and missed the setup
row at the slow corner by 24.1 ps. The other five rows were met (setup slack 57.5 ps at the fast corner, hold
slack 40.1 and 11.3 ps at the slow and the fast corner, a 5 % derate, no route violation).

Every one of the word clock's 40 worst setup paths ends in the DBI encoder's write word. The worst,
into ``dbi.wr_word[13]``, starts at the ``wr_valid`` input 400 ps into the word clock, takes 340 ps through the
buffer tree that gates all 128 data bits, and then runs through the toggle counts and the chain of decisions. The
encoder is unchanged from attempt 8, where the slow setup slack was 20.6 ps, so placement alone moves this
path by about 45 ps. The fix is in the logic (failure note "DBI encoder behind the write valid").

The contention cost CPU time in the detailed router above all: 9,850 CPU-s against 7,555 in attempt 11, with
the first two iterations at 3,932 and 4,249 CPU-s (5,010 and 425 violations), then 1,201, 318 and 2 CPU-s (131,
3 and 0 violations). Its threads were busy 361 % of the wall time. The routed block holds 23,964 cells on
9,611 µm² and 103.1 mm of wire with 216,689 vias.

.. list-table:: Flow inside the sign-off run, CPU time by stage (s)
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 98
   * - Floorplan
     - 51
   * - Global and detailed placement
     - 440
   * - Clock-tree synthesis with timing repair
     - 106
   * - Global routing, its timing repair and pin access
     - 986
   * - Detailed routing
     - 9,850
   * - Fill and final report with extraction
     - 97
   * - Whole run (``cpu_s``)
     - 11,702 (195 CPU-minutes, 73 minutes on 8 threads beside the benches)

Attempt 13: the DBI encoder's valid select moved last
------------------------------------------------------

The logic of commit f94dda2, attempt 12's with the DBI encoder deciding on the ungated data and the valid bit
selecting at its register, went through attempt 5's settings as the ``flow`` bench
(``signoff sim signoff/zamstrobeslice.toml flow --corner tt`` on a fresh clone) with every core (8 threads) and
the tools' idle threads told to sleep rather than spin (``OMP_WAIT_POLICY=PASSIVE``, set by ``flow/flow.py``),
2026-12-21 from 16:19 to 16:54 UTC. The machine was otherwise idle but for short unit tests, and the load stayed
between 6 and 8. Every flow row was met: setup slack 34.9 ps at the slow corner and 65.8 ps at the fast corner,
hold slack 37.5 and 11.9 ps, a 5 % derate and no route violation. The run took 10,871 CPU-s (181 CPU-minutes)
and 35 minutes, over the 170 CPU-minutes of the budget.

The detailed router took 9,082 CPU-s (679 % of its 22 minutes) in six iterations, 5,103, 378, 147, 6, 3 and 3
violations, then none, of which the first two cost 3,840 and 3,674 CPU-s, against 3,083 and 3,024 CPU-s on six
threads in attempt 11 with about the same wire. The routed block holds 23,637 cells on 9,503 µm² with 101.0 mm
of wire and 211,915 vias. The global router's pin access saw 250 unique instance patterns.

.. list-table:: DBI valid select moved last, CPU time by stage (s)
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 102
   * - Floorplan
     - 54
   * - Global and detailed placement
     - 173
   * - Clock-tree synthesis with timing repair
     - 84
   * - Global routing, its timing repair and pin access
     - 1,204
   * - Detailed routing
     - 9,082
   * - Fill and final report with extraction
     - 87
   * - Whole run (``cpu_s``)
     - 10,871 (181 CPU-minutes, 35 minutes on 8 threads)

Attempt 14: the flow inside the sign-off run, met
-------------------------------------------------

The logic of attempt 13 (commit 0db2acc) as the ``flow`` bench of the whole ``.ci/run`` on a fresh clone, with
every core and the idle threads sleeping, 2026-12-21 from 16:54 UTC. Every flow row was met with the same
figures as in attempt 13 (setup slack 34.9 and 65.8 ps, hold slack 37.5 and 11.9 ps, a 5 % derate, no route
violation, 23,637 cells on 9,503 µm²), and the run ended with ``SIGNOFF OPEN`` after 67.2 minutes. The benches
held the machine until 45 to 55 minutes in (load up to 35), and the flow ended 66 minutes in, last of the run,
with 9,781 CPU-s (163 CPU-minutes), within the budget. Its detailed router took 8,292 CPU-s in the same six
iterations as attempt 13 and used 3.4 threads on average over 41 minutes.

.. list-table:: Flow inside the sign-off run of 0db2acc, CPU time by stage (s)
   :header-rows: 1

   * - Stage
     - CPU (s)
   * - Synthesis
     - 85
   * - Floorplan
     - 49
   * - Global and detailed placement
     - 134
   * - Clock-tree synthesis with timing repair
     - 60
   * - Global routing, its timing repair and pin access
     - 995
   * - Detailed routing
     - 8,292
   * - Fill and final report with extraction
     - 87
   * - Whole run (``cpu_s``)
     - 9,781 (163 CPU-minutes, 66 minutes on 8 threads beside the benches)

Result of the measurements
--------------------------

On the four-lane stand-in, the settings of attempt 5 cut the routed flow from 143 to 123 CPU-minutes with every
flow row met. Most of the gain is the single pin access, and the rest is the spread placement, which makes the
pin access and the later detailed-route iterations cheaper. The banned masters and the dropped supply-drop
analysis weigh little. The first three detailed-route iterations, each over the whole die, remain three
quarters of the flow, and their cost follows the cells and the wire, not the settings. These settings are the
flow's own (``flow/config.mk``).

The compact byte with its search read registered meets every flow row (attempt 8), but its routed flow takes
193 CPU-minutes against the 150 of the budget, and 85 % of that is the detailed router, whose first two
iterations each rework the whole die for about 65 to 70 CPU-minutes. A denser placement made the router's work
larger, not smaller (attempt 9), and the first iteration costs the same on four threads as on eight
(attempt 10). Four runs of the compact logic (attempts 7 to 10) are over the budget, so the
flow is not a bench of the sign-off run, and its six rows stay pending with this reason. The routed block holds
about 24,300 cells, of which some 3,900 are the floorplan's tie, tap and end-cap cells, so the budget needs a
byte with fewer flops that have an asynchronous reset (each brings a tie cell) or fewer cells in all.

The CI run of 3cba632 took 318 CPU-minutes and 44.8 minutes on 8 cores without the flow. A flow within its
150 CPU-minutes would bring the run to about 470 CPU-minutes, which is 59 minutes on 8 cores even if every core
were busy throughout, so the benches' own CPU time must also come down before the flow can run inside the
60 minutes. The byte's synthesis (Yosys, ``proc`` on the whole RTL) holds 2,696 flop bits with an asynchronous
reset and 838 without, and 884 of the reset bits are in ten registers 54 to 144 bits wide.

The flow now runs as the ``flow`` bench of the sign-off run, whose plan gives it 170 CPU-minutes inside a run of
at most 90 minutes on 8 cores. With the read-word check on the trial checkers and fewer resets (attempt 11), the
routed block fell to 23,367 cells and 98.5 mm of wire, and the flow to 149 CPU-minutes on six threads, but the new
error sums missed the slow setup row. With them registered and the sequencing fixes merged, the run of b0260d5
missed the same row by 24.1 ps in the DBI encoder (attempt 12), which the logic then corrected. The byte of
0db2acc met every flow row alone on the machine in 181 CPU-minutes on 8 threads (attempt 13) and inside the
sign-off run in 163 (attempt 14), whose whole ``.ci/run`` took 67.2 minutes. The routed block holds 23,637
cells, above the plan's 19,500, and the logic 18,934 cells after synthesis, above its 16,800, so those two
targets are not met (attempts record "Cells of the byte logic").
