# Mirror diode drain against the leg drains on thick oxide

## Problem
A plain sg13_hv_nmos diode sits at its own gate voltage, 0.74 to 0.89 V, while the legs run at 0.15 to 0.45 V of drain. At L = 0.45 um the kit's hv NMOS carries 19% more current at 0.75 V of drain than at 0.3 V (DC sweep at tt, Vgs = 0.7 V, hand run), so the legs would have run about 16% under their ratio, by a different amount at each corner.

## Fix
M34, an lv NMOS of 20 um by 0.5 um with its gate on line_raw, sits between line_raw and the drain of M7 (diode_x). It holds that drain one lv gate voltage below line_raw, 0.33 to 0.38 V over the corners (DC runs of the bias cell alone), close to the leg drains. The pair is still a diode seen from line_raw, with no loop of its own, and its small-signal resistance is that of M7.

The gate of M34 is on the unfiltered side, so its gate current flows from the PMOS mirror and never through R1.
