Loop transients far too slow
============================

The first whole-circuit run took about 17 s of CPU time a clock. The kit's PSP model costs about 10 us a
device for each Newton iteration, and the first cut held about 2000 device instances, 1300 of them in
ten copies of rf_array built from unit resistors with a bit inverter each.

Fix: series pieces of rf_array merged into one device a segment, one set of bit inverters shared by all
copies, lean 16-transistor flip-flops in state_logic, and fewer comparator devices. Loop runs are kept
short with the charge-corrected average.
