ota1 offset against the tracking limit
======================================

The loop carries ota1's input offset to the output about three times over, because the summing nodes
see CS1's switched resistance, the cancel pair and the VSS pair beside RF. With the landed ota1 the
worst of 40 samples read 0.94% of full scale from the offset alone (``make match`` at tt), and RF's
drift after trim adds 0.56% at ss_hot, past the 1% tracking limit.

The track_budget bench
----------------------

``track_budget`` holds the case as a row of the project's configuration: the worst of 40 fixed-seed
samples at ss_hot must keep gain error plus output offset within 1% of full scale. Each sample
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

- ota1's larger devices: the input pair at 120/0.75 um (90 um2 a device), the first-stage loads at
  12/3 um (W/L = 4, so their gm stays low against the pair's), and the cross-coupled pair at
  0.4/3 um. The loads' mismatch was the largest part of the offset. The loads' gate capacitance
  needed their rhigh halved to 250 kohm to hold the CMFB margin at ss_cold.
- A trim target centred on RF's drift. rf_array at code 64 drifts +1.10% from 27 C to 85 C and
  -0.42% to 0 C (``track_budget`` at tt), so the trim sets the gain to 1/1.0034 at 27 C and leaves
  0.38% of full scale at both temperature ends in place of 0.55% at 85 C. loop_dc trims to the same
  target (``measure.trim.TRIM_TARGET``) and judges its trim check against it.

Chopping or auto-zeroing ota1 was not taken. It needs clocked switches at ota1's inputs and outputs
inside the continuous-time RF path and would reopen the first integrator's loop dynamics, while the
larger devices cost only input capacitance, which ota1_ac shows the bandwidth can carry (79 MHz at
ss_hot). The noise gain was not lowered, because the cancel and VSS pairs set the summing nodes'
common mode.

Results of ``signoff sim signoff/demure_bridge.toml track_budget --corner ss_hot`` (40 samples,
schematic):

.. list-table::
   :header-rows: 1

   * - ota1
     - Offset sigma
     - Worst, centred trim
     - Worst, trim to 1
   * - landed devices
     - 1.03 mV
     - 1.26%
     - 1.48%
   * - larger devices
     - 0.57 mV
     - 0.90%
     - 1.12%

The worst sample is sample 6 in both, with +1.57 mV of offset after the change.

Whole loop on the worst sample
------------------------------

ngspice draws mismatch in netlist order, so the loop deck's sample 6 is not track_budget's sample 6.
The loop run therefore carries sample 6's offset as a source of -1.573 mV in series with ota1's
positive input, in a copy of int1_core (so that V(SN) - V(SP) = +1.573 mV holds y1 still), and runs
loop_dc at ss_hot against the same deck without it. The P/N mismatch of sample 6's networks is not in
that run.

Both runs were made with ``signoff sim signoff/demure_bridge.toml loop_dc --corner ss_hot`` on the
schematic, the second on the copy with the source:

.. list-table::
   :header-rows: 1

   * - Run
     - trim_code
     - out_minus_half_mv
     - out_zero_mv
     - out_plus_half_mv
     - track_err_pct
   * - no offset
     - 3
     - -453.05
     - 0.00
     - +453.05
     - 0.339
   * - sample 6's offset, +1.573 mV
     - 3
     - -457.87
     - -4.58
     - +448.09
     - 0.875

The loop carries the offset to the output 2.91 times, where the DC balance of track_budget gives
2 + G, about 3.0, and it holds the tracking row at 0.875% of full scale. track_budget reads 0.90% for
the whole of sample 6, whose network mismatch adds a little to its offset.
