# Detector set at enable by the comparator's idle decision

## Problem
In the detector testbench the bias current is steered onto ibias_det by bias_en, and det_clk started with bias_en, as the bias leg and the sequencer's clock gate did in the macro. Two runs showed det rising about 0.3 ns after the bias_en edge, before the first decision:
- tt sample 13, with no drive on the tank. det stayed high until the first decision, at the det_clk fall 5 ns later.
- ff_hot sample 7 (hand run), on a fine staircase whose first step already drove the tank. The run took that edge for the trip and printed 236.7 mV, where a later staircase that starts with no drive gives 215.2 mV.

## Cause
While bias_en was low, the sequencer's gate (an AND of the gated clock and bias_en) held det_clk low, so the StrongARM comparator sat in its evaluation phase. With ibias_det off, the offset across the rectifier's resistor is gone and rect_lo lies within about 1 mV of ref with no drive (0.578 V and 0.579 V in tt sample 13), or above it with drive. The comparator held that decision (sa_o1 high). When bias_en rose, the enable inverter released the set-reset latch (en_b falls within about 0.1 ns) before det_clk had pulled the comparator outputs low (sa_o1 was still at 0.45 V at 2.2 ns), so a held set decision set the latch.

## Fix
The sequencer's detector gate is now an sg13g2_nand2b_1 with the gated clock on A_N and bias_en on B, so det_clk is the gated clock while bias_en is high and is held high while it is low. A high det_clk keeps the comparator in reset (tail off, outputs pulled low), so both outputs are low when bias_en releases the latch. bias_en is a flop output on the rising edge of the gated clock, so det_clk is already high through the gated clock when bias_en rises and stays high for the rest of that high phase. The first evaluation is the first det_clk low phase after the edge.

The edge was simulated on the kit's cells (clock gate, bias_en flop with 30 fF of load, the new gate and the drawn detector), one run at each corner:

| Corner | Clock edge to bias_en | bias_en to first det_clk fall | Least det_clk before that fall | Highest sa_o1, sa_o2 before it |
|---|---|---|---|---|
| tt | 0.38 ns | 4.85 ns | 1.163 V | 1.2 mV, 2.3 mV |
| ss_cold | 0.51 ns | 4.79 ns | 1.106 V | 1.1 mV, 2.0 mV |
| ff_hot | 0.29 ns | 4.89 ns | 1.222 V | 1.3 mV, 2.5 mV |

The decisions still fall on the falling edges of the gated clock, so the sequencer's two blanked cycles, its counts and the synthesis script are unchanged. The gate's port order is taken from its .subckt line (Y, A_N, B), as for every cell.

In sleep the detector gate now drives det_clk high while vcore is discharged. An operating point of the transistor sequencer and the drawn detector at ff_hot, with en low and vcore at 0 V, gave 334.2 nA from vddl with the new gate and 335.6 nA with the AND gate, and 19 pA of gate leakage into vcore. The sleep bench was not rerun.

The detector testbench now holds det_clk high until its first fall 4.5 ns after bias_en, and both staircases still hold no drive in their first step, so a latch set at the enable edge still fails the run.

## State
Fixed. signoff sim of the detector bench with the 20 fixed-seed samples at tt, ss_cold and ff_hot gave a trip in every sample, and in none did det rise before the drive came on (det stayed under 0.1 mV). tt sample 13 now trips at 212.9 mV. The figures are in the note on the detector bench at the slow and fast corners.
