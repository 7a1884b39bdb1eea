Single averaging windows disagreeing
====================================

With each window's average corrected by CI1/CS1 times the change of y1, most 8-clock windows of a
loop run gave the same output within 0.1 mV, but windows that ended at particular clocks differed by
up to 12 mV. The RF arrays hold charge of their own (about 1 pF of bypass-switch capacitance along each
line), which the correction does not see and which depends on the bridge's recent states.

Fix: loop_dc takes the mean of the corrected averages over 14 neighbouring window starts. The errors
of single windows are bounded and of either sign, and the mean over a reference run agreed with the
longest windows within 0.1 mV.
