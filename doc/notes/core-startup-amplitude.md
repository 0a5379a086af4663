# Start-up time against amplitude

## Problem
With the emitter-to-emitter cap at 11 um (feedback ratio near 0.58) the amplitude at typical, code 4 was 0.32 V, but start-up from the 1 uA trrandom source took 38.6 ns at code 4 and more than 58 ns at code 7, vtune 0.2 V.

## Cause
The emitter input resistance, seen at the tank through the feedback divider, bounds the small-signal loop gain near 1.5 at that ratio. A lower ratio starts faster but raises the amplitude, which in this current-limited core scales with the tank resistance times (1 - n).

## State
With the emitter cap at 14 um (n near 0.48) and the test legs, start-up at typical took 16 ns at code 0, 32 ns at code 4 and 51.7 ns at code 7 with vtune 0.2 V, and the amplitude at ff_hot was 0.40 to 0.47 V. The real bias legs made both worse, and the feedback capacitors were resized for them (see Start-up gain with the bias legs).

The trrandom current source of these runs injected nothing (see `start-noise-source.md`), so the start-up times above were seeded by the bias_en edge. The startup bench now injects working noise.
