Loop transients stopping with "timestep too small"
==================================================

About one loop transient in five stopped with "timestep too small", each time at a different node and
moment (the guard's release, an input pin, the bias pin). The first cure, 1 pF of pad and ESD
capacitance on each input pin, made the stops rarer but did not end them. The runs then fell back to
trapezoidal integration and to Gear at reltol = 1e-4 when Gear at the default tolerances stopped.
In the CI run on commit 71089c2, 3 of 23 loop runs stopped under Gear at the default tolerances, each
inside a clock or data edge (timestep 6.25e-21 s, trouble on ibias, vref or q1).

The fallback misreads. On a whole-loop run with ff transistors and wcs passives at code 64,
trapezoidal integration read the averaged output as +0.394 V where Gear read +0.567 V. The stop is
also fragile, so a run that happens to finish proves little: 0.1 fF more on one block's nodes removed
or moved it, and cshunt = 1e-16, tighter abstol and vntol, a 1 ns step limit and a softer bias source
each still stopped some runs. At the stop the step had grown to about 0.23 ns and then fell at once to
6.25e-21 s, with no comparator near a decision. That is a Newton failure that no smaller step cures.
Gear at reltol = 1e-4 finished all 8 decks that had stopped, at about 1.8 times the CPU time.

Fix: every loop run uses Gear at reltol = 1e-4 (``loop.run.METHOD``) and nothing else. A run that stops
fails its bench and is never repeated under another method. To win back the CPU time, the runs are
shorter (8 clocks of settling and 8 windows of 16 clocks, 32 clocks in all, instead of 48), and the
power runs take 32 clocks instead of 48.

Check
-----

``make method-check`` (bench ``method_check``) runs, at each corner, every loop deck that CI runs
(``loop_dc``'s trim, DC and trim-check runs, and at tt the three ``power`` runs), a copy of each with
0.1 fF to ground on every node of one block (the block changes from deck to deck, so that the four
corners perturb all 13 leaf blocks), and at tt and ss_hot the +1/2 and -1/2 DC runs again with Gear at
reltol = 1e-5.

The check ran on a clean clone of commit 8f71af6, with the four corners at once (up to 16 runs sharing
this machine's 8 cores, so the CPU times below are taken under that load). All 56 runs finished, and
none stopped. An earlier run of the same decks, before the script's report was reworded, read the
same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Trim code
     - Largest change, perturbed against CI's deck
     - Change at reltol = 1e-5 (+1/2 and -1/2)
     - CPU time a run
   * - tt
     - 18
     - 52
     - below 1 uV and 1 uW
     - 1 uV (0.0001% of full scale)
     - 253 to 421 s; 565 to 581 s at 1e-5
   * - ss_hot
     - 14
     - 4
     - below 1 uV
     - 4 uV (0.0005% of full scale)
     - 324 to 414 s; 581 to 589 s at 1e-5
   * - ss_cold
     - 12
     - 4
     - below 1 uV
     - not run
     - 348 to 430 s
   * - ff_cold
     - 12
     - 117
     - below 1 uV
     - not run
     - 333 to 424 s

The perturbed runs took other time steps (18,369 against 18,389 points in the -1/2 run at ss_hot, with
the bridge outputs up to 15 mV apart at the edges), but every averaged output and every power figure
agreed with its deck to the third decimal of a millivolt or a milliwatt. Gear at reltol = 1e-5 moved
the half-scale outputs by 4 uV at most.

The check was run again after ota1's output common mode, its larger devices, the cancel NOR's inputs
and ota2's wells had changed every loop deck. It ran on a copy of the tree of commit 8462465, two
corners at a time (up to 8 runs and the full-scale stream sharing the machine). All 56 runs
finished, and none stopped:

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Trim code
     - Largest change, perturbed against CI's deck
     - Change at reltol = 1e-5 (+1/2 and -1/2)
     - CPU time a run
   * - tt
     - 18
     - 51
     - below 1 uV and 1 uW
     - 1 uV (0.0001% of full scale)
     - 292 to 410 s; 622 to 647 s at 1e-5
   * - ss_hot
     - 14
     - 3
     - below 1 uV
     - 6 uV (0.0007% of full scale)
     - 331 to 418 s; 616 to 618 s at 1e-5
   * - ss_cold
     - 12
     - 3
     - below 1 uV
     - not run
     - 340 to 411 s
   * - ff_cold
     - 12
     - 116
     - below 1 uV
     - not run
     - 308 to 412 s

This shows that the chosen settings ran every deck of CI, and those decks perturbed, without a stop.
It does not show why Gear at the default reltol fails at the clock edges. That cause has not been
found.

Since int1_core was drawn, every loop run simulates its extracted netlist and uses ngspice's KLU
solver (design note on the extracted core's simulation time). The method check has not been run on
these decks. In the CI run of commit bd6cecb all 26 loop runs of ``loop_dc`` and ``power`` finished
without a stop, and ``method_check`` now perturbs the extracted core in place of ota1 and rf_array.

With the supply pins' inductors in the loop decks, four loop decks stopped at a pin node under KLU
(design note on supply pins and on-chip decoupling). The loop benches feed the supplies ideally
again, with the settings above.
