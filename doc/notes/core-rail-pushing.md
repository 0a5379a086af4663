# Core rail pushing through the tail

## Problem
With vtune held at 0.6 V and code 4 at typical, stepping vcore from 1.15 V to 1.25 V moved the frequency by 274 MHz/V with the resized feedback capacitors, against 113 MHz/V for the first cut and a budget of 20 MHz/V (hand runs of the core with a stepped rail). Pushing through the LDO was still small, because vcore moves only 0.18 mV over the 1.62 to 1.98 V input (4.5937 GHz at both ends, hand runs with the LDO).

## Cause
The base divider held vbase at 0.98 of vcore, so the emitter DC voltage followed vcore almost one to one. The leg capacitance falls by 0.47 pF/V and the leg current rises by 1.47 mA/V with its drain voltage (a hand AC run). An extra 150 uA per side at a fixed rail moved the frequency by only 4.7 MHz, so about 47 MHz/V comes from the current and the rest from the leg capacitance. That capacitance reaches the tank through the feedback divider, roughly as n squared, and n rose from about 0.3 to 0.5 with the larger C1.

## Fix
The base divider now runs from vddl through an hv PMOS switch that is gated from vcore, so it draws nothing in sleep (see the note on the core base bias). The pushing testbench at tt gives kpush_mhz_per_v = 0.049 and push_mhz = 0.060.

## State
Closed for the core rail. The base still moves the frequency by 282 MHz/V, so the base-node route now carries vddl's noise in place of the LDO's. It stays within its budget only if vddl carries 3.75 nV/sqrt(Hz) or less at 100 kHz.
