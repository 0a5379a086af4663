# Core layout: MIM plates and straps too close

## Problem
Magic DRC found TopMetal1 spacing errors (TM1.b, 1.64 um) between the top-plate strap of c3 and the tn collector band, between the strap from the bottom of c4 and its own top plate, and between the top plates of neighbouring 50 um filter units. With the units 0.4 um apart, Metal5 also broke the wide-metal spacing rule (M5.f, 0.6 um for plates wider than 10 um).

## Cause
The generated cap_cmim has its TopMetal1 plate only 0.8 um inside the Metal5 plate, so abutting or near-abutting units leave less than 1.64 um between top plates. Straps were first drawn with the Metal2 to Metal4 spacings in mind.

## Fix
The filter units sit on a 52 um pitch (0.8 um between bottom plates, 2 um between top plates) and are joined by explicit Metal5 and TopMetal1 bridges. The c3 strap leaves the plate 2.5 um above the tn band, the capacitor row moved up by 4 um to make room, and the c4 bottom strap lands its TopVia1 1.75 um from the c4 top plate.
