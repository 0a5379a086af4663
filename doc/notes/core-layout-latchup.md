# Core layout: latch-up spacing of the large NMOS

## Problem
KLayout DRC reported five LU.b violations (N+ active farther than 20 um from a substrate tie) on the three coarse-bank switches and the two NMOS varactors.

## Cause
The channel rows of the detector carry their own tap strips, but the tank devices were drawn without any. The bank switches have 20 um fingers, so even a tie along one side leaves the far end 21 um away.

## Fix
Each bank switch has a ptap strip 1 um wide along both its top and bottom edges, and the NMOS varactors have one along their top edge. The strips need no metal connection: they tie the substrate, which the detector rows' ptap already joins to vss.
