# Core layout: resistors missing from the extraction

## Problem
The first trial layout with one rhigh failed LVS: the extraction found no resistor, and both resistor ports lacked a device end.

## Cause
Magic writes rppd and rhigh without the EXTBlock layer (111/0), and rhigh without nSD (7/0). Without EXTBlock the LVS of the sign-off flow reads the body as plain poly, not as a device.

## Fix
`make layout` writes Magic's GDS to `build/layout/furlo_core_magic.gds`, and `layout/mark_resistors.py` adds EXTBlock over the pSD of every rhigh and rppd cell, and nSD over every rhigh, as the kit's own PCells draw them. The script fails if it finds no resistor cell or a resistor without pSD.
