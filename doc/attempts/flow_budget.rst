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
