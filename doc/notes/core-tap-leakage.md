# Varactor gate leakage through the tap filter

## Problem
The tap bypass (M14) holds the varactor tap at vddl until bias_en, on the assumption that R22 carries no DC current, so that vddl is the tap's final value. The varactor gates leak, so the tap settles below vddl by the leakage times R22, and after bias_en it walks there with the 20.7 us time constant of R22 and C42. At ff_hot and 0.6 V of tune the drop is 1.59 mV. At the tap gain of -283 MHz/V (note on the tap bypass) that is about 0.45 MHz of drift after ready, where design review R8 allows 0.2 MHz.

| Corner | Tap drop, 0.2 V tune | 0.6 V tune | 1.0 V tune | Line drop, 0.6 V tune |
|---|---|---|---|---|
| tt | 3.93 mV | 0.286 mV | 0.014 mV | 0.114 mV |
| ss_cold | 0.73 mV | 0.042 mV | 0.003 mV | 0.052 mV |
| ff_hot | 17.3 mV | 1.59 mV | 0.068 mV | 0.163 mV |

The figures come from `signoff sim corners/power_up.toml power_up_leak --corner X` on the schematics. That bench takes the operating point of furlo_analog with the sequencer's outputs held high, so the core is not oscillating and the tank sits at vcore.

## Cause
The drop falls steeply as vtune approaches vddl and rises with temperature and the fast corner. That is gate tunnelling in the thin-oxide varactors (M10 to M13, about 96 um² of lv gate), which the kit models and which sees vddl minus vtune across the oxide. R22 is about 505 kohm, so every nanoampere costs about half a millivolt at tt. The line drop is the bypass switch leakage of the bias-line note, and at about 0.5 GHz/V it stays under 0.1 MHz at every corner.

## Fix
Not made yet. Each of the following lowers the leakage or the resistance it flows through:
- Draw the varactors as thick-oxide devices, which the kit models without gate tunnelling, as was done for the bias legs. The tuning range must then be centred again with the larger, lower-capacitance devices.
- Bias the varactor gates from a quiet low-impedance source instead of vddl through R22, which brings back the vddl noise route that R22 filters.
- Hold the tap during the bypass at vddl less the expected drop, which only works to the extent that a replica tracks the leakage over corner, temperature and tune.

Until one of these is made, the tap's final value is vddl less the drop above, and the power-up runs add that drop to the tap offset they measure at bias_en against vddl.
