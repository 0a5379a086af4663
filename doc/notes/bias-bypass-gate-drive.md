# Line bypass without gate drive on thick-oxide legs

## Problem
With the legs and the diode on sg13_hv_nmos, the line sits at 0.82 V at tt, 0.89 V at ss_cold and 0.74 V at ff_hot, against 0.29 to 0.42 V with lv legs. The bypass M9 was a lone lv NMOS with its gate at vddl. At ss_cold it would have 1.14 − 0.89 = 0.25 V of gate drive against an lv threshold near 0.5 V with 0.9 V of source-body bias, so it would not close, and the line would charge only through R1 during the wake.

## Fix
The bypass is a transmission gate: M9 (lv NMOS, 40 um) with M35 (lv PMOS, 40 um) beside it, its gate on bypass_b. The PMOS has 0.74 to 0.89 V of gate drive at every corner. Each half has its own charge-taking dummy on the line, driven by the opposite phase: M33 (lv NMOS, 14 um) for M9 and M36 (lv PMOS, 20 um) for M35.

The dummies are smaller than half of their switches, because a switch that opens slowly sends most of its channel charge to its low-impedance side (line_raw, held by the diode). In a transient of the bias cell alone, with the leg drains ramped 70 mV after bias_en as the oscillation does and the delayed release of the release note (hand runs, not kept in the tree), the step that the release leaves on the line was, with the first thick-oxide legs (1400 um):

| M33 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 um | +0.003 mV | +0.053 mV | −0.135 mV |
| 20 um | +0.113 mV | +0.146 mV | +0.008 mV |
| 14 um, final release delay | −0.006 mV | +0.030 mV | −0.125 mV |

The figures for the legs as drawn are in the note on the release kick.

At the line gain of about 0.5 GHz/V the largest of these is about 0.06 MHz.
