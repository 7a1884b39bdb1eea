Output offset from CS1's plate wiring
=====================================

The first loop_dc run at tt on the extracted core read the output at 0 as +8.9 mV, and -440.1 mV
and +458.6 mV at -1/2 and +1/2 of full scale, a tracking error of 1.10% against 0.26% on the
schematic. The top plates of CS1 are held at VSS in phase 1 and joined to the summing nodes in
phase 2, so each clock a summing node charges all of its top plates' capacitance but that to itself.
The extraction gave TP 54.6 fF of it and TN 32.9 fF: CS1's halves sit in the order PA NA NB PB, so
TP's Metal3 track ran across all four capacitors and TN's across the middle two, and TP's lay next
to Y1P's. 21.7 fF x 0.34 V x 6.4 MHz is 48 nA of differential current, which the loop balances with
48 nA x RF (about 150 kohm at the trim code), 7 mV at the output. The bottom plates' tracks add to
it: a bottom plate's coupling into its own top plate or summing node acts as part of its CS1 half,
and LNB's track ran beside TN's for 37 um, so CNB read 3.3 fF above CPB (0.6 mV more at code 0).

Fix, in ``layout/int1_core.tcl``: each P net among the summing nodes, the outputs and CS1's top
and bottom plates runs over the same span as its N partner in every channel; they take the outer
tracks of each channel in mirrored order (SP, Y1P, TP, LPB, LPA at the bottom and LNA, LNB, TN,
Y1N, SN at the top); and an empty track lies on the inner side of TP's and TN's. The top plates
then charge 41.5 fF and 40.8 fF, and the bottom plates' couplings differ by 0.4 fF (B halves) and
0.3 fF (A halves).

Runs of ``loop_dc`` at tt (extracted core), in turn: the first drawing, 1.10%; equal top-plate
spans alone, +2.8 mV at 0 and 0.49%; with the empty tracks, +1.3 mV and 0.20%; the drawing above,
-0.2 mV at 0, -448.5 mV and +448.0 mV, and 0.23% (0.26% on the schematic).
