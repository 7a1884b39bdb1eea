ota1 common-mode loop out of range
==================================

The second stage mirrored 25% more current than intended, through finger and drain-voltage mismatch,
and the bias block delivers about 11.4 uA rather than 10 uA, so the CMFB amplifier ran out of range.

Fix: equal finger widths in the mirrors, sized at the bias current the bias block really delivers.
