Trim bypass switches too resistive at ss_hot
============================================

At 80 um the five bypass switches that conduct at code 5 came to 0.12% of RF at ss_hot, above the
0.1% allowed for them in the gain budget.

Fix: 110 um switches, 0.086% at ss_hot.
