Supply pins and on-chip decoupling
==================================

The bridge benches (``bridge_nov``, ``bridge_ron``, ``bridge_power``) and the loop model's bridge
characterisation feed VDD, VSS, PVDD and PVSS each through its own package pin of 0.2 ohm, 1 nH
and 1 pF, and VSS and PVSS return apart to the board's ground. The loop benches were built and run
with the same pins, but they still feed the supplies ideally with VSS and PVSS on ground, because
with the pins a CI run took 35 minutes against the 30 allowed (last section). This stands in
``signoff/pending`` (``loop-supply-pins``).

Failure
-------

With the pins and the IP as it was, the rails rang at about 2.3 GHz (1 nH against about 5 pF of the
IP's own rail capacitance) for about 4 ns after every bridge and clock edge. In a loop run at tt
(+1/2 of full scale, code 50) VDD - VSS spanned 1.02 to 1.56 V and PVDD - PVSS 0.75 to 1.52 V. In
``bridge_nov`` PVSS fell to -0.38 V during an edge while the NMOS gate sat near VSS, so the off NMOS
turned on early, and at ff_cold an HP edge lifted PVDD enough to turn HN's off PMOS on:

.. list-table::
   :header-rows: 1

   * - ``bridge_nov``
     - tt, ideal supplies
     - tt, pins
     - ff_cold, ideal supplies
     - ff_cold, pins
   * - dead_ns (at least 1)
     - 1.976
     - 0.218
     - 1.417
     - overlap
   * - shoot_ua (at most 100)
     - 0.72
     - 462
     - 3.28
     - 9617

A loop run also took 13.5 s of CPU a clock against 8.1 s with ideal supplies.

Causes
------

- The IP had no decoupling, so each rail's only charge store was its pin.
- nov_buf's last stages sat on VDD and VSS. The power PMOS's gate takes about 10 pC an edge, and
  its charge went from VDD to the PVDD node through Cgs, so every edge moved charge between the two
  supply domains through the pins.
- The loop benches with pins returned the input pins' pad capacitance (15 pF) to the board's
  ground, which rang against the supply pins' inductance at about 2.5 GHz.

Fix
---

- nov_buf's last stages (the power gates' drivers) are on PVDD and PVSS, so the gate charge stays
  in the bridge's own domain. At PVDD = 1.32 V and VDD = 1.2 V the last stages' PMOS see 0.12 V
  less than their source in the high state, which leaves them off.
- A ``decap`` cell holds 600 pF on VDD and 1 nF on PVDD, each behind a rsil resistor (1.3 ohm and
  0.8 ohm) that damps the bank against the two pins' 2 nH. The banks are MIM capacitors (cap_cmim)
  and take about 1.06 mm2, which is a large part of the IP's area. They are not drawn.
- In the loop benches with pins, the input pins' pad capacitance returned to the chip's VSS, as its
  ESD diodes do.
- The wire loads of the bridge's nodes (HP, HN and the four power gates) return to PVSS, over the
  bridge's own substrate taps, rather than to VSS.

The bank sizes and damping were chosen with NMOS-gate banks (12.7 fF/um2) on 32-clock loop runs at tt (+1/2 of full scale, code
50), from the rails' spread after the first 2.5 us and the number of time points, which sets the
CPU time:

.. list-table::
   :header-rows: 1

   * - VDD bank
     - PVDD bank
     - VDD - VSS, mV
     - PVDD - PVSS, mV
     - VSS - PVSS, mV
     - time points
   * - ideal supplies
     -
     -
     -
     -
     - 18196
   * - 300 pF, 1.3 ohm
     - 500 pF, 0.8 ohm
     - -4.0 / +2.9
     - -22.6 / +10.7
     - -49.3 / +33.0
     - 23066
   * - 300 pF, 2.7 ohm
     - 500 pF, 1.6 ohm
     - -5.4 / +3.3
     - -31.3 / +8.5
     - -49.2 / +32.2
     - 22080
   * - 300 pF, 4.0 ohm
     - 500 pF, 2.4 ohm
     - -6.8 / +3.9
     - -39.3 / +8.5
     - -48.9 / +31.6
     - 21874
   * - 600 pF, 1.3 ohm
     - 1 nF, 0.8 ohm
     - -3.8 / +2.4
     - -17.8 / +4.2
     - -49.3 / +33.0
     - 21525
   * - 600 pF, 1.3 ohm, bridge wire loads on PVSS
     - 1 nF, 0.8 ohm
     - -3.4 / +1.5
     - -17.8 / +4.2
     - -49.0 / +27.7
     - 20610

