# Detector bench at the slow and fast corners

## Problem
`signoff sim signoff/furlo.toml detector --corner ss_cold,ff_hot` stopped before any simulation with "the deck of bench detector never uses {vdd}, which this row or its corners set". At tt the bench ran and printed trip_mv.

## Cause
The detector testbench fed furlo_core from vcore and vddl bench sources, as the LDO holds vcore to vddl in the macro. The input supply reaches the detector only through the LDO's line regulation, so the deck had no vin source. The ss_cold and ff_hot corners set vdd to 1.62 and 1.98 V, and the detector_trip row carries no reason saying that its bench has no such supply.

## Fix
The deck now feeds vcore from furlo_ldo on vin ({vdd}), as the startup bench does, with rst_n and ldo_en high and the OTA tail drawing 40 uA as the bias block's ildo leg does. The LDO is loaded as in the macro: 120 ohm for the core and buffer legs (10 mA), and the detector leg's 0.2 mA, which flows through its dummy until bias_en steers it onto ibias_det. Without these loads, the steering step pulled vcore down by 90 mV over 30 ns at tt. With it, vcore stays within 5 mV of its settled value. A source on vin that feeds nothing would only hide the question, so the deck has none.

With the LDO in the deck, the operating point failed in ff_hot sample 3 (gmin and source stepping both failed, with HBT self-heating at zero current in the rectifier followers). While ibias_det is off, the rectifier and replica nodes are held only by leakage. The deck now sets rshunt to 1 Tohm, which draws about 1 pA from each node, and the operating point of that sample then converges at the first gmin stepping.

The bench is in the sign-off configuration with its post, so the locked detector_trip row is judged at all three corners with its 20 samples. A run (one sample) took 1.0 to 4.5 minutes with two runs side by side on a shared machine, so the bench's limit is 10 minutes.

## State
Fixed. signoff sim, the nominal run (--samples 0, with the shunt) and 20 fixed-seed samples at each corner, with the sequencer gate that holds det_clk high (see the note on the detector enable race):

| Corner | Nominal (mV) | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| tt | 195.72 | 199.45 | 14.08 | 181.64 | 229.43 |
| ss_cold | 195.96 | 201.18 | 13.72 | 182.49 | 229.73 |
| ff_hot | 192.65 | 194.28 | 15.14 | 171.53 | 226.25 |

The tt and ss_cold samples were run before the shunt was added, and the ff_hot samples after it. Run without the shunt, the 19 ff_hot samples that converged gave trips 0.02 to 0.05 mV lower than with it, so the shunt does not move the figure. Every sample gave a value, and in none did det rise before the drive came on (det stayed under 0.1 mV). Sample 3 is the highest at every corner. The row's window is 100 to 300 mV, and the sigma budget of 20 mV is met at each corner.
