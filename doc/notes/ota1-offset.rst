ota1 offset against the tracking limit
======================================

The loop carries ota1's input offset to the output about three times over, because the summing nodes
see CS1's switched resistance, the cancel pair and the VSS pair beside RF. With the landed ota1 the
worst of 40 samples read 0.94% of full scale from the offset alone (``make match`` at tt), and RF's
drift after trim adds 0.56% at ss_hot, past the 1% tracking limit.

The track_budget bench
----------------------

``track_budget`` holds the case as two rows of the project's configuration: the worst of 40
fixed-seed samples must keep gain error plus output offset within 1% of full scale at ss_hot
(``track_budget``) and at ss_cold (``track_budget_cold``). Each sample
simulates ota1 with resistive feedback at the loop's summing-node level and output common mode, and
each side's RF, cancel pair, VSS pair (code 64) and CS1 halves, at the trim conditions and at the
corner. ``measure.track_budget`` solves the loop's averaged DC balance at each summing node from
these, trims at 27 C and 1.2 V, and reads the outputs at -1/2, 0 and +1/2 of full scale at the
corner. The offset and the P/N mismatch thus reach the output through the loop's own noise gain. The
bridge's levels, switching charge and ota1's finite gain are left to loop_dc. A sample takes about
half a second.

Fix
---

Two changes were combined, because neither holds the row alone:

- ota1's larger devices: the input pair at 200/0.75 um (150 um2 a device), the first-stage loads at
  12/3 um (W/L = 4, so their gm stays low against the pair's), and the cross-coupled pair at
  0.4/3 um. The loads' threshold mismatch reaches the input scaled by their gm over the pair's, so
  they grow with the pair. Their rhigh was halved to 250 kohm against their larger gate
  capacitance, and the CMFB margin is 61.7 degrees at ss_cold in CI.
- A trim target centred on RF's drift. rf_array at code 64 drifts +1.10% from 27 C to 85 C and
  -0.42% to 0 C (``track_budget`` at tt), so the trim sets the gain to 1/1.0034 at 27 C and leaves
  0.38% of full scale at both temperature ends in place of 0.55% at 85 C. loop_dc trims to the same
  target (``measure.trim.TRIM_TARGET``) and judges its trim check against it.

Chopping or auto-zeroing ota1 was not taken. It needs clocked switches at ota1's inputs and outputs
inside the continuous-time RF path and would reopen the first integrator's loop dynamics, while the
larger devices cost only input capacitance, which ota1_ac shows the bandwidth can carry (72 MHz at
ss_hot). The noise gain was not lowered, because the cancel and VSS pairs set the summing nodes'
common mode.

Results of ``signoff sim signoff/demure_bridge.toml track_budget`` (40 samples a corner, schematic):

.. list-table::
   :header-rows: 1

   * - ota1
     - Offset sigma at ss_hot
     - Worst at ss_hot, centred trim
     - Worst at ss_cold, centred trim
     - Worst at ss_hot, trim to 1
   * - landed devices
     - 1.03 mV
     - 1.26%
     - 1.36%
     - 1.48%
   * - input pair at 120 um
     - 0.57 mV
     - 0.90%
     - 1.04%
     - 1.12%
   * - input pair at 200 um (kept)
     - 0.49 mV
     - 0.81%
     - 0.96%
     - 1.04%

The pair at 120 um held ss_hot but not ss_cold, where the slow corner's trim code (3, with 0.44% of
gain a code) rounds 0.22% low and adds to RF's drift at 0 C. Larger first-stage loads (16/4 um) were
also tried with the 120 um pair. They cost 3.6 dB of gain at ss_hot, and ota1_ac at ss_cold found a
loop gain without a unity crossing, so the loads stayed at 12/3 um. The worst sample is sample 6 in every case, with +1.32 mV of offset at ss_hot and
+1.40 mV at ss_cold after the change.

Whole loop on the worst sample
------------------------------

ngspice draws mismatch in netlist order, so the loop deck's sample 6 is not track_budget's sample 6.
The loop runs therefore carry sample 6's offset as a source in series with ota1's positive input, in
a copy of int1_core, of -1.322 mV at ss_hot and -1.399 mV at ss_cold (so that V(SN) - V(SP) equals
the sample's offset while y1 holds still), and run loop_dc at the corner. The P/N mismatch of sample
6's networks is not in those runs. The runs without the source are those of CI.

Both were run with ``signoff sim signoff/demure_bridge.toml loop_dc --corner CORNER`` on the
schematic, on the copy with the source, and the runs without it come from the CI run named in the
README:

.. list-table::
   :header-rows: 1

   * - Run
     - trim_code
     - out_minus_half_mv
     - out_zero_mv
     - out_plus_half_mv
     - track_err_pct
   * - ss_hot, no offset
     - 3
     - -453.01
     - 0.00
     - +453.01
     - 0.334
   * - ss_hot, +1.322 mV
     - 3
     - -456.82
     - -3.95
     - +449.01
     - 0.757
   * - ss_cold, no offset
     - 3
     - -445.71
     - 0.00
     - +445.71
     - 0.477
   * - ss_cold, +1.399 mV
     - 3
     - -450.05
     - -4.34
     - +441.71
     - 0.921

The loop carries the offset to the output 2.99 times at ss_hot and 3.10 times at ss_cold, where the
DC balance of track_budget gives 2 + G, about 3.0, and it holds the tracking row at 0.76% and 0.92%
of full scale. track_budget reads 0.81% and 0.96% for the whole of sample 6, whose network mismatch
adds a little to its offset.
