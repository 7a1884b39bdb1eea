Single averaging windows disagreeing
====================================

With each window's average corrected by CI1/CS1 times the change of y1, most 8-clock windows of a
loop run gave the same output within 0.1 mV, but windows that ended at particular clocks differed by
up to 12 mV. The RF arrays hold charge of their own (about 1 pF of bypass-switch capacitance along each
line), which the correction does not see and which depends on the bridge's recent states.

Fix: loop_dc takes the mean of the corrected averages over neighbouring window starts. The errors of
single windows are bounded and of either sign, and the mean over 14 starts of 24-clock windows agreed
with the longest windows of a reference run within 0.1 mV. The runs have since been shortened to 8
starts of 16-clock windows to pay for the tighter integration tolerance (design note on loop transients
stopping); the trim check then read -0.053% to -0.058% of full scale at the four corners in the CI run
of commit dc44380, within half a step of the trim code.
