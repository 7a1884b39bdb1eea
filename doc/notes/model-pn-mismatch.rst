P/N mismatch in the loop model
==============================

Each summing node takes the bridge's common mode through its RF and CX's step through its cancel
resistor, in turn. The bridge's common mode is PVDD/2 while it holds +1 or -1 and 0 while it holds 0,
and CX is VDD while it holds 0. The differential error current is therefore

   i = -(1 / (2 RF)) x (VDD x e_cancel + |Q| x (PVDD x e_RF - VDD x e_cancel))

where e is the P/N mismatch of each resistor. The first term is an offset. The second follows |Q|,
which the loop does not shape: |Q| toggles with the loop's quantization noise, and its in-band
content is that noise unshaped, plus the even harmonics of the signal. It also mixes PVDD's ripple
into the band. CS1's mismatch moves every code's charge alike and only offsets the output.

``model_audio`` measures RF, the cancel resistor and CS1 of both sides on 40 fixed-seed samples at its
corner and trim code, and runs the model on the sample whose RF and cancel mismatch differ most, since
that difference sets the error. It prints the standard deviation of each resistor's mismatch over the
40 samples (``rf_pn_sigma_pct``, ``cancel_pn_sigma_pct``), the cancel resistor over 2 x RF from each
CX level to the summing node (``cancel_ratio_cx_high``, ``cancel_ratio_cx_low``), and the lags of RF
and of the cancel resistor (``model_rf_delay_s``, ``model_cancel_delay_s``). The model runs the bridge
term through RF's lag and the CX term through the cancel resistor's own lag.

Attempts
--------

1. The first drawn core, in the CI run of commit 41d9259 (extracted core, model). Each cancel
   resistor was two rf_array copies in series, with their bypass switches on the node between them
   (CXP), and every array was rppd at w = 1 um. The ``sndr`` row and both ripple rows missed:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sample's RF, cancel pair, CS1
        - SNDR, sample
        - SNDR, matched
        - 217 Hz ripple, sample
        - 1 kHz ripple, sample
      * - tt
        - +0.169%, -0.244%, +0.077%
        - 67.45 dB
        - 78.23 dB
        - -76.45 dBFS
        - -77.85 dBFS
      * - ss_hot
        - +0.077%, -0.413%, -0.011%
        - 67.07 dB
        - 77.50 dB
        - -89.41 dBFS
        - -85.45 dBFS
      * - ss_cold
        - -0.226%, +0.329%, +0.028%
        - 66.62 dB
        - 77.57 dB
        - -78.40 dBFS
        - -78.92 dBFS
      * - ff_cold
        - +0.218%, -0.003%, +0.077%
        - 72.51 dB
        - 79.97 dB
        - -79.61 dBFS
        - -79.28 dBFS

   While CX was high, CXP sat near (VDD + Vsum)/2, so the cancel copies' NMOS switches had about
   0.4 V of gate drive. The cancel pair read 2.09 RF at tt and 2.41 RF at ss_cold, its mismatch was
   larger than RF's, and 14 switches of 110 um on CXP made its current lag about 210 ns against RF's
   10 ns (design review, RV6 and RV8).

