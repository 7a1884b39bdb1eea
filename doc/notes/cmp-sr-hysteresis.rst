SR latch hysteresis
===================

NAND inputs on the latch nodes had a Miller load that depended on the stored state and gave about
7 mV of hysteresis.

Fix: equal inverter buffers on both latch nodes and a NOR SR latch.
