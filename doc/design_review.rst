Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who got only the
requirements and the plan. A second reading of the plan and the specification raised the cases SR1 to
SR4, a review of the first landed netlists, benches and measurement code raised RV1 to RV5, and a
review of the drawn core and the loop model raised RV6 to RV8, and a reading of the documents against
the whole circuit raised RV9. Each row gives the failing case, its severity, the fix, and the test or run that covers it. A case
marked *open* names the part of the work that will cover it and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A plain average over N clocks is off by up to 2.7/N of full scale, so a trim search with plain
       averages needs about 1500 clocks a run and 10 loop transients a corner, far past the time of a
       CI run.
     - Each average is corrected by CI1/CS1 times the change of y1 between the window's ends. The trim
       code follows from the gain at one code and RF's linear steps. The loop runs go in parallel.
     - ``loop_dc`` (``measure.average``, ``measure.trim`` and their tests); CPU time per clock in the
       README.
   * - DR2
     - high
     - With a fixed bias current, beta falls to about 0.5 of its cold value at 85 C, so an op-amp sized
       at ss_cold loses its bandwidth at ss_hot.
     - ota1 is sized at ss_hot for 55 dB, 70 MHz and 60 degrees on the schematic.
     - ``ota1_ac`` at every corner on the extracted core (``signoff/int1_core.toml`` and
       ``signoff/demure_bridge.toml``), and on the schematic with ``--schematic``.
   * - DR3
     - medium
     - Full scale at ss_hot needs 88 to 89% density, because the +1 level, the freewheeling 0 level and
       the rise of RF since trim all cost gain, so coefficients chosen at 83% let the integrators swing
       to 0.5 V.
     - The loop coefficients were chosen on a behavioural model for stable operation at 90% density
       with these levels (a1 = 1, a2 = 2, Vq = 50 mV, CS1/CI1 = 1/8, CS2/CI2 = 1/4).
     - ``make fullscale`` on transistors (schematic): stable at tt (y1 peaks at 478 mV, y2 at 482 mV)
       and at ss_hot (474 mV and 704 mV), and the output settles to +-905 mV and +-906 mV (design
       note on the full-scale stream); the model's bridge carries the measured levels, dead time and
       diode drop, and the full-scale stream on the model is *open*.
   * - DR4
     - medium
     - The input DAC's common-mode charge follows the code, and untrimmed or over-driven cancel
       resistors leave a code-dependent common-mode current at the summing nodes.
     - CS1 is split into two 0.5 pF halves a side, so every code samples the same common-mode charge.
       The cancel resistors are trimmed arrays of twice RF.
     - ``loop_dc`` prints the summing nodes' common mode at -1/2, 0 and +1/2 of full scale.
   * - DR5
     - medium
     - Displacement current and a load current handed between the switches read as shoot-through in
       a bench that measures terminal currents.
     - ``bridge_nov`` measures the model's channel current of each power device, signed by the voltage
       across it, with the receiver current preset to +28, 0 and -28 mA.
     - ``bridge_nov`` and its known-answer decks in ``tests/cases`` (overlapping drive reads far above
       100 uA, clean drive with 28 mA preset reads near 0).
   * - DR6
     - high
     - A stopped or not yet running CLK leaves the bridge at +1 or -1 with 35 to 39 mA of DC in the
       receiver, and the restart clicks.
     - The guard holds state 0 and resets both integrators until CLK runs, and releases them on a
       rising CLK edge.
     - ``guard_check`` (the guard alone) and, on the whole circuit at tt, ``make guard-runs``: CLK
       stopped for 5 us, and CLK starting 5 us after the supply ramp (bridge at 0 in 0.39 us, tracking
       within 0.37% after each start). The runs take CI past 30 minutes, so they stand *open* in
       ``signoff/pending`` (guard-runs).
   * - DR7
     - medium
     - A forced state rails int1, an asynchronous TEN can cut a dead time short, and leaving test mode
       gives clocks of opposite full scale.
     - TEN passes two flip-flops and TS one on CLK before the state mux, and the guard holds both
       integrators in reset while the synchronised TEN is high.
     - ``state_logic_check`` and ``guard_check``; on the whole circuit at tt, ``make guard-runs`` raises
       TEN with TS = +1 and releases it with the loop running, both 0.3 of a clock after a CLK edge
       (the bridge holds TS after 1.72 clocks, 0.71 uA of shoot-through, tracking 0.38% after the
       release); outside CI, *open* (guard-runs).
   * - DR8
     - medium
     - Production test logic that registers Q on the rising CLK edge races the quantizer's decision,
       which changes the Q pins up to 2.10 ns after that edge, and a 00 to 11 change passes through 01
       or 10.
     - qsum registers Q on the falling edge. Its constraints give Q an input delay of 0 to 2.5 ns
       after the rising edge: the slowest measured change rounded up, and no earliest change.
     - ``q_delay`` at the four corners (``make q-delay``) for the delays; ``qsum_bench`` drives Q from
       the loop model with those delays, the bits skewed both ways and one decision 40 ns late; the
       planted fault ``qsum_q_rising_edge`` registers Q on the rising edge and ``qsum_bench`` must
       then fail; ``qsum_flow`` times the falling-edge path at the slow and fast corners.
   * - DR9
     - medium
     - At ss the trim code is near 5, and five bypass switches in series nearly double their resistance
       from 27 C, 1.2 V to 85 C, 1.08 V.
     - The bypass switches are sized below 0.1% of RF in total at ss_hot.
     - ``loop_dc`` prints rf_array's resistance at codes 0, 5, 54, 119 and 127 at 27 C and 85 C.
   * - DR10
     - medium
     - During dead time the inductive load current drives the output a diode drop past the rail, so the
       off switch sees more than the kit's 1.5 V.
     - The dead time at ff_cold is held near 1.2 to 2 ns, and the peak is recorded. Three attempts to
       bring it within 1.65 V are recorded in the design note on overstress (see RV1).
     - ``bridge_nov`` prints ``vds_peak_v`` (1.74 to 1.85 V over the corners with the supply pins); *open* (overstress).
   * - SR1
     - medium
     - A P/N mismatch of RF, the cancel resistors or the CS1 halves puts a term in |output| into the
       feedback, which the loop copies to the output as second harmonic; the model's corners have
       matched sides.
     - Extract the P/N mismatch from fixed-seed int1_core samples and run the model with the worst.
       ``int1_match`` (40 samples at tt, schematic) reads RF P/N within 0.22% (sigma 0.11%), the cancel
       resistors within 0.42% (sigma 0.15%) and the CS1 halves within 0.10% (sigma 0.05%).
     - ``model_audio`` takes the sample of 40 whose RF and cancel mismatch differ most into the
       model at every corner; the ``sndr`` row misses 70 dB with it, and ``sndr_matched`` holds the
       design without it (design note on P/N mismatch in the loop model).
   * - SR2
     - medium
     - ota1's offset reaches the output times a noise gain of about 2.5, and the tracking budget has
       no room for it.
     - Measure ota1's offset on fixed-seed samples before layout and hold gain error plus the noise
       gain times the offset within 1%. The noise gain is near 3, and the fix is that of RV2.
     - ``track_budget`` row (see RV2).
   * - SR3
     - medium
     - With CLK stopped, the guard holds state 0 while TEN is high, so an on-resistance test with CLK
       stopped measures both NMOS and no PMOS.
     - TEN resets only the integrators, and the bridge follows TS while CLK runs. The guard's hold
       depends on the clock alone, and the interface states that CLK must run while TEN forces a state.
     - ``bridge_ron`` runs with CLK; ``guard_check`` shows the hold and the reset while TEN is high.
   * - SR4
     - medium
     - A switched-capacitor integrator has another feedback factor and load in each phase, so a bench
       held in one phase can read the easier margin.
     - ``ota2_ac`` holds one copy of int2 in each phase, with its real load, and prints the smaller
       margin.
     - ``ota2_ac`` at every corner.
   * - RV1
     - high
     - The power devices see 1.70 to 1.84 V of Vds (1.74 to 1.85 V with the supply pins) and about as much Vgd in every dead time, above the
       kit's 1.65 V rating, and the cancel network's NOR takes HP and HN, which swing a diode drop past
       the rails, on its gates.
     - The NOR takes the bridge requests HPON and HNON. Wider switches, a shorter dead time and off
       gates held near threshold were tried: none brings the peak within 1.65 V at every corner
       without failing the shoot-through or dead-time row (design note on overstress).
     - ``bridge_nov`` prints each power device's peak Vds, Vgd and Vgs, the gates against the rails,
       and the longest time above 1.65 V in a clock; the overstress stays *open* with its figures.
   * - RV2
     - high
     - ota1's offset reaches the output about three times over (RF, CS1's switched resistance, the
       cancel resistors and 2 x RF to VSS), and ``int1_match`` referred it through a divider gain of
       1.82 where the bent rppd devices give 1.69.
     - ``int1_match`` refers the offset through the divider gain that it simulates. ota1's input pair
       and loads are larger (offset sigma 1.03 mV to 0.49 mV at ss_hot), and the trim target is
       centred on RF's drift from 0 C to 85 C (design note on ota1's offset).
     - ``track_budget`` and ``track_budget_cold`` rows: worst of 40 samples, gain error plus offset,
       0.81% at ss_hot and 0.96% at ss_cold against 1%; loop_dc at ss_hot and ss_cold with the worst
       sample's offset (design note on ota1's offset).
   * - RV3
     - high
     - ``ota1_ac`` held the summing nodes at VDD/4 and y1 at zero, but the loop runs them at 0.33 to
       0.37 V with y1 swinging 0.15 to 0.24 V a side, where the feedforward pair leaves saturation
       (46.9 dB at ss_hot with 250 mV a side).
     - ``ota1_ac`` lifts the summing nodes to the loop's level and holds y1 at 0, +-150 and +-250 mV a
       side, and prints the worst case. ota1's outputs sit at a third of VDD, between the feedforward
       pair's and stage 2's limits (design note on ota1's output swing).
     - ``ota1_ac`` rows at every corner on the extracted core (worst gain 53.3 dB at ss_hot on both
       the schematic and the extracted core); recorded runs on the schematic at 1.32 V and
       85 C on ff (51.9 dB) and tt (55.4 dB) transistors, and at the crossings, where the +-250 mV
       case at 1.08 V, 85 C and bcs passives is *open* (design note on the crossings).
   * - RV4
     - medium
     - The trim's charge correction assumed a loop gain of 1, but the runs at the reference code have
       about 1.26 at ss and 0.85 at ff, so part of the removed term stayed in both trim points, and the
       trim was checked at tt alone.
     - The gain is solved from the first integrator's charge balance of the two trim runs,
       G = (difference of plain averages) / (VREF x (D+ - D-) - (CI1/CS1) x (dy1+ - dy1-) / N), which
       holds for any G and removes the output offset. A third run at the trim code, at 27 C and 1.2 V,
       checks the trim at every corner.
     - ``measure.trim.balance_gain`` and its tests (a three-level loop with RF x CS1 at 1.26, 1 and 0.85
       of Ts, an offset, unequal changes of y1, a factor of 2 in VREF, a swapped sign and garbled
       input); ``loop_dc`` prints ``trim_gain_ref`` and ``trim_check_err_pct`` at every corner.
   * - RV5
     - medium
     - Every loop and bridge bench feeds the supplies ideally and ties VSS and PVSS to one node, so
       nothing shows the loop rejecting supply noise.
     - The bridge benches and the model's bridge characterisation feed VDD, VSS, PVDD and PVSS each
       through a package pin of 0.2 ohm, 1 nH and 1 pF, with VSS and PVSS returned apart. The pins
       first made the rails ring and the bridge shoot through, so the IP gained a decap cell and
       nov_buf's last stages moved to PVDD and PVSS (design note on supply pins and on-chip
       decoupling). PVDD ripple runs on the model. *Open*: the loop benches still feed the supplies
       ideally, because with the pins CI took 35 minutes (``loop-supply-pins``).
     - ``bridge_nov``, ``bridge_ron``; ``make guard-runs`` at tt (+1/2 of full scale at PVDD 1.08 and
       1.32 V with VDD at 1.2 V, on ideal supplies, 0.0078% of full scale against 0.1%; outside CI,
       *open* as supply-rejection); ``ripple_217`` and ``ripple_1k``
       rows on ``model_audio`` (100 mV peak at +1/2 of full scale, with the worst mismatch sample).
   * - RV6
     - high
     - The cancel copies' bypass NMOS sat on the node between the two copies, about (VDD + Vsum)/2
       while CX was high, so they were barely on: the cancel pair read 2.09 RF at tt and 2.41 RF at
       ss_cold, and its P/N mismatch was larger than RF's. With the worst of 40 samples the model read
       66.6 to 72.5 dB at -6 dBFS and -76 to -80 dBFS of PVDD ripple.
     - Each cancel resistor is one array of twice RF (rf2_array) with its switches at the summing node,
       where they conduct hard at both CX levels, and the resistor to VSS is one such array with its
       switches at VSS. RF and these arrays are rppd at w = 2 um (design note on P/N mismatch in the
       loop model, attempt 2).
     - ``model_audio`` prints the cancel resistor over 2 x RF with CX high and low, and each resistor's
       P/N sigma over 40 samples, at every corner (0.9973 to 1.0017, and 0.036% to 0.045% against RF's
       0.037% to 0.049%); ``sndr``, ``ripple_217`` and ``ripple_1k`` rows with the worst of 40 samples at
       every corner (72.65 dB or more, -85.46 dBFS or less), all from the CI run of 49730b9.
   * - RV7
     - medium
     - Swapping the cancel resistors between the summing nodes every clock brings \|Q\|'s content near
       fs/2 into the band (rebuilt from CI records: 68.6 dB at ss_hot).
     - Not built. Mismatch shaping, if ever needed, rotates only on clocks where the element is in use.
     - The design note on P/N mismatch in the loop model names the rebuilt figures.
   * - RV8
     - medium
     - The cancel current lagged about 210 ns (14 switches of 110 um, 2.7 pF, on the node between the
       copies), but the model ran the CX term through RF's 10 ns lag, so the common-mode charge left
       at each change of \|Q\| did not show.
     - The cancel path has no switch capacitance midway (RV6). The cancel resistor's lag is
       characterised, and the model filters the CX term with it.
     - ``model_audio`` prints ``model_cancel_delay_s`` at every corner, and ``tests/test_model.py`` checks
       that the CX term passes through that lag; ``loop_dc`` prints the summing nodes' common-mode peak
       and ota1's input range at each corner's supply (at least 228 mV inside it, at ss_hot, in the CI
       run of 49730b9).
   * - RV9
     - low
     - The documents bounded Q's earliest change by ``q_delay``'s 0.68 ns at ff_cold, but that deck
       decides on 10 mV of overdrive; larger inputs decide sooner.
     - Bound withdrawn; q's minimum input delay is 0 ns.
     - ``qsum_flow`` hold slack.
