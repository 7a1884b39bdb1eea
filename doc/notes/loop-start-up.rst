Loop start-up without a reset
=============================

Started from a supply ramp with the integrators free, the loop came up with y1 at 0.6 V and y2 wound
to 1 V, and took tens of clocks to recover, which loop_dc would have paid for in every run.

Fix: the guard holds state 0 and both integrators in reset from power-up until CLK runs, and releases
them on a CLK edge.
