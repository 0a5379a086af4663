# Core layout: NMOS varactors off the tune net

## Problem
LVS of the first complete layout found 45 nets against 43: the sources and drains of the two NMOS varactors (m10, m11) formed two nets of their own instead of joining vtune.

## Cause
The Metal2 bridge that joins the two source-drain bars across the axis was sized for the 18-finger PMOS varactors. The 14-finger NMOS bars end 2.4 um from the axis, outside a bridge only 1.5 um wide each side.

## Fix
The NMOS bridge spans 2.7 um each side of the axis. Extracting the GDS with Magic by hand (flatten, `extract all`, `ext2spice`) showed the split net names (m10.D0, m11.D0) and confirmed the cause.
