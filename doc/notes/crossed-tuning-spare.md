# Fine-tune spare at the crossed corners

## Problem
`make crossed` on commit 3e01bc3 found the fine-tune spare under 20% at five of the ten crossing and view pairs. The tuning bench, on the macro's schematics, gives 6.5% at ss_bcs, 18.2% at ff_cold_low and 19.8% at ff_hot_low, each on code 7. The core_spare bench, on the drawn core's extraction, gives -40.6% at ss_hot and -62.9% at ff_wcs, each on code 0. Each view holds at the crossings where the other misses (41.6 and 38.6% on the schematic at ss_hot and ff_wcs, 35.3 to 49.3% on the extraction at the bcs crossings).

## Cause
The capacitor corner decides it. With bcs capacitors the schematic's tank runs high enough that code 7, the lowest, starts too close below 4.596 GHz (at 4.584 GHz at ss_bcs). The schematic no longer carries wire-load estimates, so it sits several per cent above the drawn core. With wcs capacitors the extraction, which carries the routing, the varactor gate nodes and the bank switches' fingers, runs low enough that code 0, the highest, tops out at 4.538 GHz at ss_hot and 4.509 GHz at ff_wcs. The locked ss_cold, also on wcs capacitors, misses on the extraction the same way (-40.8%). The record of commit 54111cf, when the core's schematic still held 40 fF of estimated tank wiring, gave 16.9% at ss_bcs and 30.9% at the other two bcs crossings.

## Fix
Not made. The three attempts to re-centre the tank for its extraction, and why the coarse bank needs more range first, are in the note on the core layout frequency shift. The schematic misses stand only while the macro's benches simulate the schematic core. They are listed as `crossed_tuning_spare` in `signoff/pending`, and the extraction's as part of `furlo_core:spec:core_spare`.
