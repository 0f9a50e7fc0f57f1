ZQ block with en low, and the byte's standby current
====================================================

The ``zq`` bench prints ``off_current_na``, the supply current of a ``zss_zq`` instance with ``en`` low and
every code on, from an operating point. Its earlier runs printed 25,578 nA at ff_0c (commit d824c90,
``signoff sim signoff/zamstrobeslice.toml zq --corner ff_0c``, schematic), against a block meant to draw only
leakage with ``en`` low.

Where the current flowed
------------------------

A throwaway deck (not committed) built the bench's off-state instance with each group of devices on its own
zero-volt supply source. At ff_0c, 25.56 uA of the 25.58 uA flowed in the comparator, and the replicas' output
devices put 7 nA into the 400 ohm resistor. Inside the comparator the input pair and tail carried 20 nA. The
rest crossed the output latch, which the operating point had found balanced with ``cmp`` and ``cmpb`` both at
0.395 V, 12.75 uA through each side. The clock is stopped low with ``en`` low, so the latch's set and reset
inputs are both inactive and both of its states, and its balance point, solve the circuit. Silicon settles in
one state, so the figure was the operating point's and not the block's. When a 20 uA pulse pushed the latch
into a state in a short transient, the unchanged block drew 159 nA at tt, 77 nA at ff_0c, 1.49 uA at ss_105c
and 3.35 uA at ff_105c. With the divider open, ``mid`` floated at 0.31 to 0.65 V and held the comparator's
reference input on.

Change
------

Two changes were made to ``zss_zq``:

- A 2-fin NMOS pulls ``cmp`` to vss while ``en`` is low, so the stopped latch has one state.
- The divider's bottom switch now stays on and only the top switch follows ``en``, so ``mid`` rests at vss and
  the comparator's reference input is off.

``mid`` now starts from vss when ``en`` rises. A transient of the block (throwaway deck) put ``mid`` within
0.1 mV of its final level 83 ns after ``en`` at tt, 119 ns at ss_0c and ss_105c and 53 ns at ff_105c. The logic
waits 64 word clocks (128 ns) before its first count, and that first step trims the comparator with both
inputs on ``mid``.

The ``zq`` bench on commit 1155a7e (schematic, ``signoff sim signoff/zamstrobeslice.toml zq --corner C``):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``off_current_na``
     - ``impedance_error_pct``
     - Codes (up, down)
     - cpu_s
     - Wall (s)
   * - tt
     - 81.04
     - 0.74
     - 51, 50
     - 45.6
     - 36
   * - ss_0c
     - 15.6
     - 0.96
     - 62, 60
     - 40.3
     - 33
   * - ss_105c
     - 956.38
     - 0.41
     - 65, 62
     - 41.7
     - 35
   * - ff_0c
     - 39.26
     - 3.41
     - 41, 41
     - 36.6
     - 30
   * - ff_105c
     - 2038.1
     - 4.79
     - 43, 43
     - 38.3
     - 32

At ff_0c the codes and the impedance error are those of the run before the change (41, 41 and 3.41 %). The
``duty`` bench at tt on the same commit met its rows (``error_ps`` 0.196, ``trim_range_ps`` 10.31, cpu_s
274.2, 215 s wall).

Standby current of the byte
---------------------------

A second throwaway deck (not committed) gave each block its own supply source with the byte idle: no strobe
(the memory die holds RDQS_t and DQ low and RDQS_c high through its 40 ohm), no write (``oe`` low, data low,
duty code 0), the write phases stopped with ph0 and ph270 high, ``zss_dqsrx`` enabled as the lane decks hold
it, ``rstb`` low, delay code 128, Vref tap 32, trims 0, ``zss_zq`` off, and the drivers and replicas at the codes of the ``zq`` runs above (ss_0c's at ss_105c), and the duty
detector's clock low with the WDQS drivers in high-Z. Each figure is an operating point of the schematic on
commit 1155a7e. The slicers' and the duty detector's output latches were brought into a state first, with
node sets from the tt solution at ss_105c and with a 2 ns transient from set latch outputs for the detector.
The delay line's deck needs a 1 Gohm shunt on every node, and the shunts' 17 to 19 nA are taken out of its
figure.

.. list-table::
   :header-rows: 1

   * - Block (count in the byte)
     - tt (nA)
     - ss_105c (nA)
     - ff_105c (nA)
   * - ``zss_ser4`` (9)
     - 17.4
     - 248
     - 512
   * - ``zss_drv`` (9)
     - 195
     - 3,508
     - 6,586
   * - ``zss_dly`` (9)
     - 123
     - 148
     - 196
   * - ``zss_vref`` (9)
     - 23,330
     - 18,476
     - 30,630
   * - ``zss_slicer``, both of a lane (9)
     - 125
     - 961
     - 2,209
   * - ``zss_div2`` (9)
     - 5.5
     - 82
     - 167
   * - ``zss_des2``, both of a lane (9)
     - 6.7
     - 89
     - 191
   * - ``zss_dqsrx`` (1)
     - 5.6
     - 88
     - 176
   * - ``zss_zq`` (1)
     - 80
     - 951
     - 2,014
   * - ``zss_dcdet`` (1)
     - 125
     - 917
     - 2,186
   * - WDQS ``zss_ser4`` and ``zss_drv`` pair (1)
     - 267
     - 3,424
     - 7,420
   * - Byte
     - 214,700
     - 217,000
     - 376,200

The Vref ladders draw 98 % of the byte's standby current at tt and 73 % at ff_105c, since each stays on at
its tap. The drivers come next at the hot corners (16 % at ff_105c). The duty detector's comparator
has the same output latch as the ZQ block's, so an operating point of ``zss_dcdet`` with its clock stopped
finds the latch balanced (17.2 uA at tt) unless its state is set.
