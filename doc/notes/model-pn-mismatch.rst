P/N mismatch in the loop model
==============================

With both sides matched, the loop model reads an SNDR of 77.5 to 80.0 dB at -6 dBFS over the
corners. With the mismatch sample that ``model_audio`` carries, it reads 66.6 to 72.5 dB, and the
output carries 100 mV peak of PVDD ripple at 217 Hz and 1 kHz at -76 to -89 dBFS. The figures come
from ``model_audio`` in the CI run of commit 41d9259 (extracted core, model):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample's RF, cancel pair, CS1
     - SNDR, sample
     - SNDR, matched
     - Output noise, sample
     - Output noise, matched
     - 217 Hz ripple, sample
   * - tt
     - +0.169%, -0.244%, +0.077%
     - 67.45 dB
     - 78.23 dB
     - 99 uV
     - 38 uV
     - -76.45 dBFS
   * - ss_hot
     - +0.077%, -0.413%, -0.011%
     - 67.07 dB
     - 77.50 dB
     - 109 uV
     - 41 uV
     - -89.41 dBFS
   * - ss_cold
     - -0.226%, +0.329%, +0.028%
     - 66.62 dB
     - 77.57 dB
     - 98 uV
     - 40 uV
     - -78.40 dBFS
   * - ff_cold
     - +0.218%, -0.003%, +0.077%
     - 72.51 dB
     - 79.97 dB
     - 64 uV
     - 31 uV
     - -79.61 dBFS

Cause: each summing node takes the bridge's common mode through its RF and CX's step through its
cancel pair, in turn. The bridge's common mode is PVDD/2 while it holds +1 or -1 and 0 while it
holds 0; CX is VDD while it holds 0. The differential error current is therefore

   i = -(1 / (2 RF)) x (VDD x e_cancel + |Q| x (PVDD x e_RF - VDD x e_cancel))

where e is the P/N mismatch of each pair. The first term is an offset. The second follows |Q|, which
the loop does not shape: |Q| toggles with the loop's quantization noise, and its in-band content is
that noise unshaped, plus the even harmonics of the signal. With the sample at tt, PVDD x e_RF -
VDD x e_cancel is 0.41% of 1.2 V, which puts about 90 uV of unshaped noise at the output, more at
-60 dBFS where the loop toggles more, and it mixes PVDD's ripple into the band. No ripple run
without mismatch is part of the bench. CS1's mismatch moves
every code's charge alike and only offsets the output.

``model_audio`` runs ``int1_match``'s measurement of RF, the cancel pair and CS1 on 40 fixed-seed
samples at its corner and trim code, and takes the sample whose RF and cancel mismatch differ most,
since that difference sets the error. The worst of each alone (+0.259% and -0.374% at tt) come from
two different samples.

Attempts:

1. The design as drawn, run as above. The ``sndr`` row and both ripple rows stay open with their
   figures; ``sndr_matched`` holds the rest of the design to 70 dB at every corner.

Not tried yet: swapping the two cancel resistors between the summing nodes every clock, which moves
their mismatch to half the clock rate and leaves RF's alone (by hand, about 0.31% of 1.2 V with the worst
RF sample, some 4 dB better); wider rppd in RF and the cancel pairs, whose mismatch falls only as the square
root of their area; a trim of the cancel pair's balance against RF's.
