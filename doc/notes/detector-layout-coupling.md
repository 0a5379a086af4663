# Drawn detector: latch outputs bridged and then overloaded by their routing

## Problem
On the extraction of the drawn core, the detector tripped far from the schematic and missed the detector_trip window at the slow corner, so ready could not rise there. The detector bench on the extracted core (`signoff sim signoff/furlo_core.toml detector`, code 4, 0.6 V of tune, on the layout of commit 73ccb52) found no trip at ss_cold up to a differential tank peak of 464 mV with vcore at vddl, and none with vcore 70 mV below vddl as the macro has it at bias_en. With vcore 70 mV low it tripped at 199.3 mV at tt and 130.0 mV at ff_hot.

## Cause
Every net of the small-device rows ran on a track across the whole row width to a riser at the right of the block, with the nets of one channel on neighbouring tracks in the order they were met. The comparator's outputs sa_o1 and sa_o2 were neighbours in three channels and on the risers, and coupled to each other by 48.4 fF, against a few fF of device capacitance. Their inputs coupled unequally to them (ref to sa_o1 18.3 fF, rect_lo to sa_o2 13.9 fF) and to the clock (ref to det_clk 13.6 fF, rect_lo to det_clk 0.1 fF), and ref to rect_lo by 38.0 fF.

Removing the bridge alone showed the second half of the cause. The first attempt put a vss shield track on each side of the latch outputs and the comparator inputs, and vss shield risers between their risers. The bridge fell to 1.2 fF, but the outputs now carried 125 fF each to vss. Before, much of their capacitance had been the bridge, which does not load the common mode. The StrongARM latch then did not resolve within the 4.8 ns low phase of det_clk for a small input: at tt and 245 mV of tank peak, rect_lo lay 7 mV above ref and the outputs sat at 0.55 and 0.43 V at the end of the phase. The trip rose to 480 mV at tt and 254 mV at ff_hot, and ss_cold still did not trip.

The second attempt gave the latch outputs and the input pair's drains risers of their own just right of the rows, so their tracks stopped there. That brought the outputs to 55 fF and the drains to 36 fF, and the trip to 235 to 238 mV at the three corners, but 298.5 mV at ss_hot. With the extracted capacitances of those four nets scaled by 0.5 and by 0.2 in the same ss_hot run, the coarse staircase tripped between 330 and 360 mV and between 300 and 330 mV of drive, against 390 and 420 mV unscaled, so the remaining load on the latch set the excess. Two separate latch rows, PMOS above NMOS, left the outputs at 45 fF, because their risers still crossed three channels, and were not simulated.

## Fix
The latch comparator and the four set-reset devices it drives share one row at the bottom of the block, NMOS at both ends and PMOS in a well in the middle, mirrored about the risers of sa_o1 and sa_o2. Gates and drains then meet in the two channels either side of that row, so both risers span one row. In those two channels the tracks of the latch outputs and of ref and rect_lo have vss shields on both sides (with an empty track between shield and output), the input pair's drains stay within the row, and ref and rect_lo run to equal lengths with shield risers either side of theirs, broken where tp, tn and the varactor nodes cross them. The upper channels keep their former order and every riser that runs on into the tank keeps its place, so tp, tn, var_p and var_n carry within 0.02 fF of what they did on the former layout. There ref and rect_lo keep their former couplings to the nets beside them, which move slowly or not at all: the base-switch node (11.7 and 12.3 fF), vbase (13.1 fF, rect_lo) and rect (4.0 fF, ref). The extraction gives sa_o1 and sa_o2 19.4 and 19.9 fF, 0.10 fF between them, ref and rect_lo 0.4 and 0.5 fF to the latch (one output each) and 2.8 fF to each other, and the input pair's drains 11.8 and 11.7 fF. On commit e676f18 the same bench trips at 196.0, 194.9 and 198.3 mV at tt, ss_cold and ff_hot with vcore at vddl, at 189.7 mV at ss_cold with vcore 70 mV low, between 158.6 and 226.8 mV at the five crossed corners, within 3.5 mV of the schematic there, and at 233.0 mV at ss_hot with vddl at 1.26 V. Its 20 mismatch samples, on the extraction of commit 86b4810 (nominal trips within 0.05 mV of e676f18), span 179.6 to 225.3 mV at tt, 179.5 to 218.4 mV at ss_cold and 178.8 to 234.1 mV at ff_hot.
