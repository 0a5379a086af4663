# Bias filter offsets and gains at the release

## Problem
Every filter on a bias must be within 0.2 MHz of its final frequency at the release, counted as its remaining offset times its frequency gain. An earlier working copy of the top testbench measured the gains from steps taken soon after ready and got 260, -107 and -53 MHz/V for the line, the tap and the base, against about 0.5 GHz/V, -283 MHz/V and 282 MHz/V from settled transients. It also took each filter's driver (line_raw, vddl) as its final value.

## Cause
Both readings were off for reasons of their own.

A step on the line moves every leg current at once. vcore dips about 9 mV and recovers in about 25 ns, and the tank carries that dip through C40 and C41 into the varactor gates, which settle onto the tap through R20 and R21 in about 9 ns. The frequency therefore needs about 40 ns to settle after a line step, and about 30 ns after a tap step, while the charge redistributes between C42 and the varactor gates. With 10 ns between the step and its window, a hand run at tt gave 243 MHz/V for the line, and 434 MHz/V with 40 ns. No drift of 30 kHz/ns was seen 200 ns or more after bias_en: the frequency there moved by less than 1 kHz/ns.

Neither filter settles to its driver. The bypass switches leak through R1, and the varactor gates draw tunnelling current through R22 (see the note on the varactor gate leakage, whose operating points give drops of 0.114 mV on the line and 0.286 mV on the tap at tt, and 0.163 mV and 1.59 mV at ff_hot). The oscillation raises the gate current further. The varactor sheet alone, with its tap held at vddl and its tank nodes driven by a 4.6156 GHz sine of 0.31 V a side about vddl, draws 1.20 nA at tt and 7.7 nA at ff_hot averaged over 200 to 300 ns, against 0.52 nA and 4.4 nA with the tank still (hand runs).

## Fix
Not landed yet. A working copy of the top testbench stayed awake to 1455 ns and stepped each filter after the line release. The line and the tap took a 2.2 ns current pulse (0.22 pC and 0.11 pC, about 2.2 mV and 2.4 mV) that they hold, and an opposite pulse 60 ns later. The base divider settles within a nanosecond, so it took 10 uA held for 60 ns (about 2.8 mV). The frequency and the node were read in a 17 ns window from 40 ns after each edge, and the held window was compared with the straight line through the windows on either side, so a linear drift cancels. Every window had to hold an oscillation above the 300 mV floor.

The final values came from copies in the same deck. A copy of the bias cell, held awake, keeps the line's leakage drop in its operating point. A copy of the varactor sheet sees the tank's swing about vddl, with its tap held at vddl through an ammeter, and a copy of R22 carries that current, so its far end sits where the tap will settle. The offsets were read in the window before the first step, 193 to 211 ns after bias_en, which is 78 ns after the line release at tt and 95 ns at ff_hot.

The three steps add about 500 ns of paced oscillation, which took the top run from about 11 to about 50 minutes a corner on a loaded machine, so the committed top testbench does not carry them. The gain steps need a shorter testbench of their own, or the top run a cheaper awake time, before the offsets and gains can be printed at every corner.

## Results
The working copy was run at tt and ff_hot with the deck as above except for the tap copy, whose tank nodes were then taken about the bench's vddl value instead of the vddl node. Each run took about 50 minutes with three other simulations on the machine (ngspice started by hand on the run folder that `signoff sim signoff/furlo.toml top --corner X` wrote, then the post with SIGNOFF_DIR set to it). ss_cold was not run.

| Figure | tt | ff_hot |
|---|---|---|
| f_out_ghz | 4.621854 | 4.801213 |
| t_ready_ns | 49.901 | 49.925 |
| Line release after bias_en | 115.1 ns | 98.1 ns |
| Line final value from line_raw | −0.114 mV | −0.163 mV |
| line_offset_mv | 0.0624 | 0.1069 |
| line_gain_mhz_per_v | 440.9 | 443.2 |
| line_release_mhz | 0.028 | 0.047 |
| Tap minus vddl in the offset window | +0.117 mV | −0.365 mV |
| tap_gain_mhz_per_v | −268.0 | −218.2 |
| base_offset_mv | −0.0004 | −0.0011 |
| base_gain_mhz_per_v | 178.8 | 198.2 |
| base_release_mhz | 0.0001 | 0.0002 |

In both runs the tap copy moved by 0.11 and 0.19 mV across the offset window, because vddl moves with the load and the copy's tank nodes did not follow it, so those runs give no valid tap figure. With the tap's final value taken from the gate currents above, the tap offset is about +0.4 to +0.7 mV at tt (0.11 to 0.19 MHz) and about +1.2 to +2.9 mV at ff_hot (0.27 to 0.63 MHz): the DC drop gives the lower figure and the oscillating gate current the upper one. The tap therefore misses the 0.2 MHz rule at ff_hot whichever figure holds, and is close to it at tt. A copy with its tank nodes about the vddl node was not run.

The line and the base meet the rule with margin at both corners. The measured gains differ from the older settled figures: the line's 441 MHz/V is below the 0.94 GHz/V of the first filter, as the thick-oxide legs halved it, and the base's 179 MHz/V is below the 282 MHz/V of the note on the base bias, which held vcore from a source, while here the LDO carries the step.
