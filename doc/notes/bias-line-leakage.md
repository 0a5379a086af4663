# Leg gate current through the line filter

The legs on the line (M19, M22, M25, M28 and M31, about 1660 um² of thin-oxide gate) draw gate current from it. In the awake operating point this is 0.71 nA at tt, 0.29 nA at ss_cold and 2.4 nA at ff_hot, because the kit's lv NMOS model includes gate tunnelling, which rises steeply at the fast corner and at 70 C. The kit's sg13_hv_nmos model gives none at the same bias.

R1 carries that current, so the settled line sits below line_raw by the drop across R1:

| Corner | R1 | line_raw − line, awake | Same with the 1.1 Mohm filter |
|---|---|---|---|
| tt | 4.80 Mohm | 3.41 mV | 0.93 mV |
| ss_cold | 6.53 Mohm | 1.86 mV | 0.48 mV |
| ff_hot | 3.26 Mohm | 7.90 mV | 2.54 mV |

The bypass holds the line at line_raw until bias_en. After the release the line walks down to its settled value with the filter time constant, about 0.56 ms at tt. A transient of the bias block alone from ref_en to 3 ms (leg drains held at 0.37 V, hand run not kept in the tree) shows the line falling 4.0 mV at tt and 7.3 mV at ff_hot after the release. At 0.94 GHz/V that is 3 to 8 MHz of frequency drift after ready, where the settling rule of the design review (R4) allows 0.2 MHz. The drop also lowers the tail currents for good: the whole vcore load in the awake operating point falls from 10.58 to 10.22 mA at tt, 8.71 to 8.51 mA at ss_cold and 12.42 to 11.56 mA at ff_hot.

The drift is the gate current times R1, while the noise budget needs R1 times C1 squared to be large. With the legs as drawn, 0.19 mV at ff_hot needs R1 under about 80 kohm, and C1 must then be 500 pF or more, which can't charge and settle in the 0.8 us from ref_en to bias_en. A replica of the drop (the same gate area behind a matched resistor) settles only with R1 times the legs' gate capacitance, some 60 us. A follower between the filter and the leg gates puts its own flicker noise straight onto the line, and to stay under 1.36 nV/sqrt(Hz) it must be about as large as the legs, which brings the gate current back.

This is not fixed in furlo_bias. The ways out change the plan:

- thick-oxide legs and mirror diode (sg13_hv_nmos, with the line near its 0.75 V threshold), with the tail noise, matching and headroom checked again;
- much less gate area on the filtered line, for example the two core legs alone, with a smaller filter resistor. At tt a step on the core leg gates alone moves the frequency by 1.05 GHz/V and one on the buffer leg alone by -0.12 GHz/V, so the buffer leg can't go on line_raw unfiltered (14.7 nV/sqrt(Hz) there at 100 kHz gives 1.7 Hz/sqrt(Hz)) and needs a lighter filter of its own;
- a core less sensitive to its tail current, so that a filter of tens of kohm meets the noise budget.
