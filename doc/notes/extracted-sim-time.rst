Loop transients slow on the extracted core
==========================================

Magic's extraction of int1_core holds 1772 MOS fingers (116 devices once parallel fingers are
merged) and 3342 capacitors, of which about 2900 couple two nets. An 8-clock loop run at tt (the
``dc_1`` deck of ``loop_dc`` cut to 2.5 us) took 315 s of CPU on that netlist against 77 s on the
schematic, with 4210 time points against 4200. Each Newton iteration cost four times as much: the
coupling capacitors fill in the circuit matrix that ngspice's default sparse solver factors. The
same deck with only the capacitors to VSS and VDD took 77 s.

Fix, in two parts:

- Every loop run uses ngspice's KLU solver (``.options klu``). With every coupling kept it took
  89 s.
- ``layout/reduce_pex.py`` (``make pex``) moves a coupling to a quiet net (a supply, a trim line or
  VREF) to VSS at its other node, and a coupling under 1 fF that reaches a node inside the RF arrays
  to VSS at both nodes. Each node keeps its capacitance, and 509 couplings stay, among them every
  one among ota1's nodes, the summing nodes and the core's ports. With KLU the run took 74 s, against
  67 s for the schematic with KLU beside it; with the default solver 109 s.

A first reduction also moved the sub-fF couplings among ota1's own nodes to VSS. ``ota1_ac`` then
read a common-mode margin of 58.1 degrees at ss_cold against 55.1 degrees on the netlist with only
its fingers merged, 3 degrees optimistic, so it was dropped. With the reduction above the two
netlists read 55.3 and 55.1 degrees at ss_cold, and a unity-gain frequency of 66.6 and 66.5 MHz at
ss_hot.

The run times were measured while one to four other simulations shared the machine's 8 cores, so
they compare runs made side by side and not runs made apart.
