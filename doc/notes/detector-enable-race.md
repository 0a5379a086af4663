# Detector set at enable by the comparator's idle decision

## Problem
In the detector testbench the bias current is steered onto ibias_det by bias_en, and det_clk starts with bias_en, as the bias leg and the sequencer's clock gate do in the macro. Two runs showed det rising about 0.3 ns after the bias_en edge, before the first decision:
- tt sample 13, with no drive on the tank. det stayed high until the first decision, at the det_clk fall 5 ns later.
- ff_hot sample 7 (hand run), on a fine staircase whose first step already drove the tank. The run took that edge for the trip and printed 236.7 mV, where a later staircase that starts with no drive gives 215.2 mV.

The nominal run and the other samples showed neither. An earlier version of the testbench, with det_clk running and ibias_det fed from the start, showed no trip at zero drive in any of the 20 tt samples.

## Cause
While bias_en is low, det_clk is held low by the sequencer's gate, so the StrongARM comparator sits in its evaluation phase. With ibias_det off, the offset across the rectifier's resistor is gone and rect_lo lies within about 1 mV of ref with no drive (0.578 V and 0.579 V in tt sample 13), or above it with drive. The comparator holds that decision (sa_o1 high). When bias_en rises, the enable inverter releases the set-reset latch (en_b falls within about 0.1 ns) before det_clk has pulled the comparator outputs low (sa_o1 is still at 0.45 V at 2.2 ns), so a held set decision sets the latch.

## Fix
In the testbench, both staircases now hold no drive in their first step, and the measurement fails a run whose det rises before the drive comes on, so the race can no longer pass for a trip.

The detector itself is not changed, because that needs the detector sheet or the sequencer. Either of these removes the race:
- Hold the comparator in reset while bias_en is low, for example by clocking it with det_clk or en_b, so its first evaluation is the first det_clk low phase after the edge.
- Release the latch from a signal that follows the first det_clk high phase rather than from bias_en itself.

The sequencer's two blanked cycles keep this from raising ready, because det falls again at the first decision. The detector testbench still counts it as a trip with no drive, as the first-landing review requires.

## State
Open. Samples in which the race sets the latch give no detector_trip value until the detector or the sequencer changes.
