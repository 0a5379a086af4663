# Sleep bench operating point at ff_wcs

## Problem
At the crossed corner ff_wcs (ff MOS, wcs passives and HBTs, 70 C, vin 1.98 V, vddl 1.26 V) the first run of the sleep bench stopped before its first time point, so the power-down current had no figure there. ngspice's Newton iteration, dynamic and true gmin stepping, source stepping and its transient operating point all failed on `sleep_macro.sp`, the last one with "timestep too small" at the dummy HBT Q1 of furlo_bias. The top bench found its operating point at the same corner, and the sleep deck did at the seven other corners it has run at.

## Cause
With rst_n low every enable is low, so several nodes of the sleeping macro have no DC path but leakage. The idle bias legs and the dummy emitters behind them (tail_p_leg, tail_p_dummy and their tail_n, tail_buf and ibias_det counterparts) sit between an HBT whose base and collector are at 0 V and MOS switches that are off. Where the operating point converges they settle at 0.2 to 0.57 V (0.57 V on tail_p_dummy at ff_wcs). Starting from zero, Newton meets a nearly singular matrix there: ngspice reports Q4's emitter as a singular node during gmin stepping. Whether the homotopy recovers depends on small differences between decks. At ff_wcs the sleep deck converged when its four zero-volt current sensors were replaced by 1 mohm resistors, or when the sequencer's own rail was merged into vddl, and failed as written. The circuit is the same in all three, so the failure lies in the solver's path from zero, not in the sleeping macro.

## Attempts
1. A final transient operating point that ramps the sources over 100 ns (`optran 1 1 1 1n 1u 100n`) found an operating point at ff_wcs, but the wake that followed was wrong. The 20 uA reference current source delivered nothing in the transient (iref stayed a few millivolts below zero once ref_en had released it), so the bias line never rose, vcore stopped at 0.66 V and det and ready never rose. The bench failed on that, as it should. The ramp also left the detector's ref and rect nodes charged to 1.3 V, where the ordinary operating point has them at 0 V. It was not kept.
2. `.options rshunt` from 1e15 down to 1e12 ohm did not help, and it would have added current to the figure.
3. A `.nodeset` of 0.5 V on the eight leakage-defined nodes lets Newton converge at ff_wcs. It only seeds the iteration, and the solution is the ordinary DC one. At ff_wcs it matches, within 2 uV at every node, the operating point that the deck with the sequencer's rail merged into vddl found without it. At the seven corners where the deck converged before (tt, ss_cold, ff_hot, ss_hot, ff_cold_low, ff_hot_low and ss_bcs), the operating points with and without the nodeset agree within 94 uV at every node and 0.1 pA in both supply currents, from hand runs of the deck's operating point.

## Fix
The sleep deck carries the nodeset of attempt 3. `signoff sim corners/crossed.toml sleep --corner ff_wcs` with it, on commit da5e82d, reached ready 50.0 ns after bias_en and gave 0.937 uA of power-down current.
