P/N mismatch in the loop model
==============================

With both sides matched, the loop model reads an SNDR near 78 dB at -6 dBFS at tt. With the mismatch
sample that ``model_audio`` carries, it reads 67.5 dB, and the output carries the 217 Hz and 1 kHz
PVDD ripple at -76 to -78 dBFS. Runs of ``model_audio`` at tt (``signoff sim``, extracted core):

.. list-table::
   :header-rows: 1

   * - Case
     - SNDR at -6 dBFS
     - In-band noise
     - Dynamic range
     - 217 Hz ripple
   * - sides matched
     - 78.2 dB
     - 38 uV
     - 87.1 dB
     - not run
   * - RF +0.169%, cancel pair -0.244%, CS1 +0.077% (seed 36 of 40)
     - 67.5 dB
     - 99 uV
     - 67.8 dB
     - -76.5 dBFS

Cause: each summing node takes the bridge's common mode through its RF and CX's step through its
cancel pair, in turn. The bridge's common mode is PVDD/2 while it holds +1 or -1 and 0 while it
holds 0; CX is VDD while it holds 0. The differential error current is therefore

   i = -(1 / (2 RF)) x (VDD x e_cancel + |Q| x (PVDD x e_RF - VDD x e_cancel))

where e is the P/N mismatch of each pair. The first term is an offset. The second follows |Q|, which
the loop does not shape: |Q| toggles with the loop's quantization noise, and its in-band content is
that noise unshaped, plus the even harmonics of the signal. With the sample above, PVDD x e_RF -
VDD x e_cancel is 0.49% of 1.2 V, which puts about 90 uV of unshaped noise at the output, more at
-60 dBFS where the loop toggles more, and it mixes PVDD's ripple into the band. CS1's mismatch moves
every code's charge alike and only offsets the output.

``model_audio`` takes, of ``int1_match``'s 40 fixed-seed samples at the corner, the one whose RF and
cancel mismatch differ most, since that difference sets the error. The worst of each alone (+0.259%
and -0.374% at tt) would come from two different samples.

Attempts:

1. The design as drawn, run as above. The ``sndr`` row and both ripple rows stay open with their
   figures.

Not tried yet: swapping the two cancel resistors between the summing nodes every clock, which moves
their mismatch to half the clock rate and leaves RF's alone (by hand, about 0.31% of 1.2 V with the worst
RF sample, some 4 dB better); wider rppd in RF and the cancel pairs, whose mismatch falls only as the square
root of their area; a trim of the cancel pair's balance against RF's.
