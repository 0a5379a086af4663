# Bias leg loading on the emitters

## Problem
The first integrated tuning run reported amplitudes up to 0.88 V single-ended, peak Vce of 1.51 V, and no oscillation at codes 5 to 7. The bias legs were suspected, because each one hangs far more capacitance on its emitter than the test legs of the core testbench.

## Cause
Most of that run was not the core. Every transient after the first in the testbench loop started from a state that is no DC solution (tp near -0.4 V across the inductor), which the testbenches now avoid with `reset`. Run one at a time from a fresh operating point (hand runs, not kept in the tree), the first-cut core oscillated at every code and corner with 0.20 to 0.53 V single-ended and peak Vce of 1.20 V or less. The leg itself was measured by an AC run into tail_p of furlo_bias with the steering switch on (a hand AC run). At 4.5 GHz and 0.3 V it looks like 0.67 pF in parallel with 4.5 mS at typical, and 0.64 to 0.69 pF over the corners.

## Fix
The leg capacitance is counted as part of the emitter capacitance when C3 is sized. A series rppd between emitter and tail pin was not used. With 0.67 pF behind it, any value from 10 to 200 ohm adds 3 to 10 mS of loss at the emitter, which costs start-up gain, and 50 ohm already takes 0.1 V of the 0.15 V headroom that the leg needs at ss_cold.
