# Leg gate current through the line filter

## Problem
The first legs on the line (M19, M22, M25, M28 and M31, about 1660 um² of thin-oxide gate) drew gate current from it. In the awake operating point this was 0.71 nA at tt, 0.29 nA at ss_cold and 2.4 nA at ff_hot, because the kit's lv NMOS model includes gate tunnelling, which rises steeply at the fast corner and at 70 C.

R1 (then 4.8 Mohm) carried that current, so the settled line sat below line_raw by the drop across R1:

| Corner | R1 | line_raw − line, awake |
|---|---|---|
| tt | 4.80 Mohm | 3.41 mV |
| ss_cold | 6.53 Mohm | 1.86 mV |
| ff_hot | 3.26 Mohm | 7.90 mV |

The bypass held the line at line_raw until bias_en. After the release the line walked down to its settled value with the filter time constant, about 0.56 ms at tt, by 4.0 mV at tt and 7.3 mV at ff_hot. At 0.94 GHz/V that was 3 to 8 MHz of frequency drift after ready, where the rule of design review R4 allows 0.2 MHz.

## Cause
The drift is the gate current times R1, while the noise budget needs a large R1 times C1. No R1 and C1 meet both with thin-oxide legs.

## Fix
Every device whose gate sits on the line is now an sg13_hv_nmos, which the kit models with no gate tunnelling: the legs M19 and M22 (400 um), M25 (1200 um), M28 (40 um) and M31 (8 um), all at L = 0.45 um in 10 um fingers, and the mirror diode M7 (40 um). M10, which grounds the line in sleep, is an sg13_hv_nmos as well, because an off lv NMOS leaks up to half a nanoampere at ff_hot (see the note on the base-switch leakage), which R1 would turn into a drop of its own. The line now sits above the hv threshold: 0.82 V at tt, 0.89 V at ss_cold and 0.74 V at ff_hot. The legs run at 5 uA/um, in moderate inversion (see the note on the leg loss for why they are not wider).

A DC run of the bias cell alone with its legs' drains held at the voltages below (hand runs, not kept in the tree) gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| line_raw − line, lv legs, R1 at 4.8 Mohm | 3.41 mV | 1.84 mV | 8.04 mV |
| line_raw − line, hv legs, R1 at 4.8 Mohm, 10 um bypass | 0.063 mV | 0.034 mV | −0.011 mV |
| 2 mA leg at 0.15 V of drain, lv legs | 1.70 mA | 1.54 mA | 1.78 mA |
| same, hv legs | 1.77 mA | 1.60 mA | 1.87 mA |
| 2 mA leg at 0.3 V of drain, lv legs | 1.96 mA | 1.77 mA | 2.06 mA |
| same, hv legs | 2.06 mA | 1.83 mA | 2.23 mA |

The hv legs keep at least the current of the lv legs at the 0.15 V of tail headroom at ss_cold, and the corner spread of the mirror is unchanged. What is left on the line is the leakage of the thin-oxide bypass switches (see the note on the bypass switch leakage).
