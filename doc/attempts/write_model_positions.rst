Write edges by bit position
===========================

The design review's X8 asks that the model's write eye agree with the transistor eye of the lane within 5 % at
every corner (the row ``model_width_agreement`` allows 20 %), and that the model's noise-free peak-distortion
eye is never wider than the transistor eye of the lane's 135-bit PRBS7 run. With one pair of edge responses
the model missed both at the slow corners. Each attempt below was fitted in Python to the model's driver-alone
and far-end decks and held against the saved lane decks of one ``signoff sim signoff/zamstrobeslice.toml lane``
run at each corner (schematic, 2026-12-22, write phases ph90 and ph270 3 ps late). For attempts 2 to 5 the
model's two write decks were run again with two (attempt 2) or four periods of PRBS7 against the cells of
those runs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Driver overlay (%)
     - Channel overlay (%)
     - Width error (%)
     - Model eye against transistor eye (UI)
   * - 1. One pair, 40-bit PRBS7 (the slice before these attempts)
     - 4.48 / 4.13
     - 3.34 / 3.13
     - 11.2 / 8.8
     - 0.859 / 0.784, 0.882 / 0.816
   * - 2. A pair for each of the four bit positions, 254 bits
     - 3.75 / 3.35
     - 3.23 / 2.90
     - 9.2 / 7.8
     - 0.813 / 0.784, 0.843 / 0.816
   * - 3. Four positions, 508 bits
     - 3.24 / 2.91
     - 2.55 / 2.31
     - 9.2 / 9.8
     - 0.826 / 0.784, 0.853 / 0.816
   * - 4. Four positions and three run classes, each response from a UI before its change
     - 2.17 / 1.96
     - 1.67 / 1.53
     - 4.1 / 3.9
     - 0.786 / 0.784, 0.817 / 0.816
   * - 5. Four positions and four run classes, each response from a UI before its change (kept)
     - 1.97 / 1.77
     - 1.61 / 1.45
     - 4.1 / 3.9
     - 0.771 / 0.784, 0.804 / 0.816

Each pair of figures is ss_105c / ss_0c. The driver span was 2 UI in attempt 1 and 3 UI after it.

The four positions took up the serialiser's position-dependent delay but little of the width error. What was
left is a delay that depends on how long the output held before a change. In the lane's driver-alone run at
ss_105c a change after a single bit crossed the pad 87 to 99 ps after its bit began, by position and direction,
and a change after four or more equal bits 98 to 103 ps, and superposed edges of one pair a position put the
late ones about 5 ps early. A run class for each change (the number of equal bits before it, one to four or
more) carries that delay. With run classes and responses that start at their change, the far-end fit put 46 mV
into the first point of one position's responses and failed its check that every response starts settled,
because an edge followed at once by another comes out differently from one followed by a run. Letting each
response start a UI before its change takes that up.

Three run classes met the width error but left the model's eye 0.002 and 0.001 UI wider than the transistor
eye. The transistor eye is counted on 125 sampling phases a UI, so it is known to 0.008 UI, and the kept model
uses four classes, which puts its eye 1.7 and 1.5 % inside the transistor eye. The fit needs every pair to appear
several times: the model's write decks run four periods of PRBS7 (508 bits), in which every pattern of seven
bits starts once at each position, and the lightest pair is fitted to four changes. The two decks cost about
100 CPU-s each at ss_105c against 10 before, which takes the model phase's decks from 104 to 323 CPU-s there.

The kept model gave the same figures in its own runs of ``signoff sim signoff/zamstrobeslice.toml lane
--corner ss_105c`` and ``--corner ss_0c``, with height errors of 0.33 and 0.59 %. At the other corners its
lane runs gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver overlay (%)
     - Channel overlay (%)
     - Height error (%)
     - Width error (%)
     - Model eye against transistor eye (UI)
   * - tt
     - 1.32
     - 0.95
     - 0.15
     - 1.9
     - 0.817 / 0.840
   * - ff_0c
     - 0.97
     - 0.60
     - 0.04
     - 0.9
     - 0.856 / 0.880
   * - ff_105c
     - 0.93
     - 0.65
     - 0.52
     - 0.9
     - 0.841 / 0.864