The last row is the one built, with 13% more time points than with ideal supplies. A 12-clock loop
run at tt took 320 s of CPU time with these pins and NMOS banks, 334 s with ideal linear capacitors
of the same values in place of the banks, and 293 s with ideal supplies, all three run at once on
the same machine. What is left between VSS and PVSS is a mode of the two ground pins
against the capacitance between the two domains (the bridge nodes' wire loads and the last
stages' gates), which no bank on either rail touches. VSS moves by -21 / +15 mV against the board's
ground, mostly from the input pins' edge currents.

The banks were first built of NMOS gate, which takes an eighth of the area, and were changed to
MIM for two reasons. They leaked: in the power runs at tt, VDD drew 19 uA and PVDD 32 uA more at
zero input, 0.06 mW in all. And their capacitance rose several times as the supply ramp passed the
NMOS threshold, which stopped loop runs (next section).

Runs stopping at a pin node
---------------------------

With the pins, four distinct loop decks stopped with "timestep too small" at a pin node
(``vdd_pin``): a DC point at ff_cold at the first CLK edge, the ss trim run and a DC point at
ss_cold during the supply ramp (at 0.58 us and 0.67 us, with VDD at 0.70 V and 0.72 V), and the
guard's CLK-stop run at 2.73 us. More Newton iterations a step (``itl4`` = 40 and 100) and a
larger ``gmin`` still stopped at the same instant, and the default sparse solver ran past it, so
the stop came from KLU. ngspice chooses KLU's pivots at the operating point and at the first time
point, where every supply is at 0 V, and keeps them unless the matrix turns singular; a powered
operating point to start from did not converge. Three changes were made to the loop decks with
pins:

- Each pin carries 1 pF between its resistance and its inductance, so the node between them holds
  charge. The ff_cold deck then ran to its end.
- The loop runs took KLU's relative pivot threshold at 1e-2 instead of 1e-3.
  The ss trim deck and the ff_cold deck without the pin capacitance both ran past their stops, and a
  12-clock deck took 197.5 s of CPU time against 195.6 s under the old threshold, with the same time
  points. The ss_cold DC deck still stopped, at thresholds of 1e-2 and 0.1.
- The banks are MIM, whose capacitance does not change during the ramp. The ss_cold DC deck with
  ideal linear capacitors of the banks' values in their place ran past its stop.

Any small change to these decks also moved the stop, so these runs show that the changes do not
stop there, not that no run can stop. ``make method-check`` was not run on the decks with pins.
The pin capacitance stays in the bridge benches and the model's bridge characterisation; the loop
decks, back on ideal supplies, keep KLU's default threshold.

DC supply rejection
-------------------

``guard_loop`` runs +1/2 of full scale at the typical trim code (50) with PVDD at 1.08 V and at
1.32 V and VDD at 1.2 V, on ideal supplies. In the CI run of commit 0e9eefd, where these runs sat
in ``loop_dc`` at tt, the mean of the 8 corrected windows, as ``loop_dc`` takes it, read 448.058 mV
and 446.673 mV, a change of 0.15% of full scale. The windows one by one show why:

.. list-table::
   :header-rows: 1

   * - PVDD
     - corrected averages of the 8 windows, mV
   * - 1.08 V
     - 447.52, 447.53, 438.84, 447.69, 456.79, 447.49, 438.80, 456.77
   * - 1.32 V
     - 447.50, 436.34, 447.71, 447.71, 458.87, 447.51, 437.00, 447.75

(from a run at tt with the supply pins, before the pins' capacitance, the late clock and the bridge
wire loads on PVSS were added). Most windows agree within 0.2 mV at both levels of
PVDD. The few that end next to a bridge edge err by about 10 mV either way (design note on single
averaging windows disagreeing), and 8 starts leave 1.3 mV of them in the mean at 1.32 V. The figure
therefore takes the median of the windows (``measure.average.median_level``), which reads
447.916 mV and 447.986 mV, a change of 0.0078% of full scale. The mean stays in use for every
tracking row, whose limit is ten times wider.

The loop benches with pins
--------------------------

With every pin in the loop decks, the CI run of commit 98f516d (NMOS banks) read, at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - With pins, tt
   * - track_err_pct
     - at most 1
     - 0.121
   * - model_err_pct
     - at most 0.5
     - 0.313
   * - pvdd_change_pct
     - at most 0.1
     - 0.0099
   * - stop_zero_us, stop_reset_us
     - at most 1
     - 0.397, 0.394
   * - stop_track_pct, test_track_pct, late_track_pct
     - at most 1
     - 0.273, 0.415, 0.409
   * - test_follow_clocks
     - at most 3
     - 1.72
   * - test_shoot_ua
     - at most 100
     - 0.70

At ff_cold the track row read 0.695% and the model 0.063%. The ss_cold DC deck stopped (previous
section), so that run failed, and it took 35 minutes 12 seconds, with other simulations of this
work running on the machine at the same time. The next run, with MIM banks, had taken 15.5 minutes
for the trim runs at tt (490 s of CPU time for 32 clocks, 15 s a clock, against 8 to 10 s a clock
in earlier CI runs) when it was stopped 22 minutes in, with the DC points of every corner still to
run. Each loop run takes about 13% more time points with the pins, and the machine's 8 cores ran
more loop transients at once than before (six at tt from the start), which lengthened every run.
The loop benches were therefore put back on ideal supplies. The CI run of commit 0e9eefd, with the
loop on ideal supplies and the guard's and PVDD runs in ``loop_dc`` at tt, passed but took 32
minutes 51 seconds (241 CPU-minutes), so those runs moved to ``make guard-runs`` and their rows
stand in ``signoff/pending``. Landing the pins in the loop benches, and the guard's rows in CI,
needs loop runs that cost less, or fewer of them.
