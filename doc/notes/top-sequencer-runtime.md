# Top bench run time and the transistor sequencer

## Problem
The top bench took 44 to 63 minutes a corner, over half of the sign-off run's wall time together with the sleep bench, although the architecture priced it at about 12 minutes.

## Cause
Hand runs of the tt top deck over 2 ns (1,008 time points, from the same operating point) took 32.7 s with every block as transistors, 3.1 s with the sequencer replaced by resistor ties, and 36.7 s with the extracted core in place of its schematic. The sequencer's 90 kit cells hold about 850 PSP transistors against about 200 in the analog blocks, so they cost nine tenths of every time point, and the oscillation needs some 40,000 points.

## Fix
The top bench runs the sequencer as its synthesised gate-level netlist in Icarus, through ngspice's d_cosim, between kit buffers (sg13g2_buf_1) on vddl at each input and output, so the analog blocks still see the drive and load of a kit cell (furlo_seq_logic). The top run at tt then took 9.2 minutes on a loaded machine, with bias_en, ready and the power as before (ready 49.90 ns, 20.42 mW). The sleep bench still runs the transistor sequencer, because its leakage and its clock gate are part of the power-down current, and prints its ready delay. It now does so in a run of its own (see `sleep-bench-runtime.md`).
