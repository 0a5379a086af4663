# Core tank initial condition

## Problem
A steady-state run that set `.ic` on tp and tn (0.15 V apart) stopped at 0.18 ns with "timestep too small" in a replica HBT of the detector.

## Cause
The operating point is solved with the two tank nodes held apart, so the inductor, a near short at DC, carries about 0.2 A when they are released. The tank then swings by several volts and drives every HBT on it far out of range.

## Fix
Steady-state runs start the tank with a short differential current pulse (2 mA for 100 ps) instead of node initial conditions. Start-up runs use a seeded trrandom noise current only (see `start-noise-source.md` for the form that works).
