# Tap pushed by a core rail still rising after bias_en

## Problem
In the power-up run at ss_cold the varactor tap ends 5.34 mV above vddl, 450 ns after bias_en, and it returns only with the 20.7 us time constant of R22 and C42. At the tap gain of -283 MHz/V (note on the tap bypass, a tt figure) that is about 1.5 MHz of drift still to come after the run ends, where design review R8 allows 0.2 MHz. Within the run the frequency already falls by 0.22 MHz from ready to the end. At tt the tap ends 0.15 mV above vddl.

| Figure | tt | ss_cold |
|---|---|---|
| vcore at bias_en | 1.1965 V | 1.0883 V |
| vcore at the end of the run | 1.2000 V | 1.1399 V |
| vcore last outside 1% of its final value, after bias_en | 24 ns | 127 ns |
| Line at the ldo_en edge | 0.307 V | 0.262 V |
| Tap minus vddl at bias_en, ready and the end | 0.20, -0.21, 0.15 mV | 1.87, 3.05, 5.34 mV |

The figures come from `signoff sim corners/power_up.toml power_up --corner tt` and `--corner ss_cold` (the last three rows and the vcore times read from the same waveforms).

## Cause
The LDO's tail current comes from the ildo leg, whose gate is the bias line. At ldo_en the line has charged its 96 pF only to about 0.26 to 0.31 V, under the thick-oxide threshold, because the REF state lasts 160 ns, while the line comes within 1 mV of its final value about 640 ns after ref_en at tt and 760 ns at ss_cold (same runs). The LDO therefore slews late, and at ss_cold vcore is still 52 mV low at bias_en. After bias_en the tank nodes follow vcore up, and C40 and C41 couple that rise into the tap, which M14 no longer holds. The note on the tap's coupling to the core rail covers the same path while the bypass is still on.

The top testbench sees the same late rail (its lowest vcore after bias_en is 1.076 V at ss_cold), but it stops too soon after ready to show the tap.

## Fix
Not made yet. vcore must be settled before bias_en at every corner, or the tap must stay held until it is:
- Feed the LDO's tail from a current that does not wait for the filtered line, for example a leg on line_raw or on the reference mirror, so that vcore ramps from the ldo_en edge as the note on the LDO start-up slew measured (437 ns to 3% at ss).
- Lengthen the REF state so that the line is charged before ldo_en, at the cost of a longer wake.
- Release M14 later than bias_en. The line's delayed release (141 ns at ss_cold) is too early for the 0.2% that the tap needs, so this alone does not suffice.

## Attempt
The ildo leg (M31) was moved from the filtered line to line_raw in a working copy, so that the LDO's tail current is there from ref_en. At ss_cold the LDO loop kept 58.0 degrees or more and the start-up 18.7 and 26.1 ns, and at tt the phase-noise estimate stayed at -91.09 dBc/Hz (`signoff sim` of ldo_loop, startup and pnoise). The power-up run at ss_cold (`signoff sim corners/power_up.toml power_up --corner ss_cold`) still had vcore at 1.1006 V at bias_en against 1.139 V at the end: it reached 0.30 V 188 ns after ldo_en, 0.80 V after 388 ns and 1.10 V after 640 ns. The tap ended the run 4.15 mV off, and the frequency error at ready was 0.28 MHz. The tail current was therefore not what held vcore back; the soft start and the LDO's slew set the ramp, which needs more time than the LDO state gives at ss_cold. The change was not landed.

## Second attempt
The LDO state was lengthened from 64 to 96 cycles (the state counter widened to seven bits), so that bias_en comes 960 ns after ldo_en instead of 640 ns, and the top, sleep and power-up decks moved their timing by 320 ns. On the schematics of that change, the power-up run at ss_cold (`signoff sim corners/power_up.toml power_up --corner ss_cold`) gave a tap offset of 0.083 mV at bias_en and -0.120 mV at the end of the run, against 1.91 and 5.39 mV before, a line offset of 0.012 mV, and a frequency error at ready of 0.068 MHz, against 0.221 MHz. The top bench (`.ci/run` on a clean clone of that change, stopped after its top, tuning and start of the sleep runs) gave vcore at least 1.121 V from bias_en at ss_cold, against 1.075 V, ready 49.86 to 49.93 ns and 4.6220 / 4.4715 / 4.8013 GHz at tt / ss_cold / ff_hot. The wake from en to ready grows by 320 ns, to about 1.19 us. The change is kept on the branch ldo-state and is not on main, because its sign-off run could not be finished in the time left; it lands once that run passes.
