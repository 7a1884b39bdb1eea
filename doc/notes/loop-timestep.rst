Loop transients stopping with "timestep too small"
==================================================

About one loop transient in five stopped with "timestep too small", each time at a different node and
moment (the guard's release, an input pin, the bias pin). The trouble nodes were input pins that carried
only gate capacitance behind the bench's 200 ohm, and Gear integration with the default Newton
tolerances.

Fix: each input pin in the loop benches carries 1 pF of pad and ESD capacitance, as a real pin does.
Easing the Newton tolerances (abstol = 0.1 nA, vntol = 10 uV) made it worse: the -1/2 trim run at the
slow process then stopped under both methods. The runs now use Gear with the default tolerances, which
finished every run that had stopped before. A run that still stops is repeated with trapezoidal
integration (about 30% faster, and within 0.1 mV of Gear on the averaged output of a reference run)
and then with Gear at reltol = 1e-4.

In the CI run on commit 71c1683 the +1/2 DC runs at tt and at ff_cold still stopped under Gear. The tt
run finished with trapezoidal integration, and the ff_cold run only with Gear at reltol = 1e-4, at
31 s of CPU time a clock. The cause of these stops has not been found, so the cascade of methods stays.
