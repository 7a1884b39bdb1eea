Shoot-through from gate coupling at ff_cold
===========================================

At ff_cold 206 uA of shoot-through appeared. As HN fell fast from 1.9 V, coupling through the off
PMOS's gate-drain capacitance pulled its gate about 0.2 V below VDD.

Fix: a final PMOS pull-up of 128 um (from 64 um), a stronger NMOS gate hold-down and slower turn-on
edges. It now reads 3.3 uA.
