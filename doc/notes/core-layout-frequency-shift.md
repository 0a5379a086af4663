# Core layout: tank frequency low on the extracted core

## Problem
With furlo_core simulated from its extraction, the tuning bench at tt puts every coarse code about 4.5% lower than the schematic did. Code 4 covers 4.321 to 4.456 GHz over the fine range (the schematic centred it on 4.603 GHz at 0.6 V), and only code 0 (4.506 to 4.659 GHz) still spans 4.596 GHz, with 41.2% spare. Code 1 keeps 7.9%, and every higher code misses. The core bench on its own gives 36.7% at tt, also from code 0.

## Cause
Routing adds about 140 fF on tp and 156 fF on tn (27 fF of it between them), against the 20 fF of the schematic's wire-load estimate. The varactor gate nodes carry 75 to 93 fF, which adds straight to the varactor side of c40 and c41, and the interdigitated Metal1 stripes of the bank switches add up to 105 fF across the 640 um switch, which raises the off-state capacitance of every bank bit. Together the tank gains roughly 9% of its capacitance.

A first floorplan, with the pull-down resistors at the bottom of the detector block and the bank at the top of the tank, was worse: the long risers put 100 to 218 fF on the bank nodes and 111 fF on the varactor nodes, and code 0 reached only 4.574 GHz. Moving the resistor row to the top of the block, the bank next to it, and the detector inputs onto the foot of the spines, and doubling the riser pitch, gave the figures above.

## Fix
Open. The layout holds no slack of this size, so the tank must be re-centred in the schematic, for instance by shrinking the tp-tn capacitor c4 (12 um a side now) or the bank units, and re-checked on the extracted core at every corner.

## Attempt
c4 was redrawn at 8.2 um a side in both views, which estimates the removed capacitance from the low frequency (1.31 pF of differential tank against the 1.20 pF that 4.596 GHz needs with the 1 nH coil model, so about 0.1 pF less across the tank). DRC and LVS passed through signoff. Its tuning run on the extraction at tt was stopped unfinished to free the cores for the sign-off run, and c4 went back to 12 um, because the macro's benches still simulate the schematic, where 8.2 um would put code 4 about 4.5% high. The re-centring goes in together with moving those benches onto the extraction.
