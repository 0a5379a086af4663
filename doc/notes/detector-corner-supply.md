# Detector bench at the slow and fast corners

## Problem
`signoff sim signoff/furlo.toml detector --corner ss_cold,ff_hot` stops before any simulation with "the deck of bench detector never uses {vdd}, which this row or its corners set". At tt the bench runs and prints trip_mv.

## Cause
The detector testbench feeds furlo_core from vcore and vddl bench sources, as the LDO holds vcore to vddl in the macro. The input supply reaches the detector only through the LDO's line regulation, so the deck has no vin source. The ss_cold and ff_hot corners set vdd to 1.62 and 1.98 V, and the detector_trip row carries no reason saying that its bench has no such supply.

## Fix
Either of these clears it:
- The detector_trip row gets a reason stating that the detector runs from vcore and vddl and its testbench has no vin supply. The row is locked, so this is a change to the locked limits, although no limit moves.
- The deck feeds vcore from furlo_ldo on vin, as the startup bench does, with ldo_en high and the OTA tail fed as the bias leg feeds it. Every sample then also simulates the LDO.

A source on vin that feeds nothing would only hide the question, so the deck has none.

## State
Open. Until the row or the deck changes, the slow and fast corners have been run by hand, from the same deck under a header written as signoff writes it for that corner, with the kit's mismatch sections and seeds 1 to 20. The tt row was run through signoff.

| Corner | Run | Nominal (mV) | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|---|
| tt | signoff sim, 20 samples | 195.65 | 200.02 | 14.53 | 175.52 | 223.80 |
| ss_cold | hand, 20 samples | 195.95 | 200.33 | 13.24 | 179.01 | 226.30 |
| ff_hot | hand, 20 samples | 192.48 | 195.45 | 16.62 | 166.78 | 225.57 |

At tt, 19 of the 20 samples gave a value; sample 13 tripped with no drive at the enable edge (see the note on the detector enable race).
