ota2_ac operating point at ss_cold
==================================

At ss_cold ngspice fell back to a transient operating point, which the 1 GH loop-break inductors left
unsettled.

Fix: rshunt and gmin options in the bench and nodesets on the load quantizers' SR latches.
