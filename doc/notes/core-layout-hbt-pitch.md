# Core layout: pSD spacing in the HBT row

## Problem
The first trial row of npn13G2 cells on a 7.0 um pitch failed KLayout DRC with nine pSD.b errors (0.31 um) between neighbouring cells.

## Cause
The kit's npn13G2 cell carries pSD out to 3.35 um from its origin, so a 7.0 um pitch leaves 0.30 um between the pSD of adjacent cells.

## Fix
The common-centroid row (dummy, A B B A A B B A, dummy) uses a 7.4 um pitch.
