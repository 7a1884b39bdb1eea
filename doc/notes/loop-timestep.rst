Loop transients stopping with "timestep too small"
==================================================

About one loop transient in five stopped with "timestep too small", each time at a different node and
moment (the guard's release, an input pin, the bias pin). The trouble nodes were input pins that carried
only gate capacitance behind the bench's 200 ohm, and Gear integration with the default Newton
tolerances.

Fix: each input pin in the loop benches carries 1 pF of pad and ESD capacitance, as a real pin does.
The runs use trapezoidal integration with abstol = 0.1 nA and vntol = 10 uV, which was also about 30%
faster and gave the same averaged output within 0.1 mV on a reference run. A run that still stops is
repeated with Gear.
