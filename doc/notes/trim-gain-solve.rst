Trim gain read with the wrong loop gain
=======================================

The trim takes two loop runs at code 64, at +1/2 and -1/2 of full scale, and reads the loop gain
RF x CS1 / Ts from their averaged outputs. Each average was corrected by CI1/CS1 times the change of
y1 over its window and the gain taken as the slope of the corrected averages. That correction is exact
only where the loop gain is 1. At code 64 the gain is about 1.26 at ss and 0.85 at ff, so 26% and 15%
of the removed term stayed in both trim points and moved the code. Only tt checked its trim, because
only tt runs a DC point at the trim conditions.

Fix: the gain is solved from the first integrator's charge balance. Over a window of N clocks the plain
average is G x (VREF x D - (CI1/CS1) x dy1 / N) for any gain G, so the difference of the two runs'
mean plain averages over the difference of their charge terms gives G with the output offset removed
(``measure.trim.balance_gain``). Its tests run a three-level first-order loop at gains of 1.26, 1 and
0.85 with an offset and unequal changes of y1, and check that the old correction misses those gains.
At every corner away from 27 C and 1.2 V, ``loop_dc`` runs a third deck at the trim code, at +1/2 of
full scale and the trim conditions, and prints ``trim_check_err_pct``. At tt the +1/2 DC point is that
deck.

In the CI run of commit dc44380 the loop gain at code 64 read 1.042 at tt, 1.261 at ss and 0.844 at ff,
the trim landed on code 52, 4 and 117, and the trim check read -0.058%, -0.056% (both ss corners) and
-0.053% of full scale. A step of the code moves the gain by 0.35%, so each check lies within half a
step.
