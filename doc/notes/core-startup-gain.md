# Start-up gain with the bias legs

## Problem
With the real furlo_bias legs on the emitters and the first-cut feedback capacitors (C1 20 um, C3 14 um), every code oscillated once each run started from a fresh operating point, but start-up from the seeded noise was far too slow. At code 7, vtune 0.2 V the small-signal envelope grew with a time constant of 6.7 ns at typical and 10.7 ns at ss, -10 C. The tank reached 90% at 69 ns at typical and had not started after 80 ns at ss, -10 C (hand runs of the startup circuit with the LDO).

## Cause
The emitter is loaded by the HBT's own gm (about 77 mS at 2 mA), which is larger than the susceptance of the emitter capacitance. The negative conductance that the feedback network can show the tank is then bounded near w^2 C1 Ce gm / (gm^2 + w^2 (C1 + Ce)^2), about 4.5 mS at code 7 with the old values. The tank alone loses about 4 mS per side at code 7, so the loop gain was only about 1.15.

## Fix
C1 and C2 were raised to 36 um (1.9 pF) and C3 to 19 um, so that the feedback network takes a larger share of the tank capacitance, and C4 was cut from 18.7 um to 12 um to keep code 4 near 4.6 GHz at 0.6 V. With the 0.67 pF legs counted, the divider ratio is near 0.5, which also keeps the amplitude at 0.26 to 0.44 V single-ended. The envelope time constant at code 7, vtune 0.2 V is now 1.1 ns at typical and 2.3 ns at ss, 70 C, and the slowest start-up over codes 0 and 7, both tune ends, both temperatures and all three process corners is 28.6 ns (ss, 70 C, code 7, vtune 0.2 V, hand runs of the startup circuit; the sign-off startup bench agreed within 0.3 ns where both ran).
