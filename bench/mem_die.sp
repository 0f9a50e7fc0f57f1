* memory die I/O

* Reads: the die drives RDQS edge-aligned with DQ, apart from the bench's skew
* between them. After the last bit of a burst RDQS toggles for a postamble of
* 12 strobe cycles, so the capture stage can unload the last word, and it is
* then parked low until the next burst.

* Writes: the die samples DQ 0.5 UI after each WDQS_t/WDQS_c crossing through
* a fixed delay of its own, so the controller sends WDQS edge-aligned with DQ.

* read driver
* The bench drives data with a PWL from 0 to vmem whose linear ramps last
* 33.3 ps, which is 20 ps from 20 to 80 %. Pad and ESD capacitance is in the
* channel model, so only the output stage's own 50f is added here.
.subckt mem_die_drv data pad
Edrv drive 0 data 0 1
Rdrv drive pad 40
Cdrv pad 0 50f
.ends mem_die_drv

* write receiver, high-Z
.subckt mem_die_rx pad
Crx pad 0 20f
.ends mem_die_rx
