# Varactor tap bypass

The varactor tap (R22, about 505 kohm of rhigh, and C42, about 41 pF) sets the DC level of the varactor gates with a 20.7 us time constant. A small lv PMOS (M14, 4 um by 0.13 um) in the varactor sheet now connects the tap to vddl while bias_en is low. The tap's final value is vddl, because R22 carries almost no DC current, so M14 holds the tap there in reset, in sleep and through every wake, and releases it at bias_en. M14 has almost no voltage across it in either state. In sleep the varactor sheet takes 0.37 nA more from vddl at ff_hot (a DC run of the sheet with its sleep voltages), since the tap's own leakage is now fed at vddl instead of through R22.

Without the bypass, at first power-up (rails and en rising together, rst_n held 2 us) the tap was at about 0.15 V when bias_en rose 2.8 us later. That is like moving vtune by about 1 V, so ready rose with the LO tens of MHz off.

## Figures

| Figure | Value | Run |
|---|---|---|
| Tap within 1 mV of vddl after the rails rise | 176 ns after vddl is up (276 ns from the start of the ramp), 247 ns at ss_cold | power-up run |
| Tap minus vddl at bias_en | 0.007 mV, 0.070 mV at ss_cold | power-up run |
| Release step at bias_en | +0.071 mV settled, +0.080 mV peak | release run |
| Tap-to-frequency gain | -283 MHz/V at code 4, 0.6 V tune | two settled transients |
| Frequency error left at bias_en | about 22 kHz, about 40 kHz at ss_cold with the tt gain (limit 0.2 MHz) | product of the above |

The power-up run is a hand run of the LDO and furlo_rf at tt and at ss_cold: rails up in 100 ns, rst_n held 2 us, ref_en at 2.01 us, ldo_en at 2.17 us and bias_en at 2.81 us. The release run drives the varactor sheet alone with its tank nodes held at 1.2 V and a 0.2 ns bias_en edge. The gain comes from furlo_rf fed as the tuning testbench feeds it, with a bench current of -10 nA and +10 nA into the tap (1.19371 V and 1.20470 V, 4.612699 GHz and 4.609584 GHz).

## Sizing

M14 is sized by two things that pull in opposite directions. The release step grows with its gate area (0.016 mV at 1 um, 0.071 mV at 4 um). While vcore rises in the LDO state, the tank moves with it and C40 and C41 couple that step into the tap, up to 28 mV above vddl at 1 um and 14 mV at 4 um. The tap must come back before bias_en, and at 1 um it was still 0.39 mV high. At 4 um the sum of both errors is under 0.08 mV.

## Correction
R22 does carry DC current: the varactor gates leak, so the tap settles below vddl by 0.29 mV at tt and 1.59 mV at ff_hot at 0.6 V of tune, and by more while the tank oscillates (notes on the varactor gate leakage and on the release offsets). Holding the tap at vddl therefore leaves that drop to settle after bias_en.
