ota1_ac read the loop gain high
===============================

Opening the integrator loop with a voltage break alone at CI1's output plates removed CI1's load from
the op-amp output and read the loop gain up to 10 dB high.

Fix: double injection (voltage and current) at each break, with zero-volt probes in the bench only,
so the integrator's own load stays on the output.