2. The cancel resistor of each side is one rf2_array from CX to the summing node. Every segment of
   rf2_array is twice RF's, so it is 2 x RF at every code, and its one string of bypass switches sits
   at the summing-node end, where RF's switches sit too. There they see the levels that RF's switches
   see and conduct hard at both CX levels, and no switch capacitance hangs midway along the cancel
   path. The resistor to VSS is one rf2_array as well, with its switches at VSS. Every array is rppd
   at w = 2 um with the lengths doubled, so RF and the LSB (560 ohm) are unchanged. The figures come
   from the CI run of commit 49730b9 (extracted core, model):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Trim code
        - Cancel over 2 RF, CX high and low
        - P/N sigma of RF and cancel, 40 samples
        - Lag of RF and cancel
        - Sample's RF, cancel, CS1
        - SNDR, sample
        - SNDR, matched
        - 217 Hz ripple, sample
        - 1 kHz ripple, sample
      * - tt
        - 51
        - 1.0007, 0.99995
        - 0.0432%, 0.0396%
        - 13.6 ns, 22.6 ns
        - +0.079%, -0.071%, +0.007%
        - 74.51 dB
        - 78.63 dB
        - -85.46 dBFS
        - -85.88 dBFS
      * - ss_hot
        - 3
        - 1.0016, 1.0013
        - 0.0487%, 0.0449%
        - 2.7 ns, 2.9 ns
        - +0.092%, -0.102%, +0.007%
        - 72.81 dB
        - 77.55 dB
        - -87.35 dBFS
        - -86.29 dBFS
      * - ss_cold
        - 3
        - 1.0017, 1.0014
        - 0.0487%, 0.0446%
        - 2.6 ns, 2.9 ns
        - +0.093%, -0.101%, +0.007%
        - 72.65 dB
        - 77.35 dB
        - -87.20 dBFS
        - -88.31 dBFS
      * - ff_cold
        - 116
        - 1.0012, 0.9973
        - 0.0370%, 0.0357%
        - 14.1 ns, 30.4 ns
        - +0.080%, -0.037%, +0.084%
        - 76.13 dB
        - 79.74 dB
        - -85.48 dBFS
        - -86.35 dBFS

   The ``sndr`` row is met by 2.65 dB and both ripple rows by 5.5 dB or more with the worst of 40
   samples at every corner. The lags are shortest at ss, where code 3 bypasses every large segment.

Sizes chosen in attempt 2
-------------------------

The mismatch of a resistor pair falls as the square root of its area. At w = 2 um each array takes
four times the area of w = 1 um, and the arrays of the three pairs still fit beside the left stack:
the core measures 1195.5 um x 240.6 um, against 1193.0 um x 240.6 um before. RF's lag rose from
10.3 ns to 13.6 ns at tt, a tenth of a clock. w = 3 um was not drawn, since it would take 2.25 times
the area again for a mismatch that w = 2 um already brings within the rows.

rf2_array's bypass switches are 20 um wide. One of them stands in for two of rf_array's 110 um
switches in series, so the cancel resistor's switches add a little more than 2 x RF's, which the
ratios above show (at most 0.27% from 1). At 55 um the switches at the summing nodes took ota1's
unity-gain frequency at ss_hot from 66.7 MHz to 61.4 MHz, against the 60 MHz limit; at 20 um it
reads 63.3 MHz. The 55 um figure comes from ``signoff sim`` of ``ota1_ac`` at ss_hot on the extracted
core, run while sizing; the 20 um figure is also that of the CI run of 49730b9.

Other figures that moved
------------------------

The DC tracking row at ff_cold rose from 0.334% to 0.792% of full scale (limit 1%), and the trim check
there from -0.190% to -0.386%, while the loop gain at the reference code stayed at 0.850 and the trim
code at 114. An operating point of rf_array, run by hand at 27 C and 1.2 V on ff transistors and bcs
resistors with 0.85 V across it, gives
the same RF at codes 64 and 114 for the arrays of attempt 1 and attempt 2 (145.5 kohm and 170.8 kohm,
within 0.02%), so the change lies in how the transistor loop's gain follows the code, not in RF's DC
value. The model at the same code and corner reads 0.155% from the transistors. One candidate is RF's
longer lag at w = 2 um against loop_dc's 16-clock windows. A model run by hand on the ff_cold
parameters of the CI run of 49730b9, at +1/2 of full scale, reads 5 mV lower over those windows than
over 3584 clocks with RF's lag set to 40 ns, and 0.07 mV lower at the measured 14 ns. It has not been traced further. At tt and ss the track row moved by 0.08% and 0.02%.

Not built: swapping the cancel resistors every clock
----------------------------------------------------

Swapping the two cancel resistors between the summing nodes on every clock would move their mismatch
to half the clock rate, but \|Q\| changes on 36 to 41% of clocks at -6 dBFS, and its content near
fs/2 then folds the swapped error back into the band. The design review rebuilt that scheme from the
CI records of attempt 1 and read 71.1 dB at tt, 68.6 dB at ss_hot and 69.3 dB at ss_cold, still
below 70 dB at ss, so it is left out. If mismatch shaping is ever needed, the element should be
rotated only on clocks where it is in use.
