ota1 DC gain short of target
============================

The first cut of ota1 gave only 45 dB of DC gain. The kit's NMOS output conductance stays high at low
drain voltage, even at L = 2 um, so the first stage's load set the gain.

Fix: longer load and second-stage devices, and a small cross-coupled NMOS pair that cancels about half
of the first stage's load conductance (6 to 10 dB more). A 1 um wide pair latched at ff_cold, so the
pair is kept small. ota1_ac now reads 58 to 63 dB.
