# A summing-node refresh whose charge the polarity switches never saw

The summing-node common mode moved by 31 mV over a read at tt, against the 30 mV the plan allows, so
we added a switched-capacitor refresh to int_caps. Two 20 fF MIM caps a side took turns on SUM_P and
SUM_N, swapped by CHOP outside the transfer, and the cap that came off was set to VOCM. In
`signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0` (2026-12-20) the drift fell to
19.2 mV, and with the J-bus changes to 14.8 mV, while the reads at +-2 ps stayed within 2%.

The runs had no mismatch, so they could not show what a review of the change then worked out by
hand. The summing nodes settle near 370 mV, so each cap joins them 80 mV away from its reset level
and hands over about 1.6 fC a side every cycle. That charge reaches Cf without passing the polarity
switches, so it has the same sign in every cycle, and the P and N caps' mismatch (about 0.9% for
20 fF of MIM) leaves about 14 aC a cycle in X. That is 3.3 ps a cycle at one sigma, six times the
zero-skew limit, where the drift it removed costs about 0.5 ps.

We took the refresh out. The J bus that now tracks CMT_F brought the drift under 30 mV by itself
(23.7 mV in the same bench before the longer ramp was merged). A refresh that comes back must hand
its charge over through the polarity switches, or alternate each cap between the two sides, so that
a fixed-sign charge cancels over a pair of cycles as the cells' own does.
