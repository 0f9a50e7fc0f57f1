Stage timing cost
=================

The plan gives the ``stage_timing`` bench at most 60 CPU-minutes over its seven settings in the sign-off run
(tt, ss_0c, ss_105c, ff_0c and ff_105c with 1× wires, and ss_0c and ss_105c with 2× wires), about 500 CPU-s a
setting. The bench before its rebuild cost 105 CPU-minutes in the CI run of 0db2acc. The rebuilt bench finds
four trip points a slicer (divider state and previous decision) on the product's own clocks, with every test
decision after a forcing decision, so each of its six product decks runs about 60 strobe periods against 20
before. The figures below are each bench's own ``cpu_s`` from ``signoff sim`` runs (schematic, 2026-12-21) on a
machine shared with other runs, which raises them by up to about a third.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - CPU-s a setting
     - Outcome
   * - 1
     - Trip loops in the product decks: an opening loop of four tests from 2 mV, then four tests a
       combination from 0.6 mV, the combinations of one divider state before the other; replays in one sweep
       about the predicted failure point instead of two
     - 861 (tt), 1144 (ss_0c, 2× wires)
     - Loops ran out of reach at ss_0c, ss_105c (2× wires) and ff_105c
   * - 2
     - As 1 with an opening loop of six tests from 4 mV, four tests a combination from 0.8 mV, and the
       combinations in turn
     - 1050 (ss_0c), 1080 (ff_105c), 1350 (ss_105c, 2× wires)
     - Stopped at tt (a loop out of reach) and ff_0c (2 of 8 bits wrong), both from the simulator's default
       relative tolerance
   * - 3
     - Trip loops on the product's recorded clocks in small decks of the Vref ladder and the slicers, with
       short product decks for the stage test only
     - about 640 before the last stage deck and the replays, at tt
     - Not kept: the stage decks stopped on their own check of Vref's drift (0.08 mV/ns once the ladder's
       hold let go), and the trip points differed from attempt 2's by up to 0.55 mV
   * - 4
     - As 2 with the trip and product decks at a relative tolerance of 1e-4
     - 1733 (tt), 1918 (ff_0c); 1941 to 2221 in the CI run of ca33a5d
     - Stopped at ss_105c with doubled wire loads in the CI run of ca33a5d: slicer F's opening loop ran
       out of its 7.9 mV reach
   * - 5
     - As 4 with the opening loop's steps from 8 mV (reach 15.8 mV)
     - 2037 (ss_105c, 2× wires)
     - Decides at ss_105c with doubled wire loads (stage margin 57.9 ps, decision margin 37.3 ps); the
       other settings were not run again with it
   * - 6 (kept)
     - As 5 on small decks (the delay line's output stage, the slicers, the divider and the 1:2
       stages) driven by a recording of the delay line's last inner node from one short run of the whole
       read path; Vref from the ladder's source equivalent; small decks at a 2 ps step; replays driven by
       behavioural sources; the whole read path run again for one case as a check
     - 737 (ff_105c), 687 (ss_0c), 731 (ss_0c, 2× wires), 642 (tt), 655 (ss_105c, 2× wires), 685 (ss_105c), 617 (ff_0c)
     - Decides at every setting run; differs from the whole read path by 0.15 to 0.45 mV and 0.08 to
       0.58 ps (record "Stage deck agreement"); the cost breakdown is below

Attempt 6 at ff_105c (commit ef0c751, ``signoff sim -j 1 signoff/zamstrobeslice.toml stage_timing --corner
ff_105c --at wirex=1``, on a machine shared with other runs) spent its 737 CPU-s as follows: six small decks 472 (71 to
87 each, 18.9 ns of simulated time at a 2 ps step), the whole read path's check of one case 148
(10.9 ns), the recording 32 (2.35 ns), the bench-clock decks 41 and the four replays 38. A small deck costs
about 4.2 CPU-s a nanosecond, and its schedule needs 69 decisions a slicer: 26 tests of the trip loops, each
after a forcing decision, the stage test's eight bits, and the forcing slots that move the tests between
the divider's states. The bench-clock trip points lay up to 1.6 mV from the small decks' at ff_105c, so the
opening loop keeps its 15.8 mV reach. The 500 CPU-s a setting of the plan needs either fewer decisions a
trip point than a halving loop takes (two to three instead of five, for example from the decision time
near the trip point) or a cheaper check than a second halving loop on the whole read path.

In the CI run of e4143a4 (``.ci/run`` on a fresh clone, 8 cores shared by up to eight runs) attempt 6 took
697 (tt), 711 (ss_0c), 741 (ss_105c), 741 (ff_0c), 706 (ff_105c), 779 (ss_0c, 2× wires) and 751 CPU-s
(ss_105c, 2× wires), 5,126 CPU-s or 85 CPU-minutes over the seven settings, against 288 in the CI run of 7efa0b3
and the plan's 60. Each run took 697 to 795 s of wall there. The plan's figure is not met.
