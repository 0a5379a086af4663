# Top bench frequency and the time step

## Problem
The top bench's frequency at tt moved from 4.6030 GHz to 4.5958 GHz when its start-up noise source changed from trrandom to a seeded PWL source ending 40 ns after bias_en, with the design unchanged. Both runs used `signoff sim signoff/furlo.toml top --corner tt`.

## Cause
The trrandom source went on setting a breakpoint every 20 ps after its window had closed, so the median time step between ready and bias_en falling was about 2.5 ps. Without those breakpoints the step there is set by the pacer and is 3.9 ps, 56 points a cycle. Gear integration lengthens the period of a lightly damped oscillation by an amount that grows with the square of the step (the coarser step gave the lower frequency), which is about 0.15% between the two runs. The run also fell from 57,224 to 43,482 time points.

## Fix
None in the circuit. The top bench's frequency carries about 0.15% of integration error against the tuning bench, which holds the step to 3 ps, and the function_tt row allows 1.5%. A model compared with the transistors must take its frequencies from runs with the same step.

## With the sequencer co-simulated
With the sequencer run as its gate-level netlist in Icarus (note on the top bench run time), `signoff sim signoff/furlo.toml top --corner tt` gave 4.6219 GHz. The run holds 69,554 time points, and its median step between ready and bias_en falling is 2.06 ps against 3.87 ps before, so the frequency rose by 0.57% as the step shrank. Whether the whole shift comes from the step or part of it from the sequencer's outputs (bridged edges into kit buffers instead of the cells' own transistors) was not separated by a run. The function_tt row still holds it with 0.9% to spare.
