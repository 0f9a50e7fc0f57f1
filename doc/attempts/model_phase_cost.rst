Model phase cost
================

The model phase runs inside every model and lane run: the ZQ calibration and duty trim that give the write codes,
the block decks, the model's fit and the logic's training on it. The design review's Z2 holds it to 400 CPU-s a
run, with the model's width and height agreement against the transistor lane no worse than 4.04 % and 0.47 %.
Before these changes it cost 614 CPU-s at tt (commit d824c90, ``signoff sim signoff/zamstrobeslice.toml model
--corner tt``, schematic), of which the write decks took 297 CPU-s: the far end (162) and the driver into its
fixed load (135), both on 524 bits framing four periods of PRBS7.

Short write pattern
-------------------

The fit takes a rising and a falling response for each of 4 bit positions and 4 run classes, each from a UI
before its change to its span after it (5 UI at the far end, 3 UI at the driver). At every instant of the UI the
far end has 194 unknowns, so the fit needs more bits than that, whatever pattern holds each change. A pattern
that holds each of the 32 changes once needs 80 bits of runs. Patterns of 128 to 256 bits drawn to cover
every change were checked on the 508-bit fit of ss_105c (``tests/cases/write_edges_ss_105c.csv``) superposed on
them: without help none pins down every response.

The fit now runs on a 172-bit pattern that holds every change exactly twice (``covering_pattern``), and each
response pays a weight times its squared distance from the mean of its direction's responses. The weight is 0.3,
and 3 in the UI before the change. With 0.01 everywhere the far end's lead did not settle at ss_105c and ss_0c
(``EdgeError`` at 42 mV against a 38 mV limit). The shrink takes about 8 % off a position difference that four
periods of PRBS7 pin down (unit test). On the recorded ss_105c edges the short fit gives an eye 0.11 % lower and
1.63 % wider than the 508-bit fit (unit test, limit 2 %).

Models of the lane run at ss_105c, against the lane's own transistor eye on its bits (fitted in Python on the
far-end deck of the run in the table below):

.. list-table::
   :header-rows: 1

   * - Weights (after, before the change)
     - Height error (%)
     - Width error (%)
     - Channel overlay (%)
   * - 0.3, 0.3
     - 0.31
     - 4.04
     - 2.41
   * - 0.3, 3
     - 0.45
     - 4.04
     - 2.27
   * - 0.1, 1
     - 1.52
     - 3.03
     - 2.37
   * - 0.03, 1
     - 2.39
     - 3.03
     - 2.50

The driver alone into its fixed load is needed only for the lane's overlay row, so the model bench no longer
simulates it.

Runs
----

Each run is ``signoff sim signoff/zamstrobeslice.toml BENCH --corner CORNER`` (schematic), with no other bench
running but other users' decks on the machine.

.. list-table::
   :header-rows: 1

   * - Bench, corner, commit
     - Model phase (CPU-s)
     - Bench (CPU-s)
     - Wall (s)
     - Figures
   * - model, tt, d824c90
     - 614
     - 622
     - 391
     - write margin 0.693 UI, training 1362 clocks
   * - lane, ss_105c, abb52b4
     - 364
     - 954
     - 532
     - height error 0.31 %, width error 4.04 %, overlays 2.49 % and 2.41 %
   * - model, ss_0c, f150e09
     - 327
     - 483
     - 287
     - write margin 0.673 UI, training 1282 clocks, strobe sweep error 0.02 UI
   * - model, tt, f150e09
     - 288
     - 291
     - 215
     - write margin 0.640 UI, training 1362 clocks
   * - lane, ss_105c, 39e98c3
     - 318
     - 831
     - 458
     - height error 0.45 %, width error 4.04 %, overlays 2.53 % and 2.27 %

The first lane run at ss_105c used weights 0.3 and 0.3, the second 0.3 and 3. At tt the short fit's noise-free eye (545 mV, 0.851 UI) is close to the 508-bit fit's (547 mV, 0.845 UI),
but its 1e-15 eye is 0.760 UI against 0.813 UI. The statistical eye turns noise into time by the least slope
at the threshold, and the shrink lowers that slope: 2.6 V/ns at weights 0.3 and 3, 3.5 V/ns at 0.3 and 0.3, and
5.5 V/ns at 0.1 and 1 (fits in Python on the tt far-end deck of that run). The write margin is therefore
pessimistic by about 0.05 UI at tt. A lighter weight after the change would restore the slope at the cost of
height agreement (1.52 % at 0.1 and 1 at ss_105c).

The ZQ calibration and the duty trim were not changed. Together they take 155 to 195 CPU-s of each model phase
(ZQ 27 to 33, duty pairs 44 to 56, comparator 18 to 24, three whole-detector rounds 65 to 80), now the larger
part of it.
