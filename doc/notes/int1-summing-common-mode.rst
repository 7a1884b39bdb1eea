Summing-node common mode and the feedforward pair
=================================================

ota1 lost gain at a low input common mode, because its feedforward pair ran out of drain headroom.

Fix: 2 x RF to VSS on each summing node and VREF as the DAC's phase-2 bottom-plate level put the
summing nodes at (VDD/2 + VREF/2)/3, about 0.35 V at 1.2 V and 0.33 V at 1.08 V.
