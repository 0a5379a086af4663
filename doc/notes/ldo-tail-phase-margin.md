# Phase margin with the 40 uA tail

Raising the tail from 10 to 40 uA raised the input pair's gm about fourfold, and the no-load phase margin fell to 43 degrees at ff, -10 C. The output pole at no load sits near 10 MHz, because the pass device then carries only the 100 uA bleeder.

These attempts did not work. A 300 uA bleeder gained only 3 degrees. A 5.6 pF Miller capacitor gained 1 to 2 degrees and slows the ramp. A 20 kohm zero resistor cut the margin to 29 degrees.

The fix is a lower gm per current in the input pair. M10 and M11 went from W/L = 80 at L = 1 um to W/L = 5 at L = 4 um, which keeps the 80 um2 gate area for flicker noise. The Miller capacitor was then cut from 3.75 to 3.1 pF to win back slew rate. The worst margin over the 24 loop points is 56 degrees with the tail at 33, 40 or 48 uA, and the output noise at 100 kHz is 26 to 35 nV/sqrt(Hz).

The cost is headroom at the ibias pin, which now sits at 0.17 V at ss, -10 C (0.24 V at tt, 0.32 V at ff, 70 C), against 0.32 V with the old pair.
